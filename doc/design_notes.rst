Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
``signoff sim`` runs of the bench named in the entry, or from the whole ``signoff run`` of ``.ci/run``
where the entry says so. They are on the schematic up to the core layout, and on the extracted core
where the entry says so.

Amplifier
---------

- **53 dB of DC gain in the first cut.** The lvt PMOS at L = 0.5 um has an Early voltage of only about
  2 V. The PMOS devices were moved to L = 1 um and the NMOS mirrors to L = 2 um, which gave 65.6 dB at
  typical (``amp``).
- **Second-stage sink at 205 uA against 192 uA.** With L = 1 um the sink at a 0.9 V drain ran away from the
  diode at 0.53 V. L = 2 um brought it to 199 uA, close to the slew-balanced value.
- **54 degrees in a stand-in loop at slow_cold.** In the cold gm1 rises 14 % and Rc 10 %, so the zero falls
  to 0.9 GBW, and a beta = 1 loop with 2 pF sat just above 0 dB up to the pole at the second-stage gate.
  The input pair was narrowed (GBW 38.6 to 35 MHz) and the second stage widened to 560 um, which gave
  57.8 degrees there. In the real loops of ``amp_loop`` the least margin at slow_cold is 87 degrees.
- **68 dB typical target missed.** The schematic gives 65.6 dB at typical and 65.3 dB at slow_cold, above
  the specification's 60 dB. Longer input or sink devices add 0.5 to 1 dB but cost 3 to 11 degrees in the
  stand-in loop above, so they were not taken.

Switches, clock generator and test multiplexer
----------------------------------------------

- **Switch of 4/8 um at 2.9 kOhm.** At slow_cold and 0.9 V the NMOS is held off by body effect and the PMOS
  carries the signal alone. 10/18 um gives 1.24 kOhm at 0.9 V and 1.33 kOhm at the worst point, 0.87 V
  (``switch``).
- **ATEST path spread of 1539 to 2453 Ohm.** A 20/36 um mux switch alone reached 0.6 kOhm at slow_cold. A
  24/72 um switch with a res_high_po of 1.41 by 6.8 um gives 1685 to 2352 Ohm over the three corners
  (``testmux``).
- **Bottom-plate delay over 2 ns.** The wire loads pushed the P1 to P1D delay to 2.02 ns at slow_cold.
  Delay stages of L = 1.1 um in place of 1.15 um give 1.89 ns.
- **Clock bench on stand-in switches.** The bench loaded each phase line with twelve stand-in switches,
  while the network hangs four on each early line and six on each delayed line. With the network leaf and
  the top's 40 fF a line as its load, the p1 to p1d delay at fast and cold (1.98 V, -40 C) is 0.91 ns. What
  the bottom-plate scheme needs is the order of the edges, so the project row ``bottom_plate_order`` holds
  the time from each early group being off to its delayed group starting to turn off above zero. It is
  0.92 ns at fast_hot and 0.76 ns at fast and cold (``clkgen``).
- **Feedback switch leaking 97 pA.** The minimum-length lvt PMOS leaks at fast, 85 C and 1.62 V, onto an
  integrator's virtual ground. It was drawn at L = 0.7 um (0.51 pA). Its 11.8 kOhm at slow_cold does not
  matter, since it only closes the test-mode loop around CA.
- **Output offset of 12 mV at fast_hot.** The recovery bench read VOUT - VCM of 2.5, -4.5 and 11.4 mV at the
  three corners, and 22 mV at ff, 1.62 V, 85 C. These notes first blamed switch leakage, but a charge
  q into a virtual ground moves VOUT by about q / C5, and 217 pA for 200 ns is only 0.04 fC, about 40 uV.
  We ran a 5 us copy of the recovery bench with VIN and both integrators started at VCM, on the core's
  schematic, changing one group of top-plate switches at a time (all at VCM, so charge injection and not
  leakage is what differs). The figures are (typical, fast_hot, slow_cold) in mV.

  .. list-table::
     :header-rows: 1
     :widths: 52 16 16 16

     * - Top-plate switches changed
       - typical
       - fast_hot
       - slow_cold
     * - none, every switch 10/18 um
       - 3.1
       - 12.2
       - -4.2
     * - all eight with a 0.42 um NMOS (PMOS alone)
       - 17.1
       - 30.4
       -
     * - the INN1 group (XS1C, XS1D, XS6C, XS6D) at 20/36 um
       - 7.8
       - 27.1
       - -8.4
     * - the INN1 group with its PMOS halved
       - -7.5
       - -7.2
       - -7.3
     * - the INN1 group with its NMOS halved
       - 11.4
       - 23.9
       - 1.3
     * - the INN2 group (XS2C, XS2D, XS7C, XS7D) at 20/36 um
       - 2.6
       - 10.0
       - -3.7

  The INN1 group sets the offset. Its PMOS channel charge pushes VOUT up and its NMOS charge pulls it down,
  but the NMOS charge grows with VDD while the PMOS charge does not, so no ratio of the two cancels at
  every corner. The INN2 group's charge moves VOUT the opposite way to the INN1 group's at every corner.
  The fix shrinks the damping branch's switches to 3/5 um and XS1D to 5/9 um, keeps XS1C at 10/18 um and
  makes the INN2 group 25/45 um. That gives 0.66, 2.13 and -1.13 mV (6.3 mV at ff, 1.62 V, 85 C) on the
  schematic core. Two smaller trials failed on the stopband at slow_cold. With XS1C and XS1D at 3/5 and
  6/10 um the stopband error was 4.86 dB, because XS1C's resistance delays the VIN sample of the middle
  numerator term. With XS1D at 3/5 um it was 1.37 dB, because amplifier 1 no longer settled. The project
  row ``output_offset`` holds VOUT - VCM within 5 mV at every corner (``recovery``, extracted core).
- **A parameter named ln.** ngspice reads ``ln`` as its logarithm, so the gate lengths of tubscf_tgate are
  ``lnmos`` and ``lpmos``.

- **Overlapping phases after HOLD released near a clock edge.** HOLD went straight into the NOR latch, and in
  HOLD both feedbacks are low. A release just before a clock edge therefore started the outgoing phase,
  the edge ended it within 1 ns, and its delayed line and feedback were left half done, so the next phase
  started at once. With HOLD asserted and released 1 and 0.2 ns either side of each CLK edge, ``clkgen``
  found p2d pulsing inside p1 for 6.5 ns at typical, and overlaps of 4.5 to 9.6 ns with runts and
  unpaired pulses over the corners and crossings. The NOR gates became a start gate in which the clock or
  HOLD ends a started phase only once its own feedback is up, and the other phase is blocked by both its
  output and its feedback. A release just before an edge now gives one short but complete phase (about
  7 ns at typical). The least gap over every case is 2.73 ns (ff, 1.98 V, -40 C), with no runt.
- **Runt at the tie point of the first start gate.** The first cut closed its loop through the heavily loaded
  s1, so a tie between a release and a clock edge took 0.25 ns to resolve, and a release 0.6 ps from the
  tie point at fast_hot gave a 0.22 V runt on p1 and a 0.15 ns gap. A minimum inverter (XK1, XK2) now
  closes the loop, and within 10 fs of the tie point p1 or p2 rise by at most 0.10 V (bisection at
  fast_hot and slow_cold).
- **Strobe aperture under 5 ns.** p2d was timed from the strobe through two symmetric stages, so the switch
  on VOUT opened only 1.28 ns after VALID fell at ff, 1.98 V, -40 C. Two stages that are slow on p2d's
  falling edge only (XE2A, XE2B) give at least 5.47 ns there and 8.89 ns at typical. p2d still rises
  where it did, and the p1 window gives up 4.4 to 11.1 ns (60.7 ns at ss, 1.62 V, 85 C, ``clkgen``).
