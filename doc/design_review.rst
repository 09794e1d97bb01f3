Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand arithmetic only. Findings 1 to 11
come from that review and findings 12 to 16 from a second reading of the plan against the specification.
Findings 17 to 21 come from a fresh review of the change to the output strobe, read against the
specification and the plan before it was built, and findings 22 to 25 from a review of the filter as first
built on transistors. Findings 26 to 45 come from a review of the filter with its drawn core, model and
sequencer, which read every cell, bench, script and document. Findings 46 to 50 are findings 12 to 16
of the plan's review of the second corner frequency (FSEL), read against the specification, the plan
and the network as built before any of it was drawn, and findings 51 and 52 are two faults in what the
distortion and offset figures measured. Findings 53 to 55 come from drawing the network, and finding 56
from the netlists with merged fingers that the whole filter simulates since.
Each line names the case that failed, the fix taken and the test or run that now covers it. Where the part
is not built yet, the line says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Output phase and sampling instant undefined. Sampled half a period late, the ideal network gives
       -1.48 dB at 100 kHz and -2.78 dB at 500 kHz.
     - serious
     - p2 is the output phase. VOUT is valid at the falling edge of p2, which leaves the macro as VALID,
       and every bench samples there.
     - ``tests/test_samples.py`` (a waveform that differs between phases, read at the falling edge and
       wrong at the rising edge); the filter benches sample at VALID's falling edge.
   * - 2
     - With the network frozen, each INN sees only capacitors and off switches, so the loop and noise
       benches have no DC operating point.
     - serious
     - The bench closes each amplifier at DC only (a 1 TH choke from OUT to INN, see the design notes for
       why not 1 GOhm) and prints OUT - VCM.
     - ``amp_loop`` prints ``out_offset_mv`` in every configuration, held to 50 mV by the project row
       ``loop_operating_point``.
   * - 3
     - Phase margin at fast_hot eaten by the drift of the res_high_po zero.
     - serious
     - Margin comes from p2 through gm6, with the zero at 1.2 GBW at typical. In simulation the tightest
       case moved to slow_cold in a capacitive stand-in loop, and the real loops hold at all three corners.
     - ``phase_margin`` at every corner, on the extracted core.
   * - 4
     - Test-mode unity feedback with the 10 pF ATEST pad misses 55 degrees at fast_hot.
     - serious
     - A res_high_po in series after the mux switch makes the path 1.5 to 2.5 kOhm; the feedback tap stays
       at OUT.
     - ``amp_loop`` cases 5 and 6 (test mode, 10 pF and 10 MOhm on ATEST); project rows ``atest_path``
       and ``atest_drop``; ``test_mode`` with the pad load.
   * - 5
     - CI budget counted the longest run, not the number of runs.
     - serious
     - CPU is measured per bench and for the whole run.
     - The CPU table in the README, from the runs named there.
   * - 6
     - One amplifier sized for a load that amplifier 2 exceeds.
     - moderate
     - Both instances are sized for amplifier 2's output phase (about 5 pF with the ADC load), 55 uA tail
       and 192 uA second stage.
     - ``amp`` at 5 pF; ``power`` at typical.
   * - 7
     - The low-Q form with damping around amplifier 2 overloads amplifier 1 at full scale.
     - moderate
     - Damping is placed around amplifier 1. With the chosen counts the ideal peak of V1 is 0.91 of the
       input, at 520 kHz.
     - ``function_typical`` and ``function_corners``; ``filter_fullscale`` prints the swing of V1.
   * - 8
     - Serial word crossing and reset re-entry in the sequencer.
     - moderate
     - Word and bit-count flag captured at TCS_N's rise, a toggle through a two-flop synchroniser, both
       cleared by RST_N.
     - ``sequencer_bench`` (resets 40 to 640 ns after a word, in mid-frame and in every step) and
       ``sequencer_reset``; ``sequencer_flow`` times the crossings as asynchronous clock groups.
   * - 9
     - A capacitor-count fault moves the model and the transistors together, so it cannot fail
       model_agreement.
     - moderate
     - The model fault is a branch clocked on the wrong phase: the right-hand switches of C7 swap phases,
       so C7 acts as a second direct branch into amplifier 2.
     - Planted fault ``wrong_phase_branch``, aimed at ``model_agreement`` at every corner (5.1 dB in the
       runs of the ``model`` bench on a patched copy).
   * - 10
     - Transmission gates at mid-supply near threshold at slow_cold.
     - moderate
     - lvt switches sized at slow_cold (10/18 um). The fallback of a bootstrapped clock was not needed.
     - Project row ``switch_on_resistance`` (1.24 kOhm at 0.9 V, slow_cold) and ``switch_leakage``.
   * - 11
     - Settling with 3 kOhm switches at slow_cold costs 0.15 to 0.3 dB at 500 kHz.
     - moderate
     - Switches within 1.5 kOhm at slow_cold.
     - ``gain_500k`` at slow_cold (-3.04 dB with the extracted core).
   * - 12
     - A test word that arrives during a mode change has no defined result, and an invalid word during a
       change of amplifier can alter it.
     - moderate
     - Each valid word sets a CLK-domain target; the sequencer finishes its step and then moves towards the
       latest target. Invalid words change nothing.
     - ``sequencer_bench``: a valid word and each of the five invalid kinds arriving in every one of the 24
       steps of entry, exit and change of amplifier. The planted fault ``parity_unchecked`` fails it.
   * - 13
     - The ATEST row passes when the unity-feedback switch never closes, because OUT and ATEST are two ends
       of one resistor.
     - serious
     - The direct value is V(INN) - VCM at the amplifier's own input, and VIN is held 0.2 V away from VCM
       so that a held output cannot pass for an offset.
     - ``test_mode``.
   * - 14
     - Error figures with only an upper limit pass when they are negative.
     - moderate
     - ``atest_error_mv``, ``gain_2m_error_db``, ``out_offset_mv`` and the model's ``gain_500k_error_db``
       are printed as magnitudes.
     - ``test_mode``; ``tests/test_filter.py`` and ``tests/test_characterise.py`` (an error of either sign).
   * - 15
     - The test-mode bench reads only one amplifier, so a mux wired to the wrong output ships.
     - serious
     - Every run enters test mode on amplifier 1 from reset, returns to filter mode and enters on
       amplifier 2, and prints both errors. The sequencer RTL drives the macro in the run.
     - ``test_mode``, 20 samples at each corner.
   * - 16
     - No bench checks the stopband, so a numerator slip that keeps both passband rows can pass 10 dB more
       at 2 MHz.
     - moderate
     - A 2 MHz tone in the filter bench, held to the reference response.
     - Project row ``stopband_2m`` at every corner, met after the strobe change of findings 17 to 21
       (0.31 to 0.53 dB with the extracted core, three attempts in the design notes).
   * - 17
     - The strobe change relies on the charge that p2 leaves on CB being exact. It is short by the coupling
       and direct capacitors times the tracking error left on INN2 when p2 opens, so a later strobe wins
       back at most about 64 % of the output error, and the first estimate of 0.2 to 0.3 dB at 2 MHz was
       optimistic.
     - serious
     - The hold was sized on transistors rather than on the estimate, and lengthened for the fast process
       with slow passives. An 11.6 ns hold at typical gives 0.53 dB, and 0.31 and 0.36 dB at slow_cold
       and fast_hot (0.63 dB at that crossing).
     - ``stopband_2m`` at every corner, extracted core.
   * - 18
     - Delaying both edges of p2d shortens both phase windows, to 73 to 79 ns at slow_cold, below the
       plan's 80 ns settling window.
     - moderate
     - Only the falling edge of the strobe chain is slow. p2d rises 1.8 ns after p2, so the p2 window is
       kept and only p1 gives up the hold.
     - ``clkgen`` prints ``strobe_hold_ns`` (9.6 to 16.9 ns); ``gain_500k`` and ``gain_100k`` at every
       corner.
   * - 19
     - Nothing measures the new delay, which now sets the output sample, and the model has no source for it.
     - minor
     - ``clkgen`` prints the hold and the margin from VALID to the p2d switches on VOUT.
     - Project row ``strobe_order``. The ``model`` bench reads the hold from its transistor run's phase
       lines, and the model updates VOUT when VALID falls, a hold after p2.
   * - 20
     - VALID is no longer p2 through a buffer, so the interface text of the plan is out of date.
     - minor
     - The README gives VALID as the strobe at the end of the hold. VOUT holds from p2's falling edge
       until p1 begins, and VALID falls inside that interval.
     - ``strobe_order``; the port table of ``doc/datasheet.rst``.
   * - 21
     - The plan's second lever, a network in which every input branch samples VIN, cannot realise H(z) at
       one sampling instant. The review found the analysis right.
     - minor
     - Not built. The reason is in the design notes under the stopband entry.
     - None needed.
   * - 22
     - The clock generator bench loaded each phase line with twelve stand-in switches, while the network
       hangs four on each early line and six on each delayed line, so the gap and delays were not the
       macro's.
     - moderate
     - The bench drives an instance of ``tubscf_sc`` and the top's 40 fF a line.
     - ``clkgen`` at every corner (``clock_gap``).
   * - 23
     - The bottom-plate delay fell to 0.89 ns at fast and cold with no requirement on it.
     - moderate
     - The requirement is the order of the edges: each early group must be off before its delayed group
       starts to turn off. It holds with 0.77 ns to spare at fast and cold.
     - Project row ``bottom_plate_order``; the crossing runs in the design notes.
   * - 24
     - No bench showed that the filter recovers from an arbitrary integrator state, at power-up or after a
       test-mode hold.
     - moderate
     - A recovery bench starts OUT1 and VOUT at opposite rails, both ways round, with VIN at VCM.
     - Project row ``recovery_cycles`` (at most 25) at every corner; it prints the output offset too.
   * - 25
     - The blocks were run at the three locked corners only, not at the crossings that the ranges allow.
     - moderate
     - Each block's shortest bench is run once at five crossings by ``make crossings``, outside CI.
     - The crossing table in the design notes.
   * - 26
     - The output offset (2.5, -4.5 and 11.4 mV at the corners, 22 mV at ff, 1.62 V, 85 C) was held by no row,
       and was blamed on switch leakage, which can move VOUT by only about 40 uV.
     - serious
     - Copies of the recovery bench that change one group of top-plate switches at a time found charge
       injection at VCM. The INN1 group was shrunk and the INN2 group enlarged so that their charges cancel at
       VOUT (design notes).
     - Project row ``output_offset`` (within 5 mV) on ``recovery`` at every corner; the offset at each
       crossing in the crossing table.
   * - 27
     - The THD row came from the model alone, which read -93 dB at slow_cold where the transistors' own
       samples gave -65.7 dB.
     - serious
     - ``measure/filter.py`` computes THD from the output samples, and ``filter_fullscale`` prints it.
     - Project row ``thd_transistors`` (at most -60 dB) at every corner; ``tests/test_filter.py``.
   * - 28
     - The model misses the mechanism that makes the transistors distort.
     - moderate
     - See the THD entry of the design notes for the suspects run one at a time and what the model now
       carries.
     - ``model`` prints its THD beside ``thd_transistors``; the comparison is in the design notes.
   * - 29
     - No run took amplifier 1 to its full swing: the full-scale tone at 100 kHz drives it to only 0.32 of the
       input, against 0.91 near 520 kHz.
     - moderate
     - A 0.8 Vpp tone at 500 kHz at slow_cold.
     - Project row ``function_500k`` on ``filter_fullscale_500k``, which prints V1's swing ratio.
   * - 30
     - The noise estimate misses the stretch row (409 to 460 uVrms), which leaves an ADC about 57 dB of SNR
       for a full-scale sine.
     - moderate
     - One attempt (Cc and currents doubled) is recorded in the design notes. It did not reach 300 uVrms
       within 1.5 mW and was not taken. The datasheet gives the SNR that the estimate means.
     - ``noise`` at every corner; ``noise_estimate`` in ``signoff/pending``.
   * - 31
     - The noise test retyped the implementation's kT/C expression, so a factor of 2 in it would pass.
     - moderate
     - The test compares with a number worked out by hand for a known capacitor.
     - ``tests/test_noise.py`` (2kT/C and kT/2C both fail).
   * - 32
     - VALID's delay after p2 was quoted from the three corners only, 9.6 to 16.9 ns, while the crossings give
       7.1 to 18.2 ns.
     - minor
     - The datasheet gives the range over the operating conditions and names the runs.
     - ``clkgen`` at the corners and crossings (``strobe_hold_ns``).
   * - 33
     - The switch on VOUT opened 1.3 to 3.1 ns after VALID fell, which leaves an ADC no sampling aperture.
     - moderate
     - Two stages that are slow on p2d's falling edge only. p2d still rises where it did and only the p1
       window gives up the time.
     - Project row ``strobe_order`` raised to 5 ns at every corner; ``clkgen`` at the five crossings.
   * - 34
     - Every bench fed VCM through 20 Ohm, while each phase edge moves about 1 pC through it, so a reference
       buffer's impedance was never tried.
     - moderate
     - The whole-macro benches feed VCM through 200 Ohm, which every row meets without decoupling on the
       macro. The datasheet gives 200 Ohm on VCM and 1 kOhm on VIN as the largest source impedances run.
     - ``filter``, ``filter_fullscale``, ``filter_fullscale_500k``, ``recovery``, ``test_mode`` and
       ``amp_loop`` at 200 Ohm.
   * - 35
     - The largest VOUT load was not stated, and the sizing note on XM6 gave the second pole as gm6/CL,
       ignoring XM6's own gate.
     - minor
     - The datasheet states 2 pF, the load of every bench, and the note on XM6 gives its gate capacitance from
       the amp bench (1.74 pF at typical) and the pole that follows.
     - ``amp_loop`` with 2 pF on VOUT (``phase_margin``).
   * - 36
     - HOLD released or asserted within 1 ns of a CLK edge gave a runt phase and an overlap of up to 9.6 ns,
       so a clock edge could meet HOLD from the sequencer or RST_N.
     - serious
     - A start gate in the clock generator lets a phase that has started run through both its delay chains.
       There is no flop on HOLD, because HOLD must act with the clock stopped.
     - ``clkgen``: HOLD asserted and released 1 and 0.2 ns either side of every CLK edge at every corner, rows
       ``clock_gap``, ``bottom_plate_order``, ``clock_runts``, ``clock_pairs`` and ``hold_forces_off``.
   * - 37
     - In HOLD every switch is off and ten plate nodes float, and no document said how many output samples to
       discard after HOLD falls.
     - minor
     - Every switch stays open in HOLD, so both integrators keep their charge and each branch is recharged in
       the first full period after the release (comment in the clock generator). The datasheet gives the
       samples to discard from the recovery bench.
     - ``recovery_cycles`` at every corner.
   * - 38
     - CI cost 157 CPU-minutes, about 80 minutes on two cores, before more of the macro is drawn.
     - moderate
     - A maximum time step in the whole-macro decks except ``filter``, the default reltol in ``test_mode``
       whose readings are settled levels, and maximum steps in the ``model`` bench's transistor and slew
       runs, each compared with the deck before at typical (design notes). ``.ci/run`` now takes 84.5
       CPU-minutes.
     - The CPU table in the README, from ``.ci/run`` on a clean clone.
   * - 39
     - The model took its phase timing from the same transistor run that supplies the gain it is compared
       with.
     - minor
     - See the model entry of the design notes; the README and datasheet say where the timing comes from.
     - ``model_agreement`` at every corner.
   * - 40
     - The model's default offsets (exactly zero) and amplifier 2's curve (a copy of amplifier 1's) were
       typed, and ``sequencer_bench`` runs the model on them.
     - minor
     - The documents say that ``sequencer_bench`` runs the model on illustrative values.
     - ``sequencer_bench``.
   * - 41
     - A monitor of ``sequencer_bench`` that fired before the first case or between cases printed FAIL but
       added nothing to ``failures``.
     - moderate
     - Every such failure is counted.
     - ``sequencer_bench``; a trial with VALID held low before the first case gave 2 failures where it gave 0.
   * - 42
     - ``sequencer_flow`` printed no max slew, max capacitance or max fanout violations, and the PDK's Liberty
       has no fanout limit.
     - moderate
     - The flow prints each count from its own reports at both corners and fails on a report it cannot read.
       The SDC sets a fanout limit of 10.
     - Project rows ``sequencer_slew``, ``sequencer_capacitance`` and ``sequencer_fanout``.
   * - 43
     - ``test_mode`` was said to read ATEST 0.45 us after SEL, while the amplifier 2 reading came later.
     - minor
     - The bench prints the delay from each selection to the end of its reading, and the datasheet quotes it.
     - ``test_mode`` (``reading_delay_us``).
   * - 44
     - The datasheet generator recomputed met and missed for the stretch rows and typed each row's source by
       hand, and the datasheet listed the sequencer's timing at 1.98 V as unmet while ``signoff/pending`` had
       no such line.
     - minor
     - Status comes from the report that ``signoff run`` writes, and source from the configuration. The
       missing Liberty corner has its line in ``signoff/pending``.
     - ``tests/test_datasheet.py``; ``sequencer_timing_1v98`` in ``signoff/pending``.
   * - 45
     - Hygiene: the flow exported TMPDIR=/tmp, a test of a failing deck passed without ngspice, the plot test
       read only a PNG header, and ``make crossings`` exited 0 when a run printed nothing.
     - minor
     - The flow uses its own temporary folder, the deck test matches its message, the plot test reads the
       plotted data, and ``make crossings`` fails on a silent or failing run.
     - ``tests/test_characterise.py``, ``tests/test_plot.py``; ``make crossings``.
   * - 46 (FSEL 12)
     - The capacitance budget cannot be met. FSEL high needs C3 / CB = 0.020083 and C7 / C3 near 1.559
       (11/7), so no CB under 349 units keeps every coefficient within 0.5 %.
     - serious
     - The budget is about 600 units. A search of integer networks that keeps the FSEL-low counts found
       the plan's candidate (596 units) to be the least, with amplifier 1 peaking at 0.988. We took 603
       units (CA 39, C6 22, CIN1 20, C5 19, CB 349, C4 90, C3 7, C7 11 in FSEL high), which peak at 0.899,
       give +0.010 dB at DC and keep every coefficient within 0.34 %.
     - ``make network`` (``measure/network.py``) prints both modes' coefficients, DC gain, amplifier 1 peak
       and ideal gains from ``cells/tubscf_sc.spice``; ``tests/test_network.py`` fails on a wrong count.
   * - 47 (FSEL 13)
     - In FSEL high the 0.5 % coefficient rule lets K4 K5 and so the DC gain move by about 10 %, and the
       mode change would then end far from the old output and move the charge-injection balance.
     - serious
     - The realised DC gain is held within 0.05 dB of 0 dB in each mode (+0.010 dB and -0.020 dB as
       built). The mode change is judged against the new mode's settled output and the step is printed
       apart. The output offset is run in both modes.
     - ``tests/test_network.py`` (a network within 0.5 % at -0.43 dB fails); rows ``gain_50k_fsel``,
       ``passband_125k_fsel``, ``mode_change`` (with ``mode_step_rise_mv`` and ``mode_step_fall_mv``),
       ``output_offset`` and ``output_offset_fsel``.
   * - 48 (FSEL 14)
     - Under a static clock the FSEL retiming register always has one opaque latch, so the frozen loop and
       noise benches could sit in the wrong mode or half way.
     - serious
     - Both benches set the register's storage nodes by .nodeset from the run's FSEL, print the retimed
       FSEL and both mode lines, and the rows fail a line more than 0.1 V from its rail. The nodesets alone
       were not enough (design notes): the phase lines are set too, so that the operating point converges
       without the transient fallback at the three corners. At ff, 1.98 V, -40 C it still needs the fallback,
       and the rows report the register's wrong state there (``signoff/pending``).
     - Rows ``mode_gates_loop`` and ``mode_gates_noise`` at every corner, every case of both benches. The
       planted fault ``mode_line_polarity`` fails ``mode_gates_loop``.
   * - 49 (FSEL 15)
     - A 2 ns RC for CB's 10 pF mode array needs about 200 Ohm of switches, whose junction on INN2 breaks a
       15 fF budget.
     - minor
     - INN1 keeps 15 fF and INN2 gets 200 fF. Switches sized for the 2 ns RC then cost amplifier 2 its phase
       margin in FSEL high (54.2 degrees at fast_hot), so the CB array's switches were made small (design
       notes), and its RC is 12 ns at slow_cold, still far inside a phase.
     - ``switch`` prints the mode switches' junction on INN1 and INN2 (rows ``mode_junction_inn1`` and
       ``mode_junction_inn2``) and their RC (stretch row ``mode_switch_rc``, unmet, in
       ``signoff/pending``); ``amp_loop`` prints every loop of both modes.
   * - 50 (FSEL 16)
     - A peak bound of 1.1 times the input lets amplifier 1 leave its swing near 250 kHz at full scale.
     - minor
     - Amplifier 1 peaks at most 1.0 times the input in FSEL high (0.899 as built).
     - ``make network``; row ``function_250k_fsel`` at slow_cold, with ``v1_swing_ratio`` printed.
   * - 51
     - ``thd_transistors`` read one period of 50 samples, so every bin but DC and the tone counted as a
       harmonic, and whatever had not settled counted as distortion.
     - moderate
     - The full-scale benches record two periods after settling. THD is taken on the harmonic bins alone,
       and HD2, HD3 and the residue outside the harmonic bins are printed as figures of their own.
     - ``tests/test_samples.py`` (a record whose residue must not count, HD2 and HD3 of known amplitude);
       rows ``thd_transistors`` and ``thd_transistors_fsel``.
   * - 52
     - The output offset rows hold nominal devices only, while the amplifiers' mismatch moves VOUT by about
       -3.4 and +2.0 times their input offsets, so about half of all parts fall outside 5 mV untrimmed.
     - serious
     - The untrimmed offset over mismatch is printed with 20 samples at typical in both modes, from each
       sample's amplifier offsets carried through the model. The remedies are weighed in the design notes,
       and the system removes the offset by calibration.
     - Stretch rows ``output_offset_mismatch`` and ``output_offset_mismatch_fsel`` (``model_offset``),
       listed as unmet in ``signoff/pending``.
   * - 53
     - Magic's extraction of sky130A keeps the MIM plate out of the metal stack, so metal4 over a unit is
       extracted as coupled to that unit's bottom plate (0.72 fF a unit). A top-plate track that crosses
       units of other capacitors then moves their ratios by up to 33 %.
     - serious
     - Every column of the array carries one top-plate net, so each track passes over its own units only,
       and VSS shields stand between the columns. Each capacitor's columns are spread over the width with
       its centroid on the middle.
     - Row ``ratio_error`` of ``signoff/tubscf_sc.toml`` (``sc_ratio`` on the extraction, both modes, three
       corners); the centroid table of the design notes from ``layout/tubscf_sc.tcl``.
   * - 54
     - C3 has 7 units, so 1.2 fF of coupling from the plates that VIN drives into INN2 is the whole 0.5 %
       budget, and lines beside INN2's line or crossed by its tracks gave 3.6 fF.
     - serious
     - Every plate that VIN drives leaves the array at the top, joined under the grounded ring of dummies
       and brought to its line left of the array, and its switches stand in the upper row. INN1's and
       INN2's lines lie between VSS lines.
     - Row ``ratio_error``; the planted fault ``c3_plates_below`` (C3's VIN plates and switches drawn with
       amplifier 2's) fails it at every corner while LVS still matches.
   * - 55
     - The drawn network loads OUT2 and the phase lines far beyond the schematic's estimates (OUT2 to VSS
       285 fF against 40 fF, 160 fF a phase line against none), which cost amplifier 2 its phase margin and
       settling with FSEL high and let the phases overlap.
     - serious
     - VSS was taken away from the bottom plates where the ratios allow, the phase lines got VSS lines
       between pairs and shorter runs, the p2d drivers were doubled and the output hold lengthened (design
       notes).
     - Rows ``phase_margin``, ``stopband_2m`` and every ``clkgen`` row at the three corners on the drawn
       network; ``make wiring`` prints the amplifier nodes' wiring.
   * - 56
     - The whole filter simulates a netlist written from the extraction rather than the extraction itself.
       A merge that joined fingers on different nets, dropped a wiring capacitor or lost a finger's junction
       area would hide a layout fault from every whole-filter row, and a merged group that kept one
       finger's mismatch would widen the offsets.
     - moderate
     - ``layout/merge_fingers.py`` joins only fingers of one model, w and l on the same four nets (source
       and drain in either order), writes every other line as it is, sums each finger's junction areas on
       its own nets, and gives each group ``m`` and ``mult``, so that its mismatch is that of its whole area.
       signoff matches each merged netlist against the schematic and against its own extraction's
       capacitance before any run.
     - ``tests/test_merge_fingers.py`` (a group drawn both ways round, other lengths kept apart, lines kept
       in place, garbled input); ``filter``, ``test_mode`` and ``noise`` at typical before and after the
       merge (design notes); the planted faults ``half_compensation`` and ``wrong_phase_branch`` build the
       merged netlists from their patched layouts and are caught.
