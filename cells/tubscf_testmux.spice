.include tubscf_tgate.spice

.subckt tubscf_testmux OUT1 INN1 OUT2 INN2 FB1 FB2 SEL1 SEL2 ATEST VDD VSS

* CONTROL COMPLEMENTS
XMFB1N fb1b FB1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ static control, smallest practical device
XMFB1P fb1b FB1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ about 2.3 times the NMOS for even edges
XMFB2N fb2b FB2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as XMFB1N
XMFB2P fb2b FB2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as XMFB1P
XMSEL1N sel1b SEL1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as XMFB1N
XMSEL1P sel1b SEL1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as XMFB1P
XMSEL2N sel2b SEL2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ as XMFB1N
XMSEL2P sel2b SEL2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as XMFB1P

* UNITY FEEDBACK
* These sit on the virtual ground in filter mode, so they are kept small and their PMOS is drawn at 0.7 um.
* At minimum length the lvt PMOS leaks 100 pA at the fast process, 85 C and 1.62 V, against 0.5 pA here.
* In test mode CA lies in parallel, so their 0.4 to 12 kOhm only form a close pole-zero pair far below
* crossover.
XFB1 OUT1 INN1 FB1 fb1b VDD VSS tubscf_tgate wn=4 wp=8 lpmos=0.7 $ 1.2 pA off at fast_hot with 0.4 V across
XFB2 OUT2 INN2 FB2 fb2b VDD VSS tubscf_tgate wn=4 wp=8 lpmos=0.7 $ as XFB1

* ATEST MUX
XSEL1 OUT1 common SEL1 sel1b VDD VSS tubscf_tgate wn=24 wp=72 $ 50 to 330 Ohm over corners, so the resistor sets the path
XSEL2 OUT2 common SEL2 sel2b VDD VSS tubscf_tgate wn=24 wp=72 $ as XSEL1
XRSER common ATEST VSS sky130_fd_pr__res_high_po w=1.41 l=6.8 $ 1.6 to 2.0 kOhm, centres the path in 1.5 to 2.5 kOhm

* WIRE LOADS
CWFB1 fb1b VSS 2f
CWFB2 fb2b VSS 2f
CWSEL1 sel1b VSS 3f
CWSEL2 sel2b VSS 3f
CWCOMMON common VSS 10f
.ends