- **Unpaired pulses at the end of the clock bench.** The first 4.76 us transient ended 9 ns after a p2
  started, before p2d and VALID rose at the slow corners. The run now ends at 4.74 us.

Core layout
-----------

- **Stray via2 under metal3.** Magic wrote a via2 wherever metal3 was painted over a via1, and that via2 had
  too little metal2 around it (KLayout rule via2.5). The via2 on each gate strap now sits 0.6 um from the
  via1, and no metal3 reaches the via1.
- **Latch-up distance.** The 20 um PMOS rows and the middle of the bias array were more than 15 um from any
  tap (LU.2, LU.3). Tap strips without metal1 were added between the PMOS rows and under every array row.
- **Stale cell views.** Magic read old generator views back from its working folder, so a build could use
  out-of-date cells. ``make layout`` now empties ``build/layout`` first.
- **Array centroids.** Spreading the unit fingers of the tails, sinks and bias diode by error diffusion
  alone left the tails' and sinks' centroids about 1 um off centre. Letting the two amplifiers take turns
  1 2 2 1 within each kind brought every centroid within 0.05 um of the array's middle.
- **Lower GBW on the extraction.** The drawn core adds about 88 fF between OUT and Z of each amplifier, in
  parallel with Cc, so the unit-gain frequency in the ``amp`` bench fell by about 8 % (34.9 to 32.0 MHz at
  typical). DC gain did not move (65.33 dB at slow_cold on both), and the least phase margin in
  ``amp_loop`` went from 70.4 to 68.8 degrees at fast_hot. No size was changed for it.

Network layout
--------------

The network is drawn by ``layout/tubscf_sc.tcl`` (``make layout``) and judged by
``signoff run signoff/tubscf_sc.toml``. Its row ``ratio_error`` runs ``benches/sc_ratio.sp`` on the extraction:
the phase ports are held by kit inverters, INN1 and INN2 sit on 0 V ammeters, and each driven port in turn
carries AC. Figures below are from that bench at typical unless an entry says otherwise.

- **Tracks over other units.** The first array interleaved every capacitor over 29 by 21 units with up to
  three metal4 top-plate tracks over each column, as in a hand layout where the MIM top plate shields the
  bottom plate. Magic's sky130A extraction puts the MIM plate (``cap1``) outside the metal stack order
  (``planeorder cap1 12``), so metal4 over a unit couples to that unit's metal3 bottom plate as if the top
  plate were absent: 0.72 fF for one track across one unit, in a cell of one unit and one track. With
  tracks crossing units of other capacitors the worst ratio error was 24 to 33 %. The array now gives
  every column one top-plate net, so each track passes over its own units only, and each capacitor is
  spread over columns drawn one from each band of the width (table below). The coupling of a track to its
  own units, 0.96 to 0.98 fF a unit, scales with the count and leaves the ratios alone.
- **Neighbouring columns.** A track also couples to the bottom-plate contacts of the column beside it
  (0.06 fF a unit even 6 um away). A VSS metal4 line now stands between every two columns.
- **Channel lines side by side.** Top-plate collector lines next to driven lines, such as C7L_T beside
  OUT1 (26 fF) and C5L_T beside OUT2 (19 fF), moved C5 and C7 by up to 3 %. The top-plate lines now lie
  nearest the array, so their metal4 risers cross no driven line, with VSS lines between them and the
  driven group.
- **C6 read through VCM.** With the first bench C6 was read from VCM, which also reaches INN1 through
  the idle mode arrays that VCM holds, and C6 read 12.6 % high at 250 kHz. In the filter VCM is constant
  and that coupling moves no charge. The bench now reads C6 as the filter drives it, from OUT1 in p1, less
  CA read with C6 on VCM; C6 is then within 0.1 %.
- **VIN beside INN2.** C3 has 7 units, so 1.2 fF from VIN into INN2 is 0.5 %. Risers of INN2 crossing the
  lines that VIN drives, and those lines running 1.6 um from INN2's line, gave 3.6 fF (C3 1.5 %). Every
  plate that VIN drives, amplifier 2's too, now leaves the array at the top, its switches stand in the
  upper row, and two VSS lines separate INN1's line from them; C3 and C7 then read within 0.1 %.
- **VIN risers across INN1's lines.** Fourteen bottom-plate risers driven by VIN crossed the six top-plate
  lines of amplifier 1 at about 0.07 fF a crossing, and CIN1 read 0.47 % high at typical and 0.55 % at
  fast_hot. Those risers now stop under the top ring of dummies, where metal1 joins each net's columns
  beneath grounded plates, and one riser a net climbs to its line left of the array. The worst error is
  then 0.31 % (C5 at fast_hot).
- **Phase bus on the extraction.** The rows' ten phase and mode lines ran 0.6 um apart for about 300 um
  each, out to metal3 lines on the far side of the array, and coupled about 70 fF to each neighbour
  (P2DB to M250 72 fF, P1DB to P2 70 fF). In ``clkgen`` the phases overlapped by 0.37 ns at fast_hot, with
  runt pulses, and the mode lines started 0.07 ns before the p2d group was off. The rows now start at the
  array's left end, next to the metal3 lines that join them, a VSS line lies between each pair of phases
  and between P2DB and the mode lines, and the p2d drivers of the clock generator are twice as wide
  (each line carries about 160 fF of bus), so the mode lines leave their rails 0.13 ns after the p2d group
  at fast_hot, as on the schematic.
- **Counting in the clkgen bench.** A count of edges taken as a mean times the number of points came out
  just under 4 on the extraction, so a loop bound dropped the last FSEL change and every mode-line figure
  read -1000 ns. The counts are now rounded.
- **Amplifier 2 slower on the drawn network.** With FSEL high at fast_hot the least phase margin fell
  from 58.0 to 54.5 degrees, under the row's 55. A copy of the extraction with the capacitance from OUT2
  and CBH_B to VSS taken out gave 57.6 degrees, so the load on OUT2 was the cause: the bottom plates'
  own capacitance to the substrate, and the VSS that the first array put beside them, a VSS riser under
  every column and shields 0.3 um from every bottom contact. The dummies now reach VSS through their
  ties and the shields, the risers went, and the shields stand 0.56 um from the contacts. OUT2 to VSS fell
  from 326 to 285 fF and CBH_B to VSS from 605 to 465 fF, and the margin is 55.2 degrees at fast_hot
  (``amp_loop``, FSEL high, cases 2 and 4). A copy with the shields left out gave 245 fF on CBH_B but ratio
  errors of 1.5 to 1.8 %, so they stay. The margin has 0.2 degrees to spare.
- **Stopband at fast_hot.** ``stopband_2m`` read 1.10 and then 1.00 to 1.04 dB at fast_hot against 1 dB.
  Copies of the extraction without the couplings between signal nets (0.41 dB) and without those of the
  plates that VIN drives (0.63 dB) brought it down, but so did a longer output hold, because the error
  is amplifier 2 not settled on the held charge when VALID falls, and the drawn network loads it more.
  The hold chain's devices went from 3.5 to 4 um: 14.2 ns at typical (11.9 to 20.8 ns), and the stopband
  error is 0.54, 0.16 and 0.69 dB at typical, slow_cold and fast_hot. The p1 window at slow_cold is 58.7 ns.
- **Counts from the extraction.** The model and the noise estimate read the network's unit counts from
  the simulated netlist, and the extraction holds every unit as an instance of its own (X0 to X870), so
  both stopped with no figures in the first CI run on the drawn network. They now read the counts and
  the switch wiring from ``cells/tubscf_sc.spice``, which LVS ties to the drawn network.
