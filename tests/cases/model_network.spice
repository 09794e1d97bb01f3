* A network leaf as the netlister writes it, counts unlike the design's
.subckt tubscf_tgate A B EN ENB VDD VSS wn=10 wp=18 lnmos=0.15 lpmos=0.35
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt l={lnmos} w={wn} nf=1
.ends tubscf_tgate
.subckt tubscf_sc VIN VCM INN1 OUT1 INN2 OUT2 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
XCA INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=13 mult=13
XCB INN2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
+ m=52 mult=52
XC6 DAMP_R DAMP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=19 mult=19
XS6A DAMP_L OUT1 P1D P1DB VDD VSS tubscf_tgate
XCIN1 IN1_R IN1_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=18 mult=18
XC5 IN1_R LOOP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=15 mult=15
XC4 CPL_R CPL_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=31 mult=31
XC3 CPL_R IN3_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4 mult=4
XC7 IN7_R IN7_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=9 mult=9
CW1 INN1 VSS 15f
CW2 INN2 VSS 20f
CW3 OUT1 VSS 30f
CW4 OUT2 VSS 0.04p
CW9 IN1_R VSS 12f
.ends tubscf_sc
