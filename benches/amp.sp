tubscf amplifier open-loop gain, core at a 0.9 V common mode
.param vdd=1.8 vcm=0.9
.include ../cells/tubscf_core.spice

VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
IBIAS VDD IBIAS 10u
xdut VCM INN1 OUT1 INN2 OUT2 IBIAS VDD 0 tubscf_core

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
let offset1 = abs(v(out1) - v(vcm))
let offset2 = abs(v(out2) - v(vcm))
let offset1_mv = offset1*1e3
let offset2_mv = offset2*1e3

ac dec 20 1 1e9
let a1 = -v(out1)/v(inn1)
let a2 = -v(out2)/v(inn2)
let g1 = db(a1)
let g2 = db(a2)
let p1 = 180/pi*cph(a1)
let p2 = 180/pi*cph(a2)

* UNITY GAIN AND MARGIN
meas ac ugf1 when g1=0
meas ac ugf2 when g2=0
meas ac phase1 find p1 at=ugf1
meas ac phase2 find p2 at=ugf2
let gbw1 = ugf1/1e6
let gbw2 = ugf2/1e6
let margin1 = 180 + phase1
let margin2 = 180 + phase2

* DC GAIN
let gain1 = g1[0]
let gain2 = g2[0]

* An output pulled off the common mode means a lost operating point, so the
* gain is voided rather than read from a railed amplifier.
if op1.offset1 gt 0.1
  let gain1 = 0
end
if op1.offset2 gt 0.1
  let gain2 = 0
end

echo out_offset_mv = $&op1.offset1_mv
echo out_offset_mv = $&op1.offset2_mv
echo dc_gain_db = $&gain1
echo dc_gain_db = $&gain2
echo gbw_mhz = $&gbw1
echo gbw_mhz = $&gbw2
echo phase_margin_deg = $&margin1
echo phase_margin_deg = $&margin2
.endc
.end