- **DRC.** A side line 0.34 um from the ring's 5.86 um wide plates broke the wide-metal spacing of 0.4 um
  (met3.3d); the side lines moved out. The metal1 step of a switch terminal was 0.01 um narrower than its
  via pad (met1.2 notch), and vias on neighbouring channel lines met when lines were 0.8 um apart; the
  step now covers the pad and the lines are 1.2 um apart.

Every capacitor's centroid, as ``layout/tubscf_sc.tcl`` prints it, lies on the array's middle in both
directions, to the printed 0.001 um. Each column holds its units in pairs of rows about the middle row,
an odd capacitor taking the middle row itself, and ``layout/sc_placement.py`` chooses each capacitor's
units per column so that the columns balance about the middle column.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 16

   * - Capacitor
     - Units
     - Columns
     - Centroid offset (um)
   * - CA
     - 26
     - 3
     - 0, 0
   * - CAH
     - 13
     - 2
     - 0, 0
   * - C6
     - 22
     - 2
     - 0, 0
   * - C6L
     - 15
     - 2
     - 0, 0
   * - CIN1
     - 20
     - 4
     - 0, 0
   * - C5
     - 19
     - 4
     - 0, 0
   * - CIN1L
     - 15
     - 2
     - 0, 0
   * - C5L
     - 10
     - 2
     - 0, 0
   * - CB
     - 104
     - 10
     - 0, 0
   * - CBH
     - 245
     - 24
     - 0, 0
   * - C4
     - 61
     - 7
     - 0, 0
   * - C4H
     - 29
     - 3
     - 0, 0
   * - C3
     - 7
     - 5
     - 0, 0
   * - C7
     - 11
     - 2
     - 0, 0
   * - C7L
     - 6
     - 2
     - 0, 0

``make wiring`` extracts the network with ``signoff extract`` and prints the wiring capacitance that the
extraction gives each amplifier node, against the wire loads that the schematic carried before it was
drawn. It counts every capacitor of the extraction on the net, so the coupling of each MIM unit's top
plate to its own bottom plate (0.96 fF a unit: 25 fF between INN1 and OUT1, 100 fF between INN2 and
OUT2) is part of it. VOUT is OUT2. The core's extraction and the top's own wire loads come on top of
these, as before.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18

   * - Net
     - Schematic estimate (fF)
     - Extracted, all (fF)
     - Extracted, to VSS and VDD (fF)
   * - INN1
     - 15
     - 106.0
     - 66.4
   * - INN2
     - 20
     - 256.0
     - 115.6
   * - OUT1
     - 30
     - 255.2
     - 144.7
   * - OUT2 (VOUT)
     - 40
     - 486.7
     - 285.0

Benches
-------

- **No operating point in amp_loop at slow_cold.** With a 1 GOhm resistor from OUT to INN, gmin and source
  stepping both failed, and the transient fallback stopped at a different point in each of the two
  injections, so no 0 dB crossing was found. The bench now closes each loop at DC with a 1 TH choke and
  sets ``gmin=1e-10``. The noise bench does the same.
- **A false crossing at 3 Hz.** A 1 GH choke resonated with the network near 3.6 Hz, where the loop gain
  dipped through 0 dB. A 1 TH choke moves the resonance to about 0.1 Hz, and the sweep starts at 100 Hz.
- **Transient fallback at the start of the filter runs.** The integrators have no DC path, so the
  operating point was undefined in filter and test mode. The decks now set both virtual grounds to VCM
  with ``.ic`` for the operating point only.
- **Transient fallback in one test_mode sample of sixty.** The readings used ``par()`` expressions, for each
  of which ngspice adds a B source to the circuit, and with them the operating point failed at slow_cold
  in sample 20. The readings now measure plain node voltages and combine them afterwards.
  With the extracted core, three of the sixty runs (slow_cold, samples 1, 6 and 8) again reached their
  operating point only through the transient fallback. With the sequencer driving the run, one remains
  (slow_cold, sample 8, ``.ci/run``), and its ATEST errors (0.213 and 0.214 mV) are in line with the other
  samples at that corner.
- **Device probes lost on the extraction.** Once the core's layout key was set, ``amp_mismatch`` simulated
  the extracted core, whose devices are renamed, and every one of its 100 runs failed on its ``@m`` probes
  in the first ``.ci/run``. The yield rows hold the schematic, so the bench now places both amplifiers and
  the bias mirror from their schematics, as ``tubscf_core`` does.
- **The sequencer never left reset in ngspice.** RST_N was low from time zero, and Icarus saw no falling
  edge on an input that starts at 0, so every register stayed unknown and the bridges drove 0 V. The
  test_mode deck now starts RST_N high and pulls it low from 20 to 60 ns.
- **Three clock periods between FB1 and SEL1.** The bridge into the sequencer had a band between 0.4 and
  0.6 VDD that it reported as unknown, and a slow edge of CLK went 0, X, 1. Verilog takes 0 to X and X to 1
  as two rising edges, so the step counter lost a period. The bridge now has a single threshold at VDD/2.
- **test_mode twice as slow with the sequencer.** ngspice lowers trtol from 7 to 1 for the whole circuit
  once an XSPICE device is present, and the run took 114 s at typical against 63 s before, with 75 % more
  time points. ``set xtrtol=7`` in the deck's control block restores the time-step control of the other
  benches, and TCK runs only during a word.
- **The full-scale transient ran twice.** With ``.meas`` cards in the netlist and ``run`` in the control
  block, ngspice ran the analysis once for each, and the ratio measure failed on the second. The measures
  were moved into the control block.

- **CI at 157 CPU-minutes.** ``.ci/run`` cost 157 CPU-minutes, about 80 minutes on two cores, and test_mode's
  60 runs took over half of it. Every whole-macro deck ran ``.tran`` with no maximum step, so ngspice capped
  each step at the 0.5 or 1 ns print step. We compared each lever with the deck as it was, in one
  ``signoff sim`` at typical on the extracted core with the same circuit (CPU seconds of ngspice).

  .. list-table::
     :header-rows: 1
     :widths: 30 30 14 26

     * - Bench
       - Change
       - CPU (s)
       - Figures
     * - test_mode
       - 10 ns maximum step
       - 70 to 53
       - identical
     * - test_mode
       - 20 ns maximum step
       - 70 to 52
       - identical
     * - test_mode
       - 40 ns maximum step
       - 70 to 52
       - the 50 ns reading windows held no point
     * - test_mode (slow_cold)
       - 10 ns and reltol 1e-3
       - 64 to 32
       - identical to 0.01 uV
     * - filter_fullscale
       - 5 ns maximum step
       - 254 to 199
       - gain_db moved 0.0001 dB
     * - recovery
       - 5 ns maximum step
       - 280 to 220
       - offset moved 0.004 mV
     * - filter
       - 5 ns maximum step
       - 271 to 217
       - gain_2m_db moved 0.015 dB

  The filter bench keeps its 0.5 ns step, since its stopband figure moved by more than 0.01 dB. The
  others take the levers above, with test_mode at 10 ns and reltol 1e-3, since its readings are settled
  levels. The new 500 kHz full-scale run uses a 4 us record after 4 us of settling.
