tubscf test multiplexer path and meter drop
.param vdd=1.8 vcm=0.9
.include ../cells/tubscf_testmux.spice

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* CONTROL LEVELS
VHIGH high 0 {vdd}
XHIGH high 0 0 vdd vdd highb sky130_fd_sc_hd__inv_1
XON highb 0 0 vdd vdd on sky130_fd_sc_hd__inv_1
VLOW low 0 0
XLOW low 0 0 vdd vdd lowb sky130_fd_sc_hd__inv_1
XOFF lowb 0 0 vdd vdd off sky130_fd_sc_hd__inv_1

* PATH FROM OUT1
* ATEST is held 10 mV below OUT so the path current reads the resistance
VOUTA1 outa1 0 {vcm}
VOUTA2 outa2 0 {vcm+0.1}
VATESTA atesta 0 {vcm-0.01}
RINNA1 inna1 vcm 1meg
RINNA2 inna2 vcm 1meg
XMUXA outa1 inna1 outa2 inna2 off off on off atesta vdd 0 tubscf_testmux

* PATH FROM OUT2
* amplifier 1 idle, its feedback switch off with 0.4 V across it onto a held virtual ground
VOUTB1 outb1 0 {vcm+0.4}
VOUTB2 outb2 0 {vcm}
VATESTB atestb 0 {vcm-0.01}
VINNB1 innb1 0 {vcm}
RINNB2 innb2 vcm 1meg
XMUXB outb1 innb1 outb2 innb2 off off off on atestb vdd 0 tubscf_testmux

* FEEDBACK SWITCH ON
VOUTD1 outd1 0 {vcm}
VINND1 innd1 0 {vcm-0.01}
VOUTD2 outd2 0 {vcm}
RINND2 innd2 vcm 1meg
XMUXD outd1 innd1 outd2 innd2 on off off off atestd vdd 0 tubscf_testmux
RATESTD atestd 0 10meg

* METER ON ATEST
* amplifier 1 in unity feedback and selected, amplifier 2 idle at a different level
VOUTC1 outc1 0 {vcm}
VOUTC2 outc2 0 {vcm+0.4}
RINNC2 innc2 vcm 1meg
XMUXC outc1 innc1 outc2 innc2 on off on off atestc vdd 0 tubscf_testmux
CINNC1 innc1 0 2p
RMETER atestc 0 10meg
CPAD atestc 0 10p

.control
set num_threads=1
op
let path1 = 0.01/abs(i(VATESTA))
let path2 = 0.01/abs(i(VATESTB))
let drop = 1e6*abs(v(outc1) - v(atestc))
echo "atest_path_ohm = $&path1"
echo "atest_path_ohm = $&path2"
echo "drop_uv = $&drop"
let mux = (v(outa1) - v(xmuxa.common))/abs(i(VATESTA))
let leak = 1e12*abs(i(VINNB1))
echo "mux_switch_ohm = $&mux"
echo "fb_leak_pa = $&leak"
let feedback = 0.01/abs(i(VINND1))
echo "fb_switch_ohm = $&feedback"
.endc
.end
