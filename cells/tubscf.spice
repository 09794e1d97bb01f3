.include tubscf_core.spice
.include tubscf_sc.spice
.include tubscf_clkgen.spice
.include tubscf_testmux.spice

.subckt tubscf VIN VOUT VALID ATEST CLK IBIAS VCM HOLD FB1 FB2 SEL1 SEL2 FSEL VDD VSS

XCORE VCM INN1 OUT1 INN2 VOUT IBIAS VDD VSS tubscf_core
XSC VIN VCM INN1 OUT1 INN2 VOUT P1 P1B P1D P1DB P2 P2B P2D P2DB M250 M500 VDD VSS tubscf_sc
XCLK CLK HOLD FSEL P1 P1B P1D P1DB P2 P2B P2D P2DB VALID M250 M500 VDD VSS tubscf_clkgen
XMUX OUT1 INN1 VOUT INN2 FB1 FB2 SEL1 SEL2 ATEST VDD VSS tubscf_testmux

* WIRE LOADS
* phase lines cross the switch array; amplifier nets run from the core to the network
CW1 P1 VSS 40f
CW2 P1B VSS 40f
CW3 P1D VSS 40f
CW4 P1DB VSS 40f
CW5 P2 VSS 40f
CW6 P2B VSS 40f
CW7 P2D VSS 40f
CW8 P2DB VSS 40f
CW9 INN1 VSS 10f
CW10 INN2 VSS 10f
CW11 OUT1 VSS 25f
CW12 VOUT VSS 25f
CW13 M250 VSS 60f
CW14 M500 VSS 60f

.ends tubscf