- **CI far over its CPU budget with both modes.** The first whole ``signoff run`` of
  ``signoff/tubscf.toml`` with the FSEL-high benches took 197 CPU-minutes (user and system, 37.6 minutes on
  8 cores, with other simulations sharing the machine). The runs' wall times added up to 2325 s for
  test_mode, 2003 s for filter_fullscale (now two periods of 100 kHz), 1633 s for filter, 1392 s for the
  model bench, 1027 s for recovery, 886 s for filter_fsel, 466 s for filter_fullscale_fsel, 460 s for
  mode_change, 314 s for offset_fsel and 615 s for the planted faults. The mode switches and the FSEL
  register add about 90 transistors to the 480 of the whole macro. We tried three levers at typical on the extracted core,
  each against the deck as it was, run side by side (CPU seconds of ``signoff sim``).

  .. list-table::
     :header-rows: 1
     :widths: 34 16 50

     * - Change
       - CPU (s)
       - Figures
     * - filter, 2 ns maximum step
       - 315 to 312
       - within 0.001 dB
     * - filter, recovery, reltol 1e-3
       - 315 to 182, 267 to 100
       - gains moved 0.003 dB at 500 kHz and 0.027 dB at 2 MHz, the offset 0.18 mV; THD moved 0.7 dB at
         typical and 1.3 dB in FSEL high at slow_cold; at ss, 1.62 V, 85 C the VALID edges came out
         coarse enough that recovery failed its 1 % period check
     * - KLU in place of the default solver, 3 us of filter
       - 76 to 67
       - samples within 2.2 uV, edges within 16 ps

  The maximum step buys nothing, and reltol 1e-3 costs the sampling instant its accuracy, so only KLU was
  taken, in every whole-macro transient (the loop and noise benches keep the default solver, since KLU
  breaks ``.noise``). With it, and with the mode fault aimed at the noise bench instead of the loop bench,
  ``.ci/run`` on a clean clone took 156.8 CPU-minutes and 31 min 35 s on 8 cores, alone on the machine.
  That misses the 120 CPU-minutes that CI aims at, and stands in ``signoff/pending`` as ``ci_cpu``. What
  remains would cost a view, a corner, a sample or a fault, or the sampling instant's accuracy.
- **CI on the drawn network.** The network's extraction holds 871 MIM units, each an instance of the kit's
  model with two inner nodes, 142 transistor fingers against 96 transistors, and 602 wiring capacitors.
  ``.ci/run`` took 199.6 CPU-minutes and 36 min 57 s, against the 150 CPU-minutes and 30 minutes that CI must
  keep to. Merging the units between the same two nets into one instance each (m and mult set to their
  number, the dummies left out) left 15 instances, as in the schematic, and gave the same figures, but
  ``filter_fsel`` at typical took 227 CPU s against 225 without it, so the inner nodes cost nothing and the
  merge was not kept. The whole-filter transients take up to twice their time on the schematic network,
  and ``wrong_phase_branch`` now rebuilds the layout before it reruns the model at three corners.
- **Where the time went on the drawn views.** ngspice's accounting (``.option acct``) of one test_mode sample
  at typical on both extractions: 3,426 equations, 17,887 Newton iterations at 4,360 time points, 29.5 s
  of analysis, of which 21.6 s loading the devices, 2.9 s factoring and 0.8 s solving. Magic extracts
  each finger as a device of its own, so the core's 15 transistors came as 317 BSIM4 instances (27 of
  them shorted dummies), each with inner nodes of its own, and the network's 96 as 142. In a
  capacitance-only extraction the fingers of one transistor share all four nets, so they are one device
  drawn in pieces. ``layout/merge_fingers.py`` now writes each extraction (``signoff extract``, in
  ``make merged``) again with each group of fingers that share model, w, l and nets as one instance with
  ``m`` and ``mult`` set to its number, as the schematic writes an array, so that the mismatch of the
  group is that of its total area; each finger's junction areas follow its own nets, and every wiring
  capacitor and MIM unit stays as extracted. The whole filter simulates these netlists (``extracted`` on
  both cells in ``signoff/tubscf.toml``); signoff matches each against the schematic and against its own
  extraction's capacitance, and the blocks' own configurations keep signoff's extraction. The same
  sample took 9.4 s (1,916 equations, 6.5 s loading). ``signoff sim`` at typical, CPU seconds before and
  after:

  .. list-table::
     :header-rows: 1
     :widths: 30 16 54

     * - Bench
       - CPU (s)
       - Figures
     * - test_mode, 20 samples
       - 682 to 291
       - atest_error_mv 0.170 to 0.176 before, 0.170 to 0.176 after; the offsets are other draws of the
         same spread (sigma 2.45 and 2.52 mV)
     * - filter
       - 339 to 147
       - gain_500k_db -3.0309 in both, gain_100k_db -0.03506 to -0.03493, gain_2m_error_db 0.5411 to
         0.5397, power_mw 0.95364 in both
     * - noise
       - 10 in both
       - output_uvrms 393.2 and output_fsel_uvrms 447.0 in both

  The first ``.ci/run`` with the merge (clean clone of 29e639d) took 75.9 CPU-minutes and 15 min 37 s,
  against 199.6 and 36 min 57 s, and every row of ``signoff/tubscf.toml`` passed. It failed the core's
  planted fault ``pair_finger``: that fault draws one finger of each input pair on the other gate, which
  LVS refuses, and ``make layout`` then ran ``signoff extract``, which runs the match, so the fault's copy
  could not build. The extraction and merge moved to their own target, ``make merged``, which CI and the
  whole filter's faults build, while the blocks' own faults build ``make layout`` alone. ``.ci/run`` on a
  clean clone of 6b69a27 then passed all three configurations in 69.1 CPU-minutes and 14 min 31 s.

Filter
------

