tubscf switch on-resistance and leakage
.param vdd=1.8 vcm=0.9
.include ../cells/tubscf_tgate.spice

VDD vdd 0 {vdd}

* GATE DRIVE
VON on 0 {vdd}
XINVON on 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
XBUFON enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
VOFF off 0 0
XINVOFF off 0 0 vdd vdd offb sky130_fd_sc_hd__inv_1
XBUFOFF offb 0 0 vdd vdd offn sky130_fd_sc_hd__inv_1

* ON SWITCHES
* 10 mV across each switch, centred on the level named
VA1 a1 0 0.505
VB1 b1 0 0.495
XS1 a1 b1 en enb vdd 0 tubscf_tgate
VA2 a2 0 0.905
VB2 b2 0 0.895
XS2 a2 b2 en enb vdd 0 tubscf_tgate
VA3 a3 0 1.305
VB3 b3 0 1.295
XS3 a3 b3 en enb vdd 0 tubscf_tgate
VSWEEP a4 0 0.9
VDROP a4 c4 0.01
XS4 a4 c4 en enb vdd 0 tubscf_tgate

* MODE SWITCHES
* XSCAHT joins CA's mode array to INN1 and XSCBHT joins CB's to INN2. The RC counts the switch twice,
* once for each plate, which is exact for CB's array and pessimistic for CA's, whose OUT1 switch is wider.
VA7 a7 0 0.905
VB7 b7 0 0.895
XS7 a7 b7 en enb vdd 0 tubscf_tgate wn=8 wp=14
VA8 a8 0 0.905
VB8 b8 0 0.895
XS8 a8 b8 en enb vdd 0 tubscf_tgate wn=20 wp=36
VC9 c9 0 dc {vcm} ac 1
VD9 d9 0 {vcm}
XS9 c9 d9 offn offb vdd 0 tubscf_tgate wn=8 wp=14
VC10 c10 0 dc {vcm} ac 1
VD10 d10 0 {vcm}
XS10 c10 d10 offn offb vdd 0 tubscf_tgate wn=20 wp=36
VUNIT unit_top 0 dc 0 ac 1
XCUNIT unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* OFF SWITCHES
VA5 a5 0 {vcm}
VB5 b5 0 {vcm-0.4}
XS5 a5 b5 offn offb vdd 0 tubscf_tgate
VA6 a6 0 {vcm}
VB6 b6 0 {vcm+0.4}
XS6 a6 b6 offn offb vdd 0 tubscf_tgate

.control
set num_threads=1
op
let ron_low = 0.01/abs(i(VA1))
let ron_mid = 0.01/abs(i(VA2))
let ron_high = 0.01/abs(i(VA3))
let leak_low = 1e12*abs(i(VA5))
let leak_high = 1e12*abs(i(VA6))
let leak = leak_low
if leak_high > leak_low
  let leak = leak_high
end
echo "ron_ohm = $&ron_low"
echo "ron_ohm = $&ron_mid"
echo "ron_ohm = $&ron_high"
echo "leak_pa = $&leak"

* MODE SWITCHES
let ron_ca = 0.01/abs(i(VA7))
let ron_cb = 0.01/abs(i(VA8))
set ron_ca = $&ron_ca
set ron_cb = $&ron_cb
ac lin 1 1meg 1meg
let unit = imag(-i(VUNIT)) / (2 * pi * 1e6)
let rc_ca_ns = 1e9 * 2 * $ron_ca * 13 * unit
let rc_cb_ns = 1e9 * 2 * $ron_cb * 245 * unit
let inn1_ff = 1e15 * imag(-i(VC9)) / (2 * pi * 1e6)
let inn2_ff = 1e15 * imag(-i(VC10)) / (2 * pi * 1e6)
echo "mode_rc_ns = $&rc_ca_ns"
echo "mode_rc_ns = $&rc_cb_ns"
echo "mode_switch_inn1_ff = $&inn1_ff"
echo "mode_switch_inn2_ff = $&inn2_ff"

* SWEEP OVER THE SIGNAL RANGE
* the peak sits a little below 0.9 V at slow_cold, between the three fixed points
dc VSWEEP 0.495 1.295 0.01
let ron_sweep = 0.01/abs(i(VDROP))
let worst = vecmax(ron_sweep)
echo "ron_worst_ohm = $&worst"
.endc
.end
