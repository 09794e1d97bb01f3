.. Written by measure/datasheet.py from the report.json of each signoff run;
   edit the generator, not this file.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 28

   * - Fault
     - Slip
     - Aimed at
     - Result
   * - ``pair_finger``
     - The last active finger of each input pair is drawn as an XM2 finger, so XM1 gets three fingers and XM2 five. LVS must find the pair unmatched.
     - ``lvs``
     - caught by lvs:tubscf_core: XAMP1/XM1 is nfet_01v8_lvt W=20 L=1 in the schematic and W=15 L=1 in the layout; XAMP1/XM2 is nfet_01v8_lvt W=20 L=1 in the schematic and W=25 L=1 in the layout; XAMP2/XM1 is nfet_01v8_lvt W=20 L=1 in the schematic and W=15 L=1 in the layout; XAMP2/XM2 is nfet_01v8_lvt W=20 L=1 in the schematic and W=25 L=1 in the layout
   * - ``c3_plates_below``
     - C3's plates that VIN drives (IN3_L) leave the array at the bottom with amplifier 2's, and their switches XS3A and XS3B stand in the lower row, so IN3_L and VIN run beside INN2's line. LVS still matches; the ratio bench must see C3's transfer grow.
     - ``spec:ratio_error``
     - caught by spec:ratio_error: 0.971882 % (at most 0.5) at fast_hot; 3 values from 0.71851 to 0.97188, 3 outside