- **Stopband about 2 dB above the reference at 2 MHz.** The direct input branch (7 units into amplifier 2,
  a toggle active in p2) makes VOUT follow VIN during p2, and amplifier 2 follows it with the lag of its
  closed loop, about 8 ns. The error is close to K3 times 2 pi f times that lag, 0.0067 of the input at
  2 MHz, at about 90 degrees to the ideal response, and it is 0.02 dB at 500 kHz. With the strobe at p2's
  falling edge the project row ``stopband_2m`` (within 1 dB of the reference's -39.06 dB) was missed at every
  corner. We made three attempts, each run with ``filter`` at the three corners.

  .. list-table::
     :header-rows: 1
     :widths: 40 12 12 12 24

     * - Attempt
       - typical
       - slow_cold
       - fast_hot
       - Run
     * - 1. Network as first built, strobe at p2's falling edge
       - 2.33 dB
       - 1.62 dB
       - 2.18 dB
       - ``.ci/run`` of the filter as first built, schematic core
     * - 2. Every current three times larger (IBIAS 30 uA in a trial copy of the deck)
       - 1.06 dB
       - 0.90 dB
       - 0.91 dB
       - ``signoff sim`` of the trial deck, schematic core, 2.68 mW at typical
     * - 3. Strobe after an 11.6 ns hold that starts at p2's falling edge
       - 0.53 dB
       - 0.31 dB
       - 0.36 dB
       - ``.ci/run`` on a clean clone, extracted core

  Attempt 2 still missed at typical and left little of the power row (2.97 mW at fast_hot), so it was
  not taken. A network in which every input branch samples VIN on its capacitor, so that none tracks VIN
  in p2, was considered first and rejected by analysis. Samples taken at one instant of the clock reach
  the integrators within half a period, so the only memory at the strobe is the two integrator charges,
  and the numerator then has two taps one period apart. (1 + z^-1)^2 needs three taps over two periods,
  which would take a capacitor that holds its sample for a whole period (two capacitors in ping-pong on a
  divided clock). The fresh review of attempt 3 reached the same result.

  Attempt 3 was taken. At p2's falling edge every top plate of the p2 group opens, so the direct branch's
  charge and the two sampling branches all see VIN at that one instant, and amplifier 2 then settles on the
  held charge with only CB around it. The hold does not recover the whole error, because the charge that
  reaches CB is short by the coupling and direct capacitors times the error still left on INN2 at that
  edge (a point of the review). The design changes are in the clock generator only: the strobe chain
  below and p2d timed from it.
- **Strobe on the kick of the VOUT switch.** The first trial of attempt 3 lengthened the p2d delay on both
  edges and took VALID from p2d. The passband gain rose by 0.1 dB (+0.083 dB at 100 kHz, typical),
  because the bottom-plate switch of the loop branch sits on VOUT and its charge injection reached VOUT
  just as VALID fell. VALID now comes from a chain that is slow on its falling edge only, and p2d is
  timed from it, so that switch opened 1.7 to 2.6 ns after the strobe, later raised to at least 5 ns
  (project row ``strobe_order``, see the clock generator entries). The rising edge of p2d stays 1.8 ns
  behind p2, so only the p1 window gives up the hold.
- **Hold too short on the fast process.** With 2.5 um devices in the strobe chain the hold was 6.4 ns at
  typical, and the stopband error 0.73, 0.68 and 1.07 dB at the three corners (schematic core). 3 um
  devices gave 8.9 ns and 0.56, 0.49 and 0.65 dB on the extracted core, but 1.16 dB at the fast process
  with slow passives (see Crossings). 3.5 um devices give 11.6 ns at typical, 16.9 ns at slow_cold and
  9.6 ns at fast_hot (``clkgen``).
- **THD on transistors 27 dB worse than the model's.** The model printed -103.7, -93.0 and -101.2 dB, and a
  DFT of the transistor samples of ``filter_fullscale`` gave -77.7, -65.7 and -92.7 dB. We ran copies of
  that bench at slow_cold on the core's schematic (-66.0 dB there), changing one suspect at a time.

  .. list-table::
     :header-rows: 1
     :widths: 60 20 20

     * - Change
       - THD (dB)
       - Effect (dB)
     * - 1 Ohm source in place of 1 kOhm
       - -66.7
       - 0.7
     * - amplifiers on a supply 0.18 V higher, switches on 1.62 V
       - -65.9
       - none
     * - half amplitude (0.4 Vpp)
       - -68.7
       - 2.7
     * - tone at 50 kHz
       - -71.5
       - 5.5
     * - every switch a linear 1 kOhm
       - -92.6
       - 26.6
     * - bottom-plate switches linear
       - -93.4
       - 27.4
     * - top-plate switches linear
       - -70.0
       - 4.0
     * - twice as wide switches
       - -64.7
       - -1.3

  The bottom-plate switches set the distortion. Their on-resistance changes with signal level (1262 Ohm at
  0.9 V against 128 Ohm at 0.5 V at slow_cold), and the distortion grows with the signal's slope, not with
  the amplifiers' swing or supply. The model bench now sweeps the switch at each corner and fits its
  conductance, and the model holds each input branch's sample short by the voltage that its switches'
  level-dependent resistance drops at the end of p2. That puts the model within 3 dB of ``thd_transistors``
  at slow_cold (-70.8 against -67.9 dB) and fast_hot (-89.4 against -86.8 dB), but 8.6 dB optimistic at
  typical (-81.0 against -72.4 dB, ``.ci/run``). At typical the second harmonic grows with the slope but
  needs the top-plate switches to be MOS, and the third does not grow with frequency, which points at
  charge injection split through the level-dependent bottom-plate switch. A transient block deck of one
  branch with the real phase edges would be needed to carry it, and was not built. The resized top-plate
  switches and the shorter p1 window moved ``thd_transistors`` from -77.7 to -72.4 dB at typical and from
  -92.7 to -86.8 dB at fast_hot, and from -65.7 to -67.9 dB at slow_cold. The project row
  ``thd_transistors`` (at most -60 dB) holds at every corner.
- **The model took its timing from the transistor run it is compared with.** The ``model`` bench reads the
  phase and strobe edges from the phase lines of the same 500 kHz transistor run that gives the gain in
  ``model_agreement``. A block deck of the clock generator would remove that dependence. It was not built,
  and the README and datasheet say where the timing comes from.
- **Model bench time.** The transistor run had no maximum step, so its 0.5 ns print step capped every
  step, and the slew runs were capped at their 0.1 ns print step. With a 2 ns maximum step on the filter
  run and 0.5 ns on the slew runs the bench took 158 s at typical against 184 s, with the transistor gain
  moved by 0.0001 dB and the slew rates by at most 0.2 %. A 1 ns step on the slew runs moved a slew rate
  by 0.52 %, and cutting the 3 us of settling moved the gain by 0.003 dB or more, so neither was taken.

- **Noise estimate over the stretch row.** ``noise`` estimates 409 uVrms at typical, 375 at slow_cold and
  460 at fast_hot against 300 uVrms, with the extracted core (``.ci/run`` before the switch resizing).
  With the resized top-plate switches the core's schematic gives 444, 436 and 493 uVrms, and the extracted
  core 413, 385 and 462 uVrms (``.ci/run``). At typical the
  sampled kT/C charges make up 73 uV of the 444, and the three frozen-phase terms (amplifier 1's output in
  p1, amplifier 2's in p1 and in p2) 279, 239 and 239 uV, each carried to the output through the network.
  We made one attempt on the schematic core, with every figure from ``signoff sim`` of the noise, filter
  and amp_loop benches at the three corners.

  .. list-table::
     :header-rows: 1
     :widths: 40 12 12 12 24

     * - Attempt
       - typical
       - slow_cold
       - fast_hot
       - Power (typical, slow_cold, fast_hot)
     * - 0. As built
       - 444 uV
       - 436 uV
       - 493 uV
       - 0.93, 0.83, 1.04 mW
     * - 1. Cc doubled (two 31 by 31 um halves), tail doubled to 44 fingers, sink 100 fingers for slew
         balance at the new Cc, pair and loads doubled, XM6 720 um for zero offset, Rc 1.27 kOhm for the
         zero at 1.2 GBW
       - 381 uV
       - 389 uV
       - 410 uV
       - 1.34, 1.20, 1.48 mW

  Doubling Cc and the currents cut amplifier 1's frozen output noise in p1 by only 13 % (255 to 223 uV at
  typical), not by the 29 % that an amplifier limited by its own thermal noise over Cc would give, so the
  frozen-phase noise is not set by the input pair alone. Attempt 1 still misses 300 uVrms at every corner
  and uses nearly all of the 1.5 mW that we allowed for it, so it was not taken and the core was not
  redrawn. Its filter gains met their rows and its least phase margin in ``amp_loop`` was 78 degrees
  (fast_hot). The next lever is a breakdown of each frozen-phase term by device, which was not run. The row
  stands in ``signoff/pending`` as ``noise_estimate``.

Second corner frequency
-----------------------

FSEL high gives a 250 kHz Butterworth response from the same 5 MHz clock. Every capacitor whose count
differs between the modes is a fixed array plus a mode array (suffix H when it is in only at 250 kHz, L
when it is in only at 500 kHz), joined to its fixed array's nodes by two mode switches or tied to VCM on
both plates by two others. The clock generator retimes FSEL to p2d's falling edge into the two mode
lines M250 and M500.

- **Counts.** ``make network`` prints both modes from the netlist. A search over CA up to 79, CB from 300
  to 519 and C4 up to 159 units, with the other counts rounded about their ideal ratios, kept the FSEL-low
  counts and the coefficient, DC and peak rules. It found the plan's candidate (596 units) to be the least, with amplifier 1 peaking at 0.988 of the input against
  the limit of 1.0. We took the 603-unit set below, which peaks at 0.899 and is closer to 0 dB at DC.

  .. list-table::
     :header-rows: 1
     :widths: 28 9 9 9 9 9 9 9 9

     * - Mode
       - CA
       - C6
       - CIN1
       - C5
       - CB
       - C4
       - C3
       - C7
     * - 500 kHz (FSEL low)
       - 26
       - 37
       - 35
       - 29
       - 104
       - 61
       - 7
       - 17
     * - 250 kHz (FSEL high)
       - 39
       - 22
       - 20
       - 19
       - 349
       - 90
       - 7
       - 11

  ``make network`` gives, for the two modes: largest coefficient error 0.22 % and 0.34 %, DC gain
  -0.020 dB and +0.010 dB, amplifier 1 peak 0.909 and 0.899, ideal gains -0.026, -3.026 and -39.118 dB at
  100 kHz, 500 kHz and 2 MHz, and -0.001, -0.272, -3.050 and -26.457 dB at 50 kHz, 125 kHz, 250 kHz and
  1 MHz. Each capacitor is drawn at its larger count, 603 units (20.8 pF at typical).
- **Mode switches sized for a 2 ns RC cost amplifier 2 its phase margin.** The plan gave CB's mode array
  (245 units, 10 pF at slow_cold) a 2 ns RC, about 200 Ohm for its two switches. With 120/216 um on INN2
  and 160/288 um on OUT2 the FSEL-high loops of amplifier 2 had 54.2 degrees (p1) and 54.5 degrees (p2)
  at fast_hot (``amp_loop``, extracted core), against 68 degrees in FSEL low. The switches' own channel and
  junction capacitance, about 2 pF, loads the loop. We ran copies of ``amp_loop`` at fast_hot with both
  switches at one size.

  .. list-table::
     :header-rows: 1
     :widths: 34 22 22 22

     * - CB array switches (both)
       - p1 loop (deg)
       - p2 loop (deg)
       - test mode (deg)
     * - 400/720 um
       - 49.5
       - 50.6
       - 44.9
     * - 120/216 and 160/288 um
       - 54.2
       - 54.5
       - 58.2
     * - 40/72 um
       - 59.2
       - 57.7
       - 65.4
     * - 20/36 um (taken)
       - 60.3
       - 58.0
       - 67.1

  20/36 um was taken. Its RC with the array is 12.2 ns at slow_cold, 1.9 ns at typical and 1.0 ns at
  fast_hot (``switch``), which settles within a 90 ns phase, and its off switch adds 30 fF to INN2. The
  stretch row ``mode_switch_rc`` prints the miss against 2 ns, and it stands in ``signoff/pending``. The
  branch arrays' switches are 20/36 um too, and CA's array has 8/14 um on INN1 (12 fF off, within its
  15 fF) and 40/72 um on OUT1.
- **The FSEL register settled at random in the frozen benches.** The first ``amp_loop`` at slow_cold found
  both mode lines at the wrong rail in two loops (``mode_gate_error_mv`` of 1620) and the register at
  0.47 of the supply in one, although its nodes were set by ``.nodeset``. Gmin and source stepping failed
  there, and the transient fallback ramps the supplies, so the latches resolved as the ramp left them.
  The benches now set the phase lines as well as the register by ``.nodeset`` and allow 2000 Newton
  iterations, and every operating point of ``amp_loop`` and ``noise`` at the three corners converges
  without the fallback, with both lines within 0.1 mV of their rails (rows ``mode_gates_loop`` and
  ``mode_gates_noise``). This also removed the 40 mV loop offset that the fallback had left at slow_cold.
- **The mode lines move soon after p2d.** The slave opens while P2DB is still rising, so the lines leave
  their rails 0.13 ns after the p2d group is off at fast_hot (0.19 ns at typical, ``clkgen``), and settle
  3.1 ns before p1 starts to turn on there. A slower first stage in each chain moved them later but spread
  the two lines apart by 0.4 to 1.4 ns, so it was not taken. Rows ``mode_start_order``,
  ``mode_end_order``, ``mode_line_skew`` and ``mode_hold`` hold the timing.
- **The noise estimate is higher at 250 kHz.** The plan expected less noise with FSEL high, from the halved
  bandwidth and 3.4 times CB. The estimate gives 470 uVrms against 404 at typical (``noise``, extracted
  core). The frozen-phase terms barely change between modes (209 against 218 uV for amplifier 1's output
  in p1), while the network's gain from a held-state error to the output grows as the poles move out to
  a radius of 0.80, and the kT/C part is small in both. The stretch row ``noise_fsel`` stands in
  ``signoff/pending``.
- **The first samples of the mode-change run were not settled.** The run starts from ``.ic`` values at the
  ideal network's settled output, but the branch capacitors' charges are out of step, and the first
  segment still moved by 2.9 mV over its last ten samples. The first word now comes 1.2 us later, so the
  segment holds 21 samples.

Sequencer
---------

- **A word rejected after an empty TCS_N pulse.** In the first sequencer a pulse of TCS_N with no bits
  flipped the capture toggle a second time, so the bit counter took the next word for a continuation and
  counted nine bits. ``sequencer_bench`` found it. A mark set at TCS_N's rise (``frame_mark``) now tells
  the first TCK edge of every word to restart the count.
- **Hold repair skipped on the serial input.** With the capture clock defined on the TCS_N port, it ran
  through the shift enable into the TCK flops' data pins, which the resizer then treated as clock pins,
  and TDI to ``shift[0]`` was left at -0.04 ns of hold slack while the flow reported no violation. The
  clock is now defined on the capture flops' clock pins (``flow/tubscf_seq.sdc``), and the routed slacks
  are 37.1 ns for setup and 0.14 ns for hold (``sequencer_flow``).

- **No fanout limit on the sequencer.** The PDK's sky130_fd_sc_hd Liberty gives no max_fanout, so the flow's
  fanout check had nothing to judge. ``set_max_fanout 10`` in ``flow/tubscf_seq.sdc`` gives it a limit.
  The flow meets it with the largest fanout at exactly 10, and the routed slacks move to 35.22 ns for setup
  and 0.115 ns for hold, from 37.08 and 0.138 ns (``sequencer_flow``).
- **Checks outside a case went uncounted.** A monitor of ``sequencer_bench`` that fired before the first case
  or between cases printed FAIL but added nothing to ``failures``. Every such failure is now counted. A
  trial copy with VALID held low until 900 ns gave 2 failures, where the bench before gave 0.

- **FSEL from the serial word.** Bit 1 of the word drives FSEL from a flop on CLK. It is loaded with the
  mode target whenever a valid word arrives, in every state and in the middle of an entry, exit or change
  of amplifier, so it moves three CLK edges after TCS_N rises, one period before the first step of a word
  started from rest. An invalid word leaves it as it is, and RST_N clears it, also while a word is still in
  the synchroniser. ``sequencer_bench`` has 81 FSEL cases (308 in all), and 16 mutants of the FSEL logic
  were each caught. The routed slacks are 36.11 ns for setup and 0.109 ns for hold (``sequencer_flow``).

Output offset over mismatch
---------------------------

- **Half of all parts outside 5 mV untrimmed.** ``output_offset`` and ``output_offset_fsel`` hold nominal
  devices, where charge injection leaves -0.95 to 2.20 mV and -1.94 to 2.23 mV over the corners. The
  amplifiers' mismatch adds far more. ``model_offset`` reads each amplifier's input offset from a DC run of
  the extracted core in every mismatch sample and carries it to VOUT through the model. Over 20 samples at
  typical (the whole ``signoff run``), the amplifier offsets have a standard deviation of 1.9 and 1.8 mV,
  and VOUT - VCM has a mean of -2.1 mV and a standard deviation of 6.9 mV at 500 kHz (-1.8 and 6.3 mV at
  250 kHz), so mean and 3 sigma span -22.9 to 18.7 mV. The model's amplifier 2 gain is 13 % low (see the
  model entries), so these figures are somewhat low. Since the whole filter simulates the extractions with
  merged fingers, each group of fingers draws one mismatch scaled to its whole area in place of one a
  finger, so the samples are other draws of the same spread: the clean-clone run of 6b69a27 gives
  amplifier offsets of 2.2 and 1.9 mV standard deviation, and VOUT - VCM a mean of -2.5 mV and a standard
  deviation of 8.3 mV at 500 kHz (-2.3 and 7.5 mV at 250 kHz), -27.5 to 22.6 mV and -24.8 to 20.3 mV.
  Twenty samples pin a standard deviation only to about 16 %. We weighed three remedies.

  - Larger input pair and load. Offset falls with the square root of gate area, so 3 sigma within 5 mV
    needs the standard deviation 4.2 times lower and the pair and mirror about 17 times larger. By hand,
    each input device would then carry about 1.9 pF of gate capacitance, twice CA at 500 kHz, which cuts
    amplifier 1's feedback factor, and with it the loop bandwidth, about three times. The settling and
    phase-margin rows would not survive, so this was not simulated.
  - Offset-compensated integrators. Storing each amplifier's offset on a capacitor in one phase and
    cancelling it in the other removes it to first order, but it changes the network's structure and the
    phase plan, adds switches and capacitors on both virtual grounds, and needs the plan's review first.
    It was not built.
  - Calibration by the system. The readout holds the filter input at VCM, averages the output samples
    and subtracts the result, once for each corner frequency, since the offset differs between modes.
    The ADC chain behind an anti-alias filter usually has such a step for its own offset.

  We chose calibration by the system. The datasheet gives the mean and 3 sigma and the procedure, and the
  stretch rows ``output_offset_mismatch`` and ``output_offset_mismatch_fsel`` print the untrimmed spread in
  every run. Both stand in ``signoff/pending``.
