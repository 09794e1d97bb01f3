# Written by layout/sc_placement.py: one top-plate net a column, with the units of each capacitor
# in it. Every capacitor's columns balance about the middle column.
set columns {
    -32 IN1_R    {CIN1 6 C5 3}
    -31 CPL_R    {C4 6 C3 2}
    -30 CBH_T    {CBH 11}
    -29 INN1     {CA 8}
    -28 CBH_T    {CBH 10}
    -27 INN2     {CB 7}
    -26 CBH_T    {CBH 11}
    -25 INN2     {CB 11}
    -24 DAMP_R   {C6 11}
    -23 CBH_T    {CBH 11}
    -22 C4H_T    {C4H 11}
    -21 C7L_T    {C7L 3}
    -20 C5L_T    {C5L 2}
    -19 CBH_T    {CBH 11}
    -18 CBH_T    {CBH 10}
    -17 INN2     {CB 11}
    -16 IN7_R    {C7 7}
    -15 CBH_T    {CBH 10}
    -14 CPL_R    {C4 11}
    -13 C6L_T    {C6L 10}
    -12 INN2     {CB 11}
    -11 CBH_T    {CBH 10}
    -10 CBH_T    {CBH 10}
     -9 CBH_T    {CBH 10}
     -8 IN1_R    {CIN1 2 C5 6}
     -7 CBH_T    {CBH 10}
     -6 CAH_T    {CAH 7}
     -5 CPL_R    {C4 10}
     -4 CIN1L_T  {CIN1L 5}
     -3 CPL_R    {C4 10 C3 1}
     -2 INN2     {CB 10}
     -1 CBH_T    {CBH 10}
      0 INN2     {CB 10}
      1 INN2     {CB 11}
      2 CIN1L_T  {CIN1L 10}
      3 CBH_T    {CBH 10}
      4 CBH_T    {CBH 10}
      5 C5L_T    {C5L 8}
      6 CBH_T    {CBH 10}
      7 CAH_T    {CAH 6}
      8 C4H_T    {C4H 11}
      9 INN1     {CA 11}
     10 CPL_R    {C4 8 C3 1}
     11 INN2     {CB 11}
     12 IN1_R    {CIN1 4 C5 7}
     13 CBH_T    {CBH 10}
     14 CBH_T    {CBH 10}
     15 CPL_R    {C4 6 C3 2}
     16 CBH_T    {CBH 8}
     17 CBH_T    {CBH 10}
     18 CBH_T    {CBH 10}
     19 INN1     {CA 7}
     20 IN1_R    {CIN1 8 C5 3}
     21 C7L_T    {C7L 3}
     22 C4H_T    {C4H 7}
     23 CBH_T    {CBH 11}
     24 DAMP_R   {C6 11}
     25 CPL_R    {C4 10 C3 1}
     26 C6L_T    {C6L 5}
     27 CBH_T    {CBH 11}
     28 IN7_R    {C7 4}
     29 INN2     {CB 11}
     30 CBH_T    {CBH 11}
     31 CBH_T    {CBH 10}
     32 INN2     {CB 11}
}
