.subckt tubscf_amp INP INN OUT NBIAS VDD VSS

* INPUT PAIR
XM1 N1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; gm1 429 uS at 26.5 uA, GBW gm1/(2 pi Cc) 35 MHz, L=1 for gain
XM2 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches XM1, drawn ABBA

* MIRROR LOAD
XM3 N1 N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 ; 1/7 of XM6, L=1 for first-stage gain
XM4 X N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 ; matches XM3

* TAIL
XM5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=44 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 ; 22 unit fingers, 55 uA, vdsat 0.1 V under a 0.24 V tail at 1.62 V

* SECOND STAGE
* Slew balance: the sink carries I_tail (1 + CL/Cc) with CL = 5 pF, amplifier 2 in its
* output phase with the ADC load, and Cc = 2 pF, so 77 unit fingers against 22 (3.5).
* No systematic offset: (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 7, so XM6 runs at the current
* density of XM4 and the two gate-source voltages match.
* XM6's own gate (1.74 pF at typical, 1.58 to 1.86 pF over the corners, from the amp bench's operating point
* on the schematic) is close to Cc, so the second pole is gm6 Cc / (Cx (Cc + CL) + Cc CL), about 36 MHz at
* typical with CL = 5 pF, not gm6/CL. The zero from Rc at 1.2 GBW holds the phase margin.
XM6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=560 nf=28 ad=81.2 as=87 pd=568.1 ps=608.7 ; 7 x XM4, gm6 2.53 mS at typical
XM7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=154 nf=77 ad=22.62 as=22.62 pd=178.6 ps=178.6 ; 77 unit fingers, 192 uA for slew balance

* COMPENSATION
* Rc = 1/gm6 + 1/(1.2 gm1) puts the LHP zero 1/(2 pi Cc (Rc - 1/gm6)) at 1.2 GBW at typical.
* The zero sits near 1.6 GBW at fast_hot and 0.9 GBW at slow_cold, so phase margin comes
* from p2 and is checked at every corner.
XRC X Z VSS sky130_fd_pr__res_high_po w=1.41 l=8.95 ; 2.34 kohm at typical, 1/gm6 396 ohm + 1943 ohm
XCC1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; two 0.98 pF halves make Cc = 1.96 pF
XCC2 Z OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends tubscf_amp