- **On the drawn network, with charge injection.** The figures above leave out the switches' charge
  injection and take amplifier 2's share from the model. The transistor benches were run over 20
  mismatch samples at typical, outside CI, on the extracted core and network with their fingers merged
  (``signoff sim signoff/tubscf.toml recovery --corner typical --samples 20``, and ``offset_fsel`` the same
  way; 54 CPU-minutes, 9 minutes on 8 cores). ``recovery`` reads VOUT - VCM each way round, and the two
  readings of a sample agree within 0.002 mV. With FSEL low the 40 readings have a mean of -0.27 mV and a
  standard deviation of 9.11 mV, so mean and 3 sigma span -27.6 to 27.1 mV (-11.8 to 14.5 mV over the
  samples). With FSEL high the 20 readings have a mean of -0.19 mV and a standard deviation of 7.91 mV,
  -23.9 to 23.5 mV (-10.4 to 12.2 mV over the samples). The spread is a little wider than the model
  carries in the run of 6b69a27 (9.11 against 8.3 mV, 7.91 against 7.5 mV), within what 20 samples can
  tell apart, and the mean nearer zero; the samples of the two benches are not the same draws, since
  each simulates other instances. Calibration by the system removes either. The stretch rows keep the model's figures, since 20 transistor runs of
  ``recovery`` would cost CI about 50 CPU-minutes.

