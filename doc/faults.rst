.. Written by measure/datasheet.py from the report.json of each signoff run;
   edit the generator, not this file.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 28

   * - Fault
     - Slip
     - Aimed at
     - Result
   * - ``half_compensation``
     - The compensation capacitor of the amplifier keeps only one of its two halves, in the schematic and in the drawn core alike, so LVS still matches. Phase margin must then fall below the specification in some loop of amp_loop.
     - ``spec:phase_margin``
     - caught by spec:phase_margin: 26.1481 deg (at least 55) at fast_hot; 36 values from 26.148 to 95.462, 15 outside
   * - ``wrong_phase_branch``
     - The right-hand switches of the delayed input branch (C7) are clocked on each other's phase, in the schematic and the layout alike, so C7 joins INN2 in p2 as a second direct branch instead of dumping its sample of VIN in p1. The capacitor counts are unchanged, so the model keeps the designed response while the transistors do not, and model_agreement must fail at every corner.
     - ``spec:model_agreement``
     - caught by spec:model_agreement: 5.15995 dB (at most 0.3) at slow_cold; 3 values from 5.1373 to 5.16, 3 outside
   * - ``parity_unchecked``
     - The sequencer checks the key and the bit count of a word but not its parity, so a word with the parity bit inverted is acted on. sequencer_bench must count failures.
     - ``spec:sequencer_bench``
     - caught by spec:sequencer_bench: 34 (at most 0) at typical
   * - ``mode_line_polarity``
     - The M250 driver chain is fed from the wrong side of the FSEL register, so M250 and M500 carry the same polarity and the mode switches of the 250 kHz arrays follow the 500 kHz line. The frozen noise bench must then find a mode line at the wrong rail.
     - ``spec:mode_gates_noise``
     - caught by spec:mode_gates_noise: 1980 mV (at most 100) at fast_hot; 4 values from 1620 to 1980, 4 outside
   * - ``pair_finger``
     - The last active finger of each input pair is drawn as an XM2 finger, so XM1 gets three fingers and XM2 five. LVS must find the pair unmatched.
     - ``lvs``
     - caught by lvs:tubscf_core: XAMP1/XM1 is nfet_01v8_lvt W=20 L=1 in the schematic and W=15 L=1 in the layout; XAMP1/XM2 is nfet_01v8_lvt W=20 L=1 in the schematic and W=25 L=1 in the layout; XAMP2/XM1 is nfet_01v8_lvt W=20 L=1 in the schematic and W=15 L=1 in the layout; XAMP2/XM2 is nfet_01v8_lvt W=20 L=1 in the schematic and W=25 L=1 in the layout
   * - ``c3_plates_below``
     - C3's plates that VIN drives (IN3_L) leave the array at the bottom with amplifier 2's, and their switches XS3A and XS3B stand in the lower row, so IN3_L and VIN run beside INN2's line. LVS still matches; the ratio bench must see C3's transfer grow.
     - ``spec:ratio_error``
     - caught by spec:ratio_error: 0.971882 % (at most 0.5) at fast_hot; 3 values from 0.71851 to 0.97188, 3 outside
