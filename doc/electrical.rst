.. Written by measure/datasheet.py from the values.csv and report.json of one signoff run;
   edit the generator, not this file.

Figures from ``signoff run signoff/tubscf.toml`` (verdict PASS). Min and Max are taken over every
corner and sample that the row runs. Typ is the value at the typical corner, the worst against the
limit where the row prints several there. Each status is the one that the run gave its row.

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
     - -3.04
     - -3.033
     - -3.015
     - ≥ -3.5, ≤ -2.5
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``gain_100k``
     - Passband gain at 100 kHz, output samples, whole filter on transistors
     - -0.03429
     - -0.02468
     - -0.02468
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``function_typical``
     - Gain of a 0.8 Vpp 100 kHz tone, whole filter on transistors, typical corner
     - -0.02964
     - -0.02964
     - -0.02964
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``function_corners``
     - Gain of a 0.8 Vpp 100 kHz tone, whole filter on transistors, every corner
     - -0.03308
     - -0.02964
     - -0.02311
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``power``
     - Supply power while filtering, clocks running
     - 0.9338
     - 0.9338
     - 0.9338
     - ≤ 3
     - mW
     - typical
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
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
     - 68.55
     - 78.15
     - 110.5
     - ≥ 55
     - deg
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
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
     - 0.1493
     - 0.1761
     - 0.2152
     - ≤ 0.5
     - mV
     - typical, slow_cold, fast_hot, 20 samples each
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``model_agreement``
     - Model against transistors, gain at 500 kHz
     - 0.001538
     - 0.005709
     - 0.02771
     - ≤ 0.3
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``thd``
     - THD of a 0.8 Vpp 100 kHz tone, from the model
     - -89.42
     - -80.98
     - -70.79
     - ≤ -60
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met on the schematic (stretch)
   * - ``noise``
     - Integrated output noise, estimated from .noise
     - 384.6
     - 412.7
     - 461.7
     - ≤ 300
     - uV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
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
     - 35.22
     - 35.22
     - 35.22
     - ≥ 0
     - ns
     - once, no corner
     - own command, no corner
     - met
   * - ``sequencer_hold``
     - Worst hold slack of the routed sequencer, slow and fast corners
     - 0.115
     - 0.115
     - 0.115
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
     - 0.1461
     - 0.4797
     - 0.4797
     - ≤ 1
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``loop_operating_point``
     - OUT - VCM of each amplifier with the network frozen, magnitude, at the loop bench's operating point
     - 0.0007956
     - 0.001649
     - 0.167
     - ≤ 50
     - mV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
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
     - 3.461
     - 4.255
     - 5.862
     - ≥ 1
     - ns
     - typical, slow_cold, fast_hot
     - schematic tubscf_clkgen, tubscf_sc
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
     - 0.896
     - 1.128
     - 29.79
     - ≥ 0
     - ns
     - typical, slow_cold, fast_hot
     - schematic tubscf_clkgen, tubscf_sc
     - met
   * - ``strobe_order``
     - Time from VALID falling (50 %) to the p2d group starting to turn off, least over every VALID fall of the run
     - 7.238
     - 8.892
     - 12.98
     - ≥ 5
     - ns
     - typical, slow_cold, fast_hot
     - schematic tubscf_clkgen, tubscf_sc
     - met
   * - ``clock_runts``
     - Phase-line pulses that leave the off level (10 %) but never reach the on level (90 %), over the run with HOLD asserted and released at 1 and 0.2 ns either side of each CLK edge
     - 0
     - 0
     - 0
     - ≤ 0
     - pulses
     - typical, slow_cold, fast_hot
     - schematic tubscf_clkgen, tubscf_sc
     - met
   * - ``clock_pairs``
     - Missing partner pulses over the same run: each p1 pulse must have its p1d pulse, each p2 pulse its p2d and VALID pulses, and each line its complement
     - 0
     - 0
     - 0
     - ≤ 0
     - pulses
     - typical, slow_cold, fast_hot
     - schematic tubscf_clkgen, tubscf_sc
     - met
   * - ``hold_forces_off``
     - 1 when every phase line and VALID reach their off levels in every HOLD interval and stay there until the release
     - 1
     - 1
     - 1
     - ≥ 1
     - flag
     - typical, slow_cold, fast_hot
     - schematic tubscf_clkgen, tubscf_sc
     - met
   * - ``strobe_hold``
     - Time from the p2 group being off to VALID falling, least over the clock edges; 9.6 ns kept stopband_2m at 0.63 dB at ff, 1.98 V, 85 C with res and cap high, where 7.3 ns gave 1.16 dB
     - 9.544
     - 
     - 9.544
     - ≥ 9
     - ns
     - fast_hot
     - schematic tubscf_clkgen, tubscf_sc
     - met
   * - ``recovery_cycles``
     - Clock cycles until every later output sample lies within 2 mV of the final value, input at VCM, amplifier 1 output and VOUT started at opposite rails, both ways round
     - 14
     - 17
     - 17
     - ≤ 25
     - cycles
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``function_500k``
     - Gain of a 0.8 Vpp tone at 500 kHz, where amplifier 1 swings 0.91 of the input, output samples, whole filter with the extracted core
     - -3.038
     - 
     - -3.038
     - ≥ -3.5, ≤ -2.5
     - dB
     - slow_cold
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
   * - ``output_offset``
     - VOUT - VCM with VIN at VCM, final output samples of each recovery run
     - -0.8126
     - 0.7291
     - 1.777
     - ≥ -5, ≤ 5
     - mV
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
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
     - THD of a 0.8 Vpp, 100 kHz tone in the output samples, whole filter with the extracted core
     - -86.79
     - -72.36
     - -67.89
     - ≤ -60
     - dB
     - typical, slow_cold, fast_hot
     - extracted tubscf_core; schematic tubscf_clkgen, tubscf_sc, tubscf_testmux
     - met