Model in both modes
-------------------

- **One fit a corner.** The speed deck loads each amplifier with every phase's load in each mode, and the
  model switches its counts, speeds and INN capacitance when the retimed FSEL changes at p2d's falling
  edge. A mode array that leaves takes its charge to VCM, and one that joins brings none. A test checks the
  first output sample after a change against the charge equations in both directions.
- **Model bench time.** The 250 kHz transistor run (5 us of settling and one 4 us period) doubled the
  bench, to about 7 CPU-minutes a corner, 174 s of it the 500 kHz run and 196 s the 250 kHz run at typical.
  With KLU it took 341 s at typical.
- **Offset gains.** VOUT moves by -3.48 and +1.78 times amplifier 1's and amplifier 2's input offsets in
  the model at 500 kHz, and by -3.21 and +1.39 at 250 kHz. Copies of the recovery deck with a 2 mV source
  in series with one amplifier's input (core schematic, typical) gave -3.42 and +2.04. The amplifier 2 gain
  is 13 % low, outside the 10 % we wanted before trusting the model's offset figures. The model carries no
  switch charge on the top-plate nodes of the C3, C4 and C7 branches. A hand deck of those branches with
  ideal-edged phases and INN2 held 2 mV off VCM drew the equivalent of 103 units a cycle against 85 units
  of capacitance, and the switches alone drew 8.4 units. The model was left as it is, so the offset over
  mismatch below understates amplifier 2's share.

Crossings
---------

Each block's shortest bench, and the FSEL-high filter and offset benches, were run once, outside CI, at
the five crossings that the locked corners leave out, by ``make crossings`` (``JOBS=8``, one run a bench
and crossing, logs in ``build/crossings``). The views are those of ``signoff/tubscf.toml``: the core and
the network are their extractions with parallel fingers merged, the clock generator and the test
multiplexer are schematics, and every whole-macro bench feeds VCM through 200 Ohm. The ``amp`` and
``switch`` benches place their devices from the schematics, as at the locked corners. The passive
crossings are corners of ``crossings/tubscf_crossings.toml``, which includes ``signoff/tubscf.toml``.
Where a figure moved since these crossings ran on the schematic network (before the network was drawn),
the earlier figure follows in brackets. The first table holds the benches that FSEL leaves alone or runs
in FSEL low.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Bench, figures
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - ff, 1.62 V, 85 C
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 85 C, passives high
   * - ``amp``: DC gain (dB), GBW (MHz)
     - 65.35, 28.9
     - 66.03, 38.3
     - 63.86, 26.8
     - 65.33, 39.0
     - 64.36, 28.6
   * - ``amp_loop``: least phase margin, FSEL low (deg)
     - 81.8 (84.3)
     - not measured
     - 65.5 (68.2)
     - 77.9 (79.9)
     - 77.0 (78.9)
   * - ``switch``: worst Ron (Ohm), leakage (pA)
     - 712, 3.6
     - 247, 0.18
     - 435, 217 (unmet)
     - 1326, 0.18
     - 273, 3.3
   * - ``clkgen``: gap, order margin, hold, strobe aperture, p1 window (ns)
     - 6.21, 1.32, 22.3, 14.2, 55.7 (6.43, 1.65, 18.2, 13.9, 60.7)
     - 2.62, 0.57, 8.74 (unmet), 5.59, 82.1 (2.73, 0.75, 7.09, 5.47, 84.2)
     - 4.81, 1.06, 17.7, 11.4, 64.9 (4.97, 1.30, 14.2, 11.1, 69.0)
     - 5.78, 1.40, 20.8, 13.2, 58.7 (5.86, 1.63, 16.8, 13.0, 63.5)
     - 3.31, 0.66, 11.9, 7.38, 76.5 (3.46, 0.90, 9.54, 7.24, 79.2)
   * - ``testmux``: ATEST path (Ohm), drop (uV)
     - 2335, 210
     - 1584, 143
     - 1743, 157
     - 1850, 166
     - 2224, 200
   * - ``recovery``: cycles, output offset (mV)
     - 17, 2.11 (2.19)
     - 17, -1.47 (-0.88)
     - 17, 5.33 (unmet; 5.10)
     - 17, -1.31 (-1.44)
     - 17, 0.75 (1.36)
   * - ``filter``: stopband error, gain at 500 kHz (dB)
     - 2.84 (unmet; 2.01), -2.988 (-3.013)
     - 0.86 (0.40), -3.038 (-3.046)
     - 0.37 (0.06), -3.032 (-3.040)
     - 0.83 (0.24), -3.021 (-3.035)
     - 0.52 (0.59), -3.025 (-3.032)

