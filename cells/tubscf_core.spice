.include tubscf_amp.spice
.include tubscf_bias.spice

.subckt tubscf_core VCM INN1 OUT1 INN2 OUT2 IBIAS VDD VSS
XAMP1 VCM INN1 OUT1 NBIAS VDD VSS tubscf_amp
XAMP2 VCM INN2 OUT2 NBIAS VDD VSS tubscf_amp
XBIAS IBIAS NBIAS VDD VSS tubscf_bias
.ends tubscf_core
