* A network leaf with mode arrays, counts unlike the design's
.subckt tubscf_tgate A B EN ENB VDD VSS wn=10 wp=18 lnmos=0.15 lpmos=0.35
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt l={lnmos} w={wn} nf=1
.ends tubscf_tgate
.subckt tubscf_sc VIN VCM INN1 OUT1 INN2 OUT2 P1 P1B P1D P1DB P2 P2B P2D P2DB M250 M500 VDD VSS
* INTEGRATING CAPACITORS
XCA INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=13 mult=13
XCAH CAH_T CAH_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=7 mult=7
XCB INN2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
+ m=52 mult=52
XCBH CBH_T CBH_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=120 mult=120
XSCAH CAH_T INN1 M250 M500 VDD VSS tubscf_tgate
* DAMPING, INPUT AND LOOP
XC6 DAMP_R DAMP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=11 mult=11
XC6L C6L_T C6L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8 mult=8
XCIN1 IN1_R IN1_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=10 mult=10
XCIN1L CIN1L_T CIN1L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8 mult=8
XC5 IN1_R LOOP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=9 mult=9
XC5L C5L_T C5L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6 mult=6
* COUPLING AND INPUTS INTO AMPLIFIER 2
XC4 CPL_R CPL_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=30 mult=30
XC4H C4H_T C4H_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=15 mult=15
XC3 CPL_R IN3_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4 mult=4
XC7 IN7_R IN7_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6 mult=6
XC7L C7L_T C7L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=3 mult=3
CW1 INN1 VSS 15f
CW2 INN2 VSS 20f
.ends tubscf_sc