The second table holds what FSEL high touches.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Bench, figures (FSEL high)
     - ss, 1.62 V, 85 C
     - ff, 1.98 V, -40 C
     - ff, 1.62 V, 85 C
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 85 C, passives high
   * - ``amp_loop``: least phase margin, FSEL high (deg)
     - 68.5 (73.0)
     - not measured
     - 54.7 (unmet; 59.1)
     - 63.3 (68.5)
     - 65.8 (68.7)
   * - ``switch``: CB mode array RC (ns)
     - 6.76
     - 0.66
     - 2.50
     - 8.85
     - 1.31
   * - ``clkgen``: mode lines' start and end margins, skew (ns)
     - 0.29, 5.79, 0.13
     - 0.14, 2.41, 0.07
     - 0.19, 4.48, 0.11
     - 0.28, 5.23, 0.14
     - 0.13, 3.10, 0.07
   * - ``offset_fsel``: output offset (mV)
     - 2.75 (2.47)
     - -3.09 (-3.20)
     - 9.10 (unmet; 8.44)
     - -2.59 (-3.00)
     - 1.71 (1.31)
   * - ``filter_fsel``: passband error at 125 kHz, stopband error at 1 MHz, gain at 250 kHz (dB)
     - 0.004, 0.096, -3.044
     - 0.029, 0.027, -3.063
     - 0.036, 0.021, -3.065
     - 0.030, 0.023, -3.062
     - 0.031, 0.017, -3.064

``make crossings`` exits non-zero on seven runs, which stand in ``signoff/pending``. The stretch row
``mode_switch_rc`` also misses at three crossings, as it does at slow_cold, and does not fail a run.

- **Phase margin at ff, 1.62 V, 85 C.** Amplifier 2 in p1 with FSEL high, whose load holds CB's 349
  units, has 54.7 degrees there against the 55 of ``phase_margin``; the drawn network took 4.4 degrees
  from it (59.1 on the schematic network), as it took 2.8 degrees at fast_hot (58.0 to 55.2). The
  extraction adds 487 fF of wiring to OUT2 (``make wiring``). One attempt, not taken: a longer nulling
  resistor lowers the zero, which the fast process and low resistors push up. Trial copies of the merged
  core extraction with the resistor at 10, 11, 12 and 13 um (8.95 um drawn; a schematic copy to match)
  gave 55.4, 55.7, 55.6 and 54.9 degrees there and 56.2, 56.6, 56.4 and 55.7 at fast_hot (``amp_loop``).
  At 11 um the slow and high-resistance corners lost margin (slow_cold 74.4 to 63.9, typical 63.9 to
  60.9, ff, 1.98 V, 85 C with high passives 65.8 to 59.2) and amplifier 2 settled worse: ``stopband_2m``
  read 0.48 dB at slow_cold (0.16 dB in CI) and 3.50 dB at ss, 1.62 V, 85 C (2.84 dB). The resistor was
  left at 8.95 um.
- **Stopband at ss, 1.62 V, 85 C.** ``stopband_2m`` reads 2.84 dB there, against 1 dB; it read 0.94 dB
  before the mode arrays and 2.01 dB on the schematic network with them. The gain at 2 MHz is -41.90 dB
  against -39.06, so the filter attenuates more than the reference, not less. The FSEL-low parts of the
  two VIN sampling branches (CIN1L and C7L) reach their plates through a mode switch on each side, which
  adds resistance to those parts only, and the slow process and heat make it largest. The longer output
  hold that fast_hot needed on the drawn network shortened the p1 window there from 60.7 to 55.7 ns. Two
  trials, neither taken, show that the amplifiers' settling in the p1 window sets it (``filter`` at ss,
  1.62 V, 85 C on the drawn network):

  - The output-hold chain back at 3.5 um (a schematic copy of the clock generator) gives a 60.5 ns p1
    window there and 1.73 dB. It left the stopband at fast_hot at 1.04 dB when the network was first
    drawn (network layout entries), so 4 um stays.
  - More amplifier current, tried by raising the bench's IBIAS in copies of every deck, which is the
    same as a bias diode of fewer fingers: 15 uA gives 0.94 dB and 20 uA 0.24 dB. The whole
    configuration at 20 uA (every row at the three corners, 9 minutes) then failed ``phase_margin`` at
    slow_cold (40.3 degrees) and ``stopband_2m`` there (1.03 dB), and power rose to 1.64 mW at typical.
    Rc and Cc were set for the design current (1/gm6 in Rc), so more current needs the compensation
    designed again with it, which was not tried.
- **Output offset at ff, 1.62 V, 85 C.** It reads 5.33 mV with FSEL low and 9.10 mV with FSEL high, against
  5 mV. The top-plate switches' charge balance was set before the mode switches, and FSEL high changes
  C6 / C4 from 0.61 to 0.24, so the INN1 and INN2 shares no longer cancel there. No attempt was made.
- **No operating point for amp_loop at ff, 1.98 V, -40 C without the transient fallback.** There every
  operating point of the bench fails direct Newton, gmin and source stepping, and the fallback ramps the
  supplies. Loops then settle at a rail (``out_offset_mv`` of 900) and in one p2 loop the FSEL register
  lands in the wrong state, which the bench reports (``mode_gate_error_mv`` of 1980). Copies of the bench
  with nodesets on the clock latch and the mode lines, ten times the Newton iterations, or a smaller gmin
  all still needed the fallback (on the schematic network).
- **Switch leakage at the fast process, 85 C and 1.62 V.** The off signal switch leaks 217 pA with 0.4 V
  across it at 1.3 V, against the 100 pA of the project row ``switch_leakage``. The lvt PMOS carries it
  (221 pA in a copy of the switch bench that prints device currents), since at 1.62 V its gate is only
  0.32 V above the 1.3 V side. A longer PMOS would cost on-resistance at slow_cold, where the switch is
  already at 1.33 kOhm against 1.5 kOhm. The leakage does not set the output offset there: 217 pA for
  200 ns is 0.04 fC, about 40 uV at VOUT, and the 5.3 mV that ``recovery`` reads there comes from charge
  injection (see the output offset entry).
- **Strobe hold at ff, 1.98 V, -40 C.** The hold is 8.74 ns there (7.09 ns before the hold chain was
  lengthened for the drawn network), against the 9 ns that ``strobe_hold`` holds at fast_hot, where the
  fast process with slow passives sets its length. The stopband at that crossing is 0.86 dB, within its
  1 dB.

Three cases failed on the first pass, before the switch resizing and the start gate, and were handled as
follows.

- **Stopband at the fast process with slow passives.** With the first 8.9 ns hold, the strobe chain gave
  only 7.3 ns at ff, 1.98 V and 85 C, where amplifier 2 is slowest with Cc high, and ``stopband_2m`` read
  1.16 dB. 3.5 um devices in the chain give 9.6 ns there and 0.63 dB. The project row ``strobe_hold`` holds
  at least 9 ns at fast_hot, where the chain is as fast as at that crossing.
- **No loop crossing in amp_loop at fast and cold.** After the strobe chain changed, the voltage and current
  injections of one loop converged on different operating points, and the loop gain had no 0 dB crossing.
  The bench now sets nodesets at VCM on both amplifiers' inputs and outputs. It then converged at all
  three corners and all five crossings, until the FSEL register went in (above).
- **Output offset of 22 mV at ff, 1.62 V, 85 C**, first put down to the switch leakage above. It is the
  charge injection of the top-plate switches, and reads 4.9 mV there after their resizing.

The stopband at ss, 1.62 V, 85 C moved from 0.03 to 0.94 dB with the resized switches and the shorter p1
window (60.7 ns there, the shortest of any run). It stays within the row's 1 dB with little to spare.
Which of the two changes moved it was not run apart.
