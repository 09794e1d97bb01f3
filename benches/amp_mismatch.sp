tubscf amplifier gain and saturation margin, one mismatch sample
.param vdd=1.8 vcm=0.9
.include ../cells/tubscf_amp.spice
.include ../cells/tubscf_bias.spice

VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
IBIAS VDD IBIAS 10u

* CORE SCHEMATIC
* The yield rows hold the schematic, and signoff would put the drawn core's extraction in place of
* tubscf_core, so the amplifiers and the bias mirror are placed here as tubscf_core places them.
XAMP1 VCM INN1 OUT1 NBIAS VDD 0 tubscf_amp
XAMP2 VCM INN2 OUT2 NBIAS VDD 0 tubscf_amp
XBIAS IBIAS NBIAS VDD 0 tubscf_bias

* DC FEEDBACK, AC DRIVE
LFB1 OUT1 INN1 1e9
CIN1 INN1 AC1 1
VAC1 AC1 VCM dc 0 ac 1
CL1 OUT1 0 5p

LFB2 OUT2 INN2 1e9
CIN2 INN2 AC2 1
VAC2 AC2 VCM dc 0 ac 1
CL2 OUT2 0 5p

.control
set num_threads=1
op

* SATURATION MARGIN
let margin = 1e3
let margin = min(margin, abs(@m.xamp1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp1.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp1.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp1.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp1.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp1.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp1.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp1.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp1.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp2.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp2.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp2.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp2.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp2.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp2.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp2.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp2.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xamp2.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xamp2.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = min(margin, abs(@m.xbias.xmb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let offset = max(abs(v(out1) - v(vcm)), abs(v(out2) - v(vcm)))
let margin_mv = margin*1e3
let offset_mv = offset*1e3

* DC GAIN
ac dec 2 1 10
let gain1 = db(-v(out1)/v(inn1))
let gain2 = db(-v(out2)/v(inn2))
let gain = min(gain1[0], gain2[0])

* An output pulled off the common mode means a lost operating point, so the
* gain is voided rather than read from a railed amplifier.
if op1.offset gt 0.1
  let gain = 0
end
echo out_offset_mv = $&op1.offset_mv
echo dc_gain_db = $&gain
echo saturation_margin_mv = $&op1.margin_mv
.endc
.end
