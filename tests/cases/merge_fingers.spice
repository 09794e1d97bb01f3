* tubscf_core, a few fingers as Magic extracts them
.subckt tubscf_core INN1 OUT1 TAIL VDD VSS
X0 OUT1 INN1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=10 as=2 ps=20 w=5 l=1
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=2
X2 TAIL INN1 OUT1 VSS sky130_fd_pr__nfet_01v8_lvt ad=4 pd=40 as=8 ps=80 w=5 l=1
X3 OUT1 INN1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.5k pd=10 as=2 ps=20 w=5 l=2
X4 OUT1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=1 ps=10
+ w=20 l=1
X5 OUT1 INN1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=30 as=6 ps=60 w=5 l=1
X6 INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
Cw0 INN1 VSS 1.5e-15
.ends tubscf_core
