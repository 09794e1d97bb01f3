tubscf datasheet
================

tubscf is a second-order switched-capacitor low-pass filter for SKY130 at 1.8 V, delivered as a hard macro.
It has a Butterworth response with its -3 dB point at 500 kHz from a 5 MHz clock, or at 250 kHz from the
same clock with FSEL high, and is meant as the anti-alias stage ahead of the ADC of a sensor readout. Two
stray-insensitive integrators, each on a slew-balanced two-stage Miller amplifier, form a Fleischer-Laker
biquad that is damped around amplifier 1. A test mode stops the clocks, closes one amplifier in unity
feedback and routes its output to ATEST, so that a production tester can read each amplifier's offset. A
small synthesised sequencer, loaded by an 8-bit serial word, drives the test mode and FSEL.

Block diagram
-------------

::

              CLK ──► clock generator ──► p1 p1d p2 p2d ──────────────────────┐
             HOLD ──►  (HOLD forces every phase low)  └──► VALID            │
             FSEL ──►  (retimed at p2d's falling edge) ──► mode lines ──────┤
                                                                            ▼
    VIN ──► ┌─────────────────────── switched-capacitor network ──────────────┐
            │ input and loop caps ─► [INN1 ◄ amp 1 ► OUT1] ─► coupling cap ─► │
            │ damping cap around amp 1     [INN2 ◄ amp 2 ► OUT2] ─────────────┼──► VOUT
            │ integrating caps CA (26 or 39 units), CB (104 or 349 units)     │
            └─────────────────────────────────────────────────────────────────┘
                  ▲ amp 1, amp 2 and bias mirror (drawn core)        ▲ IBIAS, VCM
    FB1 FB2 SEL1 SEL2 ──► test multiplexer: unity feedback, mux, series res_high_po ──► ATEST
          ▲
    sequencer (RTL): TCK TDI TCS_N ──► word check ──► HOLD FB1 FB2 SEL1 SEL2 FSEL

The network realises, inverting, from integer counts of one 4 um by 4 um cap_mim_m3_1 unit:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - FSEL
     - H(z)
     - Reference gains
   * - low (500 kHz)
     - 0.067455 (z + 1)^2 / (z^2 - 1.142980 z + 0.412802)
     - -0.006 dB at 100 kHz, -3.010 dB at 500 kHz, -39.06 dB at 2 MHz
   * - high (250 kHz)
     - 0.020083 (z + 1)^2 / (z^2 - 1.561018 z + 0.641352)
     - -0.007 dB at 50 kHz, -0.257 dB at 125 kHz, -3.010 dB at 250 kHz, -26.47 dB at 1 MHz

A capacitor whose count differs between the modes is a fixed array plus a mode array that mode switches
join to it, or tie to VCM on both plates while it is out. The network holds 603 units (20.8 pF at
typical).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, one ground
   * - IBIAS
     - input
     - 10 uA sourced into the bias diode
   * - VCM
     - input
     - 0.9 V reference, from a source of up to 200 Ohm
   * - CLK
     - input
     - 5 MHz, 50 % duty, p1 while CLK is high
   * - VIN
     - input
     - signal around VCM, up to 0.8 Vpp
   * - VOUT
     - output
     - amplifier 2 output, held from the end of p2 until p1 begins
   * - VALID
     - output
     - strobe, 1.8 V logic, falls 11.9 to 20.8 ns after p2 while VOUT is held, and VOUT stays still for at
       least 7.3 ns after it at the three corners; the ADC samples there
   * - ATEST
     - inout
     - test bus to a pad, 1.5 to 2.5 kOhm from the selected amplifier
   * - HOLD, FB1, FB2, SEL1, SEL2
     - input
     - test-mode controls from the sequencer, 1.8 V logic, active high
   * - FSEL
     - input
     - corner select from the sequencer, 1.8 V logic, low for 500 kHz and high for 250 kHz; taken at
       p2d's falling edge, after VALID's sample

The sequencer has its own ports: CLK (the macro's clock), RST_N (asynchronous, active low), TCK, TDI and
TCS_N.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 5
     -
     - MHz
   * - Bias current IBIAS
     -
     - 10
     -
     - uA
   * - Common-mode reference VCM
     -
     - 0.9
     -
     - V
   * - Input swing
     -
     -
     - 0.8
     - Vpp
   * - Load on VOUT (ADC)
     -
     - 2
     - 2
     - pF
   * - Source impedance of VIN
     -
     - 1
     - 1
     - kOhm
   * - Source impedance of VCM
     -
     - 200
     - 200
     - Ohm
   * - Load on ATEST (pad and meter)
     -
     - 10 pF, 10 MOhm
     -
     -
   * - TCK frequency
     -
     -
     - 20
     - MHz

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and
fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

The largest loads and source impedances are the ones that every whole-macro bench runs with, so every row
holds at them: 2 pF on VOUT (``amp_loop`` holds ``phase_margin`` there), 1 kOhm ahead of VIN and 200 Ohm
ahead of VCM, the output impedance of an on-chip reference buffer at 5 MHz. The macro needs no decoupling
of its own on VCM at 200 Ohm. Larger values were not run.

VALID falls after p2 by 14.2 ns at typical, and by 11.9 (fast_hot) to 20.8 ns (slow_cold) at the three
corners. The switch on VOUT starts to open 9.1 ns after VALID falls at typical and at least 7.3 ns after
it at the three corners. These figures are from ``clkgen`` in ``.ci/run``, with the clock generator as a
schematic loaded by the drawn network. At the five crossings of ``make crossings`` VALID falls 8.74 ns
(ff, 1.98 V, -40 C) to 22.3 ns (ss, 1.62 V, 85 C) after p2, and the switch on VOUT opens at least 5.59 ns
after it.

Start-up and HOLD
-----------------

In HOLD every switch of the network is open. Both integrators keep their charge, and each branch capacitor
is recharged in the first full period after HOLD falls. In test mode the selected amplifier's integrating
capacitor is shorted by its feedback switch, so the filter's state after a test is not the one it had
before. The ADC must discard the first 25 output samples after power-up and after HOLD falls. The
``recovery`` bench starts both integrators at opposite rails, the farthest state that power-up or a test
can leave, and every later sample lies within 2 mV of the final value after at most 17 cycles at the
corners and crossings (project row ``recovery_cycles``, at most 25).

Corner frequency
----------------

FSEL selects the corner: low for 500 kHz, high for 250 kHz. The sequencer drives it from bit 1 of the test
word, and the clock generator takes it at p2d's falling edge, after VALID's sample and before p1, so the
capacitor arrays are switched while every phase switch is open. In HOLD no p2d edge comes, so a change of
FSEL made in test mode acts at the first p2d edge after HOLD falls. After power-up the retimed FSEL is set
by the first p2d edge, within the 25 samples discarded then.

A mode change joins or leaves the arrays with no charge on them, so the output moves by up to about 0.2 V
with a DC input 0.3 V from VCM and then settles to the new mode's own value, which differs from the old
one by about 2 mV because the two modes' DC gains differ. The ADC must discard 30 output samples after FSEL
changes (project row ``mode_change``: every later sample within 2 mV of the new settled output).

Output offset
-------------

With nominal devices VOUT - VCM is a few millivolts in both modes (``output_offset`` and
``output_offset_fsel``), set by the top-plate switches' charge injection. The amplifiers' input offsets add
more: VOUT moves by about -3.4 times amplifier 1's and +2 times amplifier 2's input offset. Over 20 mismatch
samples at typical the mismatch part has a mean of -2.5 mV and a standard deviation of 8.3 mV at 500 kHz
(-2.3 and 7.5 mV at 250 kHz), so mean and 3 sigma span about -28 to +23 mV (stretch rows
``output_offset_mismatch`` and ``output_offset_mismatch_fsel``, from ``model_offset``: each sample's
amplifier offsets from a DC run of the extracted core, carried to VOUT by the model, which leaves out
charge injection and reads amplifier 2's share about 13 % low). The transistor benches on the extracted
core and network, run over 20 mismatch samples at typical outside CI (``signoff sim signoff/tubscf.toml
recovery --corner typical --samples 20``, and ``offset_fsel`` the same way), include the charge injection
and read a standard deviation of 9.1 mV at 500 kHz and 7.9 mV at 250 kHz with means within 0.3 mV of
zero, so mean and 3 sigma span about -28 to +27 mV and -24 to +24 mV.

The system removes the offset by calibration. With the filter running in its final mode, the readout holds
VIN at VCM, discards 30 samples, averages at least 64 samples and subtracts the result from every later
sample. The offset differs between the modes, so each mode needs its own value, taken after every change
of FSEL or a new one stored for each.

Electrical characteristics
--------------------------

Every row of the specification and of the project is in the table below, with the least and greatest
value over the corners and mismatch samples that the row runs. The table, the fault table and the
frequency response were written by ``make datasheet`` from the ``signoff run`` of ``.ci/run`` on a clean
clone of commit 6b69a27, whose verdict was SIGNOFF PASS for all three configurations. The Source column says
what was simulated:
the extracted core and network (capacitance only, each transistor's parallel fingers merged into one
instance) with the clock generator and test multiplexer as schematics, a schematic alone, the real-number model, or the sequencer's RTL and routed netlist. Gains are
read on the output samples at VALID's falling edge, against the source ahead of a 1 kOhm input resistance,
with VCM fed through 200 Ohm and 2 pF on VOUT.

.. include:: electrical.rst

The noise figures are estimates. ngspice has no periodic noise analysis, so the integrated ``.noise`` of
the network frozen in each phase is combined with the sampled kT/C charges through each mode's difference
equations. The estimate of 393 uVrms at typical (349 to 447 uVrms over the corners) gives a full-scale sine
(0.8 Vpp, 283 mVrms) an SNR of 57.1 dB at typical and 56.0 dB at fast_hot, about 9 bits for the ADC behind
the filter. With FSEL high the estimate is 447 uVrms at typical (411 to 505 uVrms), because the network's
gain from a held-state error to the output grows as the poles move out, while the frozen-phase noise stays
about the same.

``thd_transistors`` is the THD of the transistor output samples of the 0.8 Vpp, 100 kHz tone, read on the
harmonic bins of two periods after settling: -73.7 dB at typical, -64.3 dB at slow_cold and -81.7 dB at
fast_hot, and -70.5 dB with FSEL high at slow_cold (``thd_transistors_fsel``). The full-scale benches also
print HD2, HD3 and the residue outside the harmonic bins, -66.6, -69.7 and -111.7 dB at slow_cold. The
switches set the distortion: with every switch of the network replaced by a linear resistor it falls below
-92 dB (slow_cold, core schematic, one period). The specification's THD row comes from a long coherent
record of the model, which carries the switches' on-resistance against signal level. The model reads 6.5 dB
low at slow_cold, 7.7 dB at fast_hot and 7.3 dB at typical on the drawn network, so it is not a design
figure. The
model's phase and strobe timing come from the same transistor run that supplies the gain it is compared
with in ``model_agreement``.

Frequency response
------------------

.. image:: frequency_response.png

The left panel is FSEL low and the right panel FSEL high. The lines are the real-number model at each
corner, with its parameters fitted to block simulations of the extracted core at that corner by the
``model`` bench. The circles are the whole filter on transistors, one run for each corner: ``filter`` at
100 kHz, 500 kHz and 2 MHz, and ``filter_fsel`` at 125 kHz, 250 kHz and 1 MHz. The dashed lines are the
two reference H(z), whose zeros at 2.5 MHz the model's sweep stops short of.

.. image:: filter_samples.png

Output samples of the whole filter at typical, from ``make filter`` (extracted core and network): three 50 mV tones at
100 kHz, 500 kHz and 2 MHz, read at VALID's falling edge.

Test mode
---------

A test word is eight bits, shifted MSB first into TDI on TCK's rising edge while TCS_N is low. TCS_N's
rising edge captures it.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Bits
     - Field
     - Value
   * - 7 to 4
     - key
     - 1010
   * - 3 to 2
     - mode
     - 00 filter, 01 amplifier 1, 10 amplifier 2, 11 filter
   * - 1
     - FSEL
     - 0 for the 500 kHz corner, 1 for 250 kHz; cleared by RST_N
   * - 0
     - parity
     - odd parity over all eight bits

The words are 0xA1 for filter mode, 0xA4 for amplifier 1 and 0xA8 for amplifier 2 with FSEL low, and 0xA2,
0xA7 and 0xAB with FSEL high. Every valid word sets FSEL, in any mode and during an entry or exit. A word
with a wrong key, wrong parity or other than eight bits changes nothing. Words must be at least four CLK
periods apart.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - TCS_N rising to FSEL
     - three CLK edges (560 ns in the sequencer bench)
   * - TCS_N rising to the first step of an entry or exit
     - 3 to 4 CLK periods (762 ns in the test_mode runs of the same ``.ci/run``)
   * - Entry: HOLD, then FBk, then SELk
     - 4 CLK periods apart
   * - Exit: SELk, then FBk, then HOLD low
     - 4 CLK periods apart
   * - SELk to the end of the ATEST reading
     - 0.50 us in the test_mode bench (``reading_delay_us``)
   * - RST_N low to every output low
     - immediate (asynchronous)

A change of amplifier passes through filter mode. A valid word can arrive at any time; the sequencer
finishes the step under way and then moves towards the latest word's mode. In the ``test_mode`` bench the
sequencer's RTL runs inside ngspice through d_cosim with Icarus, and its outputs reach the macro through
kit buffer cells, from reset, for amplifier 1 and then amplifier 2 in every mismatch sample.

ATEST carries the selected amplifier's output, which in unity feedback is VCM plus its input offset. The
tester reads ATEST and VCM; the difference from the direct value at the amplifier's own input is the
``test_mode`` row.

Layout
------

.. image:: core_layout.png

The core (both amplifiers and the bias mirror) is drawn by ``layout/tubscf_core.tcl`` with the PDK's Magic
device generators. Each input pair is a common-centroid ABBA array with dummies, beside its Cc and Rc.
``signoff run signoff/tubscf_core.toml`` in that ``.ci/run`` finds zero DRC errors and an LVS match, and gives 18,916 um2.

.. image:: network_layout.png

The network is drawn by ``layout/tubscf_sc.tcl``. Its 603 MIM units of both modes stand in one array of
65 columns by 11 rows inside a ring of dummies, with 112 dummies inside; every column carries the units of
one top-plate net under its own metal4 track, and each capacitor's columns are spread over the width so
that its centroid lies on the array's middle. Amplifier 1's switches, and every switch on a plate that VIN
drives, stand in a row above the array's left end, and amplifier 2's other switches in a row below it;
each row carries its phase lines on its far side, each phase beside its complement with a VSS line between
pairs, and metal3 lines at the left edge join the two rows. INN1's and INN2's lines are metal4 between VSS lines, at
the top and bottom of the collector channels. ``signoff run signoff/tubscf_sc.toml`` finds zero DRC errors
and an LVS match and gives 91,908 um2 of bounding box. Its row ``ratio_error``, the worst error of a
branch's transfer into its virtual ground against the unit counts in both modes on the extraction, reads
0.22, 0.19 and 0.26 % at typical, slow_cold and fast_hot, against 0.5 %. The clock generator and the test multiplexer are not drawn. The sequencer goes
through the stock OpenROAD flow on sky130hd (``sequencer_flow`` in the same ``.ci/run``) at 2,595 um2 of
design area.

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project. It must turn a passing row or
check into a failing one.

.. include:: faults.rst

Not met
-------

- **Integrated output noise.** The stretch rows ask for less than 300 uVrms, and the estimate misses them
  at every corner in both modes (``noise`` and ``noise_fsel`` in the table). One attempt with Cc and the
  amplifier currents doubled reached 381 to 410 uVrms on the schematic at up to 1.48 mW and was not taken
  (design notes).
- **Untrimmed output offset over mismatch.** Mean and 3 sigma span about -28 to +23 mV against 5 mV
  (``output_offset_mismatch`` and ``output_offset_mismatch_fsel``, carried through the model), and about
  -28 to +27 mV in the transistor benches on the drawn network, and the system removes the offset by
  calibration (Output offset above).
- **Mode-switch RC.** CB's mode array and its switches have an RC of 12.2 ns at slow_cold against the 2 ns
  of the stretch row ``mode_switch_rc``, because switches fast enough cost amplifier 2 its phase margin in
  FSEL high. 12 ns settles well within a phase.
- **The model's THD at typical** reads lower than the transistors' (``thd`` against ``thd_transistors``),
  because part of the distortion comes from charge injection through the level-dependent switches, which
  the model does not carry.
- **Switch leakage at a crossing outside CI.** At the fast process, 85 C and 1.62 V the signal switch leaks
  217 pA with 0.4 V across it, against the project's own limit of 100 pA (``make crossings``, switch
  bench). It moves VOUT by about 40 uV. The three locked corners meet the limit.
- **Strobe hold at a crossing outside CI.** At ff, 1.98 V, -40 C VALID falls 8.74 ns after p2, against the
  9 ns that ``strobe_hold`` holds at fast_hot. The stopband there is 0.86 dB, within its 1 dB.
- **Stopband and output offset at crossings outside CI.** At ss, 1.62 V, 85 C the gain at 2 MHz is 2.84 dB
  below the reference's -39.06 dB, against the 1 dB of ``stopband_2m``, and at ff, 1.62 V, 85 C the output
  offset is 5.33 mV with FSEL low and 9.10 mV with FSEL high, against 5 mV (``make crossings`` on the
  drawn network). Both moved when the mode arrays went in and again when the network was drawn, and both
  stand in ``signoff/pending``.
- **Phase margin at a crossing outside CI.** At ff, 1.62 V, 85 C amplifier 2 in p1 with FSEL high has
  54.7 degrees against the 55 of ``phase_margin`` (``make crossings``, ``amp_loop``); a longer nulling
  resistor that would meet it cost the stopband at the slow corners and was not taken (design notes).
- **Loop bench at ff, 1.98 V, -40 C.** There ``amp_loop`` reaches its operating points only through
  ngspice's transient fallback, and its loops there give no trustworthy figure (design notes).
- **Sequencer timing at 1.98 V is not run.** The PDK has no standard-cell Liberty above 1.95 V, so the
  flow's fast corner is ff at 1.95 V and -40 C, 30 mV below the macro's highest supply.
- **The model in sequencer_bench** runs on illustrative values (zero offsets, amplifier 2's curve taken as
  amplifier 1's), not on fitted ones.
- The clock generator, the test multiplexer and the top level are not drawn; the clock generator and the
  test multiplexer are simulated as schematics.
