.subckt tubscf_tgate A B EN ENB VDD VSS wn=10 wp=18 lnmos=0.15 lpmos=0.35
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt l={lnmos} w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ conducts below about 0.85 V; with wp keeps Ron under 1.33 kOhm at slow_cold
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l={lpmos} w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ alone near 0.9 V at slow_cold, where body effect leaves the NMOS off
.ends
