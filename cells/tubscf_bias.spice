.subckt tubscf_bias IBIAS NBIAS VDD VSS
XRB IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=1.41 l=3 ; 1 kohm between the pin and the gate line, 10 mV drop
XMB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 4 fingers at 2.5 uA, the unit of every tail and sink
.ends tubscf_bias
