.. Written by measure/datasheet.py from the values.csv and report.json of one signoff run;
   edit the generator, not this file.

Figures from ``signoff run signoff/tubscf.toml`` (verdict PASS). Min and Max are taken over every
corner and sample that the row runs. Typ is the value at the typical corner, the worst against the
limit where the row prints several there.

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
     - -3.042
     - -3.023
     - -3.023
     - ≥ -3.5, ≤ -2.5
     - dB
     - typical, slow_cold, fast_hot
     - extracted core in the filter
     - met
   * - ``gain_100k``
     - Passband gain at 100 kHz, output samples, whole filter on transistors
     - -0.03661
     - -0.02701
     - -0.02701
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - extracted core in the filter
     - met
   * - ``function_typical``
     - Gain of a 0.8 Vpp 100 kHz tone, whole filter on transistors, typical corner
     - -0.02982
     - -0.02982
     - -0.02982
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical
     - extracted core in the filter
     - met
   * - ``function_corners``
     - Gain of a 0.8 Vpp 100 kHz tone, whole filter on transistors, every corner
     - -0.03361
     - -0.02982
     - -0.02982
     - ≥ -0.2, ≤ 0.2
     - dB
     - typical, slow_cold, fast_hot
     - extracted core in the filter
     - met
   * - ``power``
     - Supply power while filtering, clocks running
     - 0.9304
     - 0.9304
     - 0.9304
     - ≤ 3
     - mW
     - typical
     - extracted core in the filter
     - met
   * - ``amp_dc_gain``
     - Amplifier open-loop DC gain, extracted core
     - 65.33
     - 
     - 65.33
     - ≥ 60
     - dB
     - slow_cold
     - extracted core
     - met
   * - ``phase_margin``
     - Loop phase margin of each amplifier at each clock phase's feedback factor and load, extracted core
     - 68.81
     - 79.07
     - 108.8
     - ≥ 55
     - deg
     - typical, slow_cold, fast_hot
     - extracted core with the network
     - met
   * - ``yield_gain``
     - Amplifier DC gain at a 0.9 V common mode, 100 mismatch samples, schematic
     - 65.23
     - 
     - 65.41
     - ≥ 55
     - dB
     - slow_cold, 100 samples each
     - amplifier schematic
     - met
   * - ``yield_saturation``
     - Least drain-source voltage above saturation over the amplifier's devices, 100 mismatch samples, schematic
     - 134.1
     - 
     - 146.1
     - ≥ 0
     - mV
     - slow_cold, 100 samples each
     - amplifier schematic
     - met
   * - ``test_mode``
     - Untrimmed offset read through ATEST against the direct value, 20 mismatch samples a corner
     - 0.15
     - 0.1763
     - 0.2147
     - ≤ 0.5
     - mV
     - typical, slow_cold, fast_hot, 20 samples each
     - extracted core in the filter, sequencer RTL
     - met
   * - ``model_agreement``
     - Model against transistors, gain at 500 kHz
     - 0.0005324
     - 0.01473
     - 0.01473
     - ≤ 0.3
     - dB
     - typical, slow_cold, fast_hot
     - model against extracted core
     - met
   * - ``thd``
     - THD of a 0.8 Vpp 100 kHz tone, from the model
     - -103.7
     - -103.7
     - -93.01
     - ≤ -60
     - dB
     - typical, slow_cold, fast_hot
     - model, fitted to the extracted core
     - met (stretch)
   * - ``noise``
     - Integrated output noise, estimated from .noise
     - 375
     - 408.6
     - 459.8
     - ≤ 300
     - uV
     - typical, slow_cold, fast_hot
     - extracted core with the network, .noise estimate
     - missed (stretch)
   * - ``sequencer_bench``
     - Failed checks of the test-mode sequencer's self-checking bench
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - typical
     - RTL and model, Icarus
     - met
   * - ``sequencer_reset``
     - Outputs still unknown after reset, Icarus
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - typical
     - RTL, Icarus
     - met
   * - ``sequencer_setup``
     - Worst setup slack of the routed sequencer, slow and fast corners
     - 37.08
     - 37.08
     - 37.08
     - ≥ 0
     - ns
     - typical
     - routed sequencer, OpenROAD
     - met
   * - ``sequencer_hold``
     - Worst hold slack of the routed sequencer, slow and fast corners
     - 0.138
     - 0.138
     - 0.138
     - ≥ 0
     - ns
     - typical
     - routed sequencer, OpenROAD
     - met
   * - ``sequencer_routing``
     - Detailed-routing DRC violations of the sequencer
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - typical
     - routed sequencer, OpenROAD
     - met
   * - ``sequencer_antenna``
     - Antenna violations of the routed sequencer
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - typical
     - routed sequencer, OpenROAD
     - met
   * - ``stopband_2m``
     - Gain at 2 MHz against the reference response (-39.06 dB), magnitude of the difference, whole filter on transistors
     - 0.3113
     - 0.534
     - 0.534
     - ≤ 1
     - dB
     - typical, slow_cold, fast_hot
     - extracted core in the filter
     - met
   * - ``loop_operating_point``
     - OUT - VCM of each amplifier with the network frozen, magnitude, at the loop bench's operating point
     - 0.0007956
     - 0.001649
     - 0.1725
     - ≤ 50
     - mV
     - typical, slow_cold, fast_hot
     - extracted core with the network
     - met
   * - ``switch_on_resistance``
     - Signal switch on-resistance at 0.5, 0.9 and 1.3 V
     - 96.82
     - 340.8
     - 1244
     - ≤ 1500
     - ohm
     - typical, slow_cold, fast_hot
     - schematic
     - met
   * - ``switch_leakage``
     - Off signal switch leakage at 0.9 V with 0.4 V across it, magnitude
     - 0.007994
     - 0.007994
     - 3.259
     - ≤ 100
     - pA
     - typical, slow_cold, fast_hot
     - schematic
     - met
   * - ``clock_gap``
     - Least non-overlap gap between the late edge of one phase group and the early edge of the other
     - 3.289
     - 4.033
     - 5.546
     - ≥ 1
     - ns
     - typical, slow_cold, fast_hot
     - schematic
     - met
   * - ``atest_path``
     - Resistance from each amplifier output to ATEST through the mux switch and the series res_high_po
     - 1685
     - 1922
     - 2352
     - ≥ 1500, ≤ 2500
     - ohm
     - typical, slow_cold, fast_hot
     - schematic
     - met
   * - ``atest_drop``
     - Drop from OUT to ATEST under a 10 MOhm meter, magnitude
     - 151.6
     - 173
     - 211.6
     - ≤ 250
     - uV
     - typical, slow_cold, fast_hot
     - schematic
     - met
   * - ``bottom_plate_order``
     - Time from each early phase group being off (NMOS gate under 10 %, PMOS gate over 90 %) to its delayed group starting to turn off (NMOS gate under 90 % or PMOS gate over 10 %), least over the clock and HOLD edges, each phase
     - 0.921
     - 1.155
     - 19.43
     - ≥ 0
     - ns
     - typical, slow_cold, fast_hot
     - schematic
     - met
   * - ``strobe_order``
     - Time from VALID falling (50 %) to the p2d group starting to turn off, least over the clock edges
     - 1.665
     - 2.063
     - 2.575
     - ≥ 0
     - ns
     - typical, slow_cold, fast_hot
     - schematic
     - met
   * - ``strobe_hold``
     - Time from the p2 group being off to VALID falling, least over the clock edges; 9.6 ns kept stopband_2m at 0.63 dB at ff, 1.98 V, 85 C with res and cap high, where 7.3 ns gave 1.16 dB
     - 9.578
     - 
     - 9.578
     - ≥ 9
     - ns
     - fast_hot
     - schematic
     - met
   * - ``recovery_cycles``
     - Clock cycles until every later output sample lies within 2 mV of the final value, input at VCM, amplifier 1 output and VOUT started at opposite rails, both ways round
     - 17
     - 17
     - 17
     - ≤ 25
     - cycles
     - typical, slow_cold, fast_hot
     - extracted core in the filter
     - met
