* A network leaf as the netlister writes it, counts unlike the design's
.subckt tubscf_tgate A B EN ENB VDD VSS wn=10 wp=18 lnmos=0.15 lpmos=0.35
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt l={lnmos} w={wn} nf=1
.ends tubscf_tgate
.subckt tubscf_sc VIN VCM INN1 OUT1 INN2 OUT2 P1 P1B P1D P1DB P2 P2B P2D P2DB M250 M500 VDD VSS
XCA INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=13 mult=13
XCAH CAH_T CAH_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=7 mult=7
XSCAHT CAH_T INN1 M250 M500 VDD VSS tubscf_tgate wn=8 wp=14
XSCAHB OUT1 CAH_B M250 M500 VDD VSS tubscf_tgate
XSCAHTV CAH_T VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2
XSCAHBV CAH_B VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2
XCB INN2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
+ m=52 mult=52
XCBH CBH_T CBH_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=120 mult=120
XSCBHT CBH_T INN2 M250 M500 VDD VSS tubscf_tgate wn=60 wp=108
XSCBHB CBH_B OUT2 M250 M500 VDD VSS tubscf_tgate wn=80 wp=144
XSCBHTV CBH_T VCM M500 M250 VDD VSS tubscf_tgate wn=2 wp=4
XSCBHBV CBH_B VCM M500 M250 VDD VSS tubscf_tgate wn=2 wp=4
XC6 DAMP_R DAMP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=11 mult=11
XC6L C6L_T C6L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8 mult=8
XSC6LT C6L_T DAMP_R M500 M250 VDD VSS tubscf_tgate
XSC6LB C6L_B DAMP_L M500 M250 VDD VSS tubscf_tgate
XSC6LTV C6L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
XSC6LBV C6L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
XS6A DAMP_L OUT1 P1D P1DB VDD VSS tubscf_tgate
XCIN1 IN1_R IN1_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=10 mult=10
XCIN1L CIN1L_T CIN1L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8 mult=8
XSCIN1LT CIN1L_T IN1_R M500 M250 VDD VSS tubscf_tgate
XSCIN1LB CIN1L_B IN1_L M500 M250 VDD VSS tubscf_tgate
XSCIN1LTV CIN1L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
XSCIN1LBV CIN1L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
XC5 IN1_R LOOP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=9 mult=9
XC5L C5L_T C5L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6 mult=6
XSC5LT C5L_T IN1_R M500 M250 VDD VSS tubscf_tgate
XSC5LB C5L_B LOOP_L M500 M250 VDD VSS tubscf_tgate
XSC5LTV C5L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
XSC5LBV C5L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
XC4 CPL_R CPL_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=31 mult=31
XC4H C4H_T C4H_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=14 mult=14
XSC4HT C4H_T CPL_R M250 M500 VDD VSS tubscf_tgate
XSC4HB C4H_B CPL_L M250 M500 VDD VSS tubscf_tgate
XSC4HTV C4H_T VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2
XSC4HBV C4H_B VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2
XC3 CPL_R IN3_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4 mult=4
XC7 IN7_R IN7_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=5 mult=5
XC7L C7L_T C7L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=4 mult=4
XSC7LT C7L_T IN7_R M500 M250 VDD VSS tubscf_tgate
XSC7LB C7L_B IN7_L M500 M250 VDD VSS tubscf_tgate
XSC7LTV C7L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
XSC7LBV C7L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2
CW1 INN1 VSS 15f
CW2 INN2 VSS 20f
CW3 OUT1 VSS 30f
CW4 OUT2 VSS 0.04p
CW9 IN1_R VSS 12f
CW17 CAH_T VSS 3f
CW18 CAH_B VSS 10f
CW19 CBH_T VSS 7f
CW20 CBH_B VSS 65f
CW21 C4H_B VSS 20f
.ends tubscf_sc
