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

* SWEEP OVER THE SIGNAL RANGE
* the peak sits a little below 0.9 V at slow_cold, between the three fixed points
dc VSWEEP 0.495 1.295 0.01
let ron_sweep = 0.01/abs(i(VDROP))
let worst = vecmax(ron_sweep)
echo "ron_worst_ohm = $&worst"
.endc
.end
