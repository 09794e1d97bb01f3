* tubscf_sc, extracted by Magic
.subckt tubscf_sc INN1 OUT1 VSS VDD
X0 INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 INN1 OUT1 0.96f
C1 INN1 VSS 2.5f
C2 VSS INN1 1.5e-15
C3 OUT1 VDD 0.3p
C4 INN1 INN1 9f
.ends
