.. Written by measure/datasheet.py from the values.csv and report.json of one signoff run;
   edit the generator, not this file.

Figures from ``signoff run signoff/tubscf.toml`` (verdict PASS). Min and Max are taken over every
corner and sample that the row runs. Typ is the value at the typical corner, the worst against the
limit where the row prints several there. Each status is the one that the run gave its row.
A row judged on a statistic of its mismatch samples gives the least sample as Min, the mean of the
typical corner's samples as Typ and the greatest sample as Max. Its Where column gives the
statistic that the limit applies to, as one range over the corners (mean ± 3 sigma as its two ends).

.. list-table::
   :header-rows: 1
   :widths: 12 34 7 7 7 9 5 10 14 8

   * - Row
     - Description
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Where
     - Source
     - Status
   * - ``gain_500k``
     - Gain at 500 kHz, output samples, whole filter with the extracted core
     - -3.036
     - -3.031
     - -2.989
     - ≥ -3.5, ≤ -2.5
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``gain_100k``
     - Passband gain at 100 kHz, output samples, whole filter on transistors
     - -0.04043
     - -0.03493
     - -0.01728
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``function_typical``
     - Gain of a 0.8 Vpp 100 kHz tone, whole filter on transistors, typical corner
     - -0.03578
     - -0.03578
     - -0.03578
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``function_corners``
     - Gain of a 0.8 Vpp 100 kHz tone, whole filter on transistors, every corner
     - -0.04031
     - -0.03578
     - -0.01963
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``power``
     - Supply power while filtering, clocks running
     - 0.9536
     - 0.9536
     - 0.9536
     - ≤ 3
     - mW
     - typical
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``amp_dc_gain``
     - Amplifier open-loop DC gain, extracted core
     - 65.33
     - 
     - 65.33
     - ≥ 60
     - dB
     - slow_cold
     - extracted tubscf_core
     - met
   * - ``phase_margin``
     - Loop phase margin of each amplifier at each clock phase's feedback factor and load, extracted core
     - 55.18
     - 63.9
     - 107.7
     - ≥ 55
     - deg
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``yield_gain``
     - Amplifier DC gain at a 0.9 V common mode, 100 mismatch samples, schematic
     - 65.23
     - 
     - 65.41
     - ≥ 55
     - dB
     - slow_cold, 100 samples each
     - schematic tubscf_amp, tubscf_bias
     - met
   * - ``yield_saturation``
     - Least drain-source voltage above saturation over the amplifier's devices, 100 mismatch samples, schematic
     - 134.1
     - 
     - 146.1
     - ≥ 0
     - mV
     - slow_cold, 100 samples each
     - schematic tubscf_amp, tubscf_bias
     - met
   * - ``test_mode``
     - Untrimmed offset read through ATEST against the direct value, 20 mismatch samples a corner
     - 0.1489
     - 0.1758
     - 0.2143
     - ≤ 0.5
     - mV
     - typical, slow_cold, fast_hot, 20 samples each
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``model_agreement``
     - Model against transistors, gain at 500 kHz
     - 0.005824
     - 0.008915
     - 0.0523
     - ≤ 0.3
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``thd``
     - THD of a 0.8 Vpp 100 kHz tone, from the model
     - -89.42
     - -80.98
     - -70.79
     - ≤ -60
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met on the schematic (stretch)
   * - ``noise``
     - Integrated output noise, estimated from .noise
     - 349.5
     - 393.2
     - 447.2
     - ≤ 300
     - uV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - missed on the schematic (stretch)
   * - ``sequencer_bench``
     - Failed checks of the test-mode sequencer's self-checking bench
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_reset``
     - Outputs still unknown after reset, Icarus
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_setup``
     - Worst setup slack of the routed sequencer, slow and fast corners
     - 36.11
     - 36.11
     - 36.11
     - ≥ 0
     - ns
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_hold``
     - Worst hold slack of the routed sequencer, slow and fast corners
     - 0.109
     - 0.109
     - 0.109
     - ≥ 0
     - ns
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_routing``
     - Detailed-routing DRC violations of the sequencer
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_antenna``
     - Antenna violations of the routed sequencer
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - once, no corner
     - own command, no corner
     - met
   * - ``stopband_2m``
     - Gain at 2 MHz against the reference response (-39.06 dB), magnitude of the difference, whole filter on transistors
     - 0.165
     - 0.5397
     - 0.6986
     - ≤ 1
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``loop_operating_point``
     - OUT - VCM of each amplifier with the network frozen, magnitude, at the loop bench's operating point
     - 0.0007956
     - 0.001649
     - 0.1714
     - ≤ 50
     - mV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``switch_on_resistance``
     - Signal switch on-resistance at 0.5, 0.9 and 1.3 V
     - 96.82
     - 340.8
     - 1244
     - ≤ 1500
     - ohm
     - typical, slow_cold, fast_hot
     - schematic tubscf_tgate
     - met
   * - ``switch_leakage``
     - Off signal switch leakage at 0.9 V with 0.4 V across it, magnitude
     - 0.007994
     - 0.007994
     - 3.259
     - ≤ 100
     - pA
     - typical, slow_cold, fast_hot
     - schematic tubscf_tgate
     - met
   * - ``clock_gap``
     - Least non-overlap gap between the late edge of one phase group and the early edge of the other
     - 3.311
     - 4.103
     - 5.778
     - ≥ 1
     - ns
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``atest_path``
     - Resistance from each amplifier output to ATEST through the mux switch and the series res_high_po
     - 1685
     - 1922
     - 2352
     - ≥ 1500, ≤ 2500
     - ohm
     - typical, slow_cold, fast_hot
     - schematic tubscf_testmux
     - met
   * - ``atest_drop``
     - Drop from OUT to ATEST under a 10 MOhm meter, magnitude
     - 151.6
     - 173
     - 211.6
     - ≤ 250
     - uV
     - typical, slow_cold, fast_hot
     - schematic tubscf_testmux
     - met
   * - ``bottom_plate_order``
     - Time from each early phase group being off (NMOS gate under 10 %, PMOS gate over 90 %) to its delayed group starting to turn off (NMOS gate under 90 % or PMOS gate over 10 %), least over the clock and HOLD edges, each phase
     - 0.664
     - 0.887
     - 34.04
     - ≥ 0
     - ns
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``strobe_order``
     - Time from VALID falling (50 %) to the p2d group starting to turn off, least over every VALID fall of the run
     - 7.385
     - 9.101
     - 13.24
     - ≥ 5
     - ns
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``clock_runts``
     - Phase-line pulses that leave the off level (10 %) but never reach the on level (90 %), over the run with HOLD asserted and released at 1 and 0.2 ns either side of each CLK edge
     - 0
     - 0
     - 0
     - ≤ 0
     - pulses
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``clock_pairs``
     - Missing partner pulses over the same run: each p1 pulse must have its p1d pulse, each p2 pulse its p2d and VALID pulses, and each line its complement
     - 0
     - 0
     - 0
     - ≤ 0
     - pulses
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``hold_forces_off``
     - 1 when every phase line and VALID reach their off levels in every HOLD interval and stay there until the release
     - 1
     - 1
     - 1
     - ≥ 1
     - flag
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``strobe_hold``
     - Time from the p2 group being off to VALID falling, least over the clock edges; 9.6 ns kept stopband_2m at 0.63 dB at ff, 1.98 V, 85 C with res and cap high, where 7.3 ns gave 1.16 dB
     - 11.85
     - 
     - 11.85
     - ≥ 9
     - ns
     - fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``recovery_cycles``
     - Clock cycles until every later output sample lies within 2 mV of the final value, input at VCM, amplifier 1 output and VOUT started at opposite rails, both ways round
     - 17
     - 17
     - 17
     - ≤ 25
     - cycles
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``function_500k``
     - Gain of a 0.8 Vpp tone at 500 kHz, where amplifier 1 swings 0.91 of the input, output samples, whole filter with the extracted core
     - -3.042
     - 
     - -3.042
     - ≥ -3.5, ≤ -2.5
     - dB
     - slow_cold
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``output_offset``
     - VOUT - VCM with VIN at VCM, final output samples of each recovery run
     - -0.8819
     - 0.7269
     - 1.165
     - ≥ -5, ≤ 5
     - mV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``sequencer_slew``
     - Pins of the routed sequencer over their maximum transition, Liberty and SDC limits, slow and fast corners summed
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_capacitance``
     - Pins of the routed sequencer over their maximum capacitance, Liberty and SDC limits, slow and fast corners summed
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_fanout``
     - Pins of the routed sequencer over their maximum fanout, Liberty and SDC limits, slow and fast corners summed
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - once, no corner
     - own command, no corner
     - met
   * - ``thd_transistors``
     - THD of a 0.8 Vpp, 100 kHz tone, harmonic bins of two periods of output samples, whole filter with the extracted core
     - -81.73
     - -73.71
     - -64.28
     - ≤ -60
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``gain_250k_fsel``
     - Gain at 250 kHz with FSEL high, output samples, whole filter with the extracted core
     - -3.072
     - -3.062
     - -3.052
     - ≥ -3.5, ≤ -2.5
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``passband_125k_fsel``
     - Gain at 125 kHz with FSEL high against the reference response (-0.257 dB), magnitude of the difference, whole filter on transistors
     - 0.01636
     - 0.02869
     - 0.03637
     - ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``stopband_1m_fsel``
     - Gain at 1 MHz with FSEL high against the reference response (-26.47 dB), magnitude of the difference, whole filter on transistors
     - 0.01331
     - 0.02452
     - 0.03997
     - ≤ 1
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``gain_50k_fsel``
     - Gain at 50 kHz with FSEL high, from the model fitted at the corner (a coherent 50 kHz record is too long for a transistor run)
     - -0.009955
     - -0.008724
     - -0.008724
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``function_250k_fsel``
     - Gain of a 0.8 Vpp tone at 250 kHz with FSEL high, where amplifier 1 swings 0.90 of the input, output samples, whole filter with the extracted core
     - -3.059
     - 
     - -3.059
     - ≥ -3.5, ≤ -2.5
     - dB
     - slow_cold
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``thd_transistors_fsel``
     - THD of a 0.8 Vpp, 100 kHz tone with FSEL high, harmonic bins of two periods of output samples, whole filter with the extracted core
     - -70.48
     - 
     - -70.48
     - ≤ -60
     - dB
     - slow_cold
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``output_offset_fsel``
     - VOUT - VCM with VIN at VCM and FSEL high, final output samples, nominal devices
     - -1.766
     - 0.4875
     - 2.677
     - ≥ -5, ≤ 5
     - mV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``mode_change``
     - Clock cycles after the retimed FSEL moves until every later output sample lies within 2 mV of the new mode's settled output, DC input 0.3 V above VCM, FSEL set and cleared by serial words through the sequencer, worse of the two changes
     - 22
     - 22
     - 22
     - ≤ 30
     - cycles
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``model_agreement_fsel``
     - Model against transistors, gain at 250 kHz with FSEL high
     - 0.001338
     - 0.008462
     - 0.01815
     - ≤ 0.3
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``power_fsel``
     - Supply power while filtering with FSEL high, clocks running
     - 0.9536
     - 0.9536
     - 0.9536
     - ≤ 3
     - mW
     - typical
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``mode_start_order``
     - Time from the p2d group being off (P2D under 10 %, P2DB over 90 %) to the first mode line leaving its rail by 10 %, least over every mode-line transition, FSEL changed with the clock running and during HOLD
     - 0.126
     - 0.19
     - 0.2826
     - ≥ 0
     - ns
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``mode_end_order``
     - Time from both mode lines reaching 90 % of their new rails to the p1 early group starting to turn on (P1 over 10 % or P1B under 90 %), least over every mode-line transition
     - 3.097
     - 3.788
     - 5.228
     - ≥ 0
     - ns
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``mode_line_skew``
     - Largest time between the 50 % crossings of M250 and M500 in one transition
     - 0.07
     - 0.089
     - 0.139
     - ≤ 0.2
     - ns
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``mode_hold``
     - 1 when an FSEL change made during HOLD leaves both mode lines within 10 % of their rails until P2D first falls through 50 % after the release, and brings them to the new rails before P2D next rises
     - 1
     - 1
     - 1
     - ≥ 1
     - flag
     - typical, slow_cold, fast_hot
     - extracted tubscf_sc; schematic tubscf_clkgen
     - met
   * - ``mode_junction_inn1``
     - Capacitance that the off mode switch of CA's array (XSCAHT's size) adds to INN1 at 0.9 V
     - 9.974
     - 10.88
     - 11.68
     - ≤ 15
     - fF
     - typical, slow_cold, fast_hot
     - schematic tubscf_tgate
     - met
   * - ``mode_junction_inn2``
     - Capacitance that the off mode switch of CB's array (XSCBHT's size) adds to INN2 at 0.9 V
     - 25.25
     - 27.56
     - 29.58
     - ≤ 200
     - fF
     - typical, slow_cold, fast_hot
     - schematic tubscf_tgate
     - met
   * - ``mode_switch_rc``
     - Mode switches' resistance at 0.9 V, counted on both plates, times CA's and CB's mode arrays; sized for phase margin instead, which 2 ns switches cost (design notes)
     - 0.1274
     - 1.86
     - 12.16
     - ≤ 2
     - ns
     - typical, slow_cold, fast_hot
     - schematic tubscf_tgate
     - missed on the schematic (stretch)
   * - ``mode_gates_loop``
     - Distance of M250 and M500, the gates of every mode switch, from the rails that the run's FSEL selects, with the network frozen by a static clock, every loop case
     - 1.653e-05
     - 0.0001972
     - 0.08725
     - ≤ 100
     - mV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``mode_gates_noise``
     - As mode_gates_loop, at each operating point of the noise bench
     - 1.653e-05
     - 0.0001972
     - 0.08725
     - ≤ 100
     - mV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met
   * - ``output_offset_mismatch``
     - VOUT - VCM from amplifier offsets, mean and 3 sigma over 20 mismatch samples: each sample's amplifier offsets from a DC run of the extracted core, carried to VOUT by the model at 500 kHz; charge injection is not included
     - -23.05
     - -2.454
     - 10.53
     - ≥ -5, ≤ 5
     - mV
     - typical, 20 samples each, mean ± 3 sigma -27.47 to 22.56
     - model against extracted tubscf_core, tubscf_sc
     - missed (stretch)
   * - ``output_offset_mismatch_fsel``
     - As output_offset_mismatch, with FSEL high
     - -21.33
     - -2.267
     - 9.53
     - ≥ -5, ≤ 5
     - mV
     - typical, 20 samples each, mean ± 3 sigma -24.82 to 20.29
     - model against extracted tubscf_core, tubscf_sc
     - missed (stretch)
   * - ``noise_fsel``
     - Integrated output noise with FSEL high, estimated from .noise
     - 411
     - 447
     - 505
     - ≤ 300
     - uV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - missed on the schematic (stretch)
   * - ``thd_fsel``
     - THD of a 0.8 Vpp 50 kHz tone with FSEL high, from the model
     - -98.68
     - -92.58
     - -82.2
     - ≤ -60
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted tubscf_core, tubscf_sc; schematic tubscf_clkgen, tubscf_testmux
     - met on the schematic (stretch)
