tubscf output noise, estimated from .noise of the network frozen in each phase, at both corner frequencies

.include ../cells/tubscf.spice
.param vdd=1.8 vcm=0.9
.param clock_level=0 fsel_level=0

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VBENCH bench_vdd 0 {vdd}
VREF vcm_source 0 {vcm}
RREF vcm_source vcm 20
IBIAS bench_vdd ibias 10u
VIN_SRC vin_source 0 dc {vcm} ac 1
RSRC vin_source vin 1k

* STATIC CLOCK THROUGH A KIT INVERTER
* clock_level 0 gives CLK high at the macro, so p1; 1 gives p2
VCLK clock_source 0 {clock_level * vdd}
XCLKDRV clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__inv_2
VFSEL fsel_source 0 {fsel_level * vdd}
XFSEL fsel_source 0 0 bench_vdd bench_vdd fsel sky130_fd_sc_hd__buf_2

* MACRO LEAVES, WIRED AS IN THE TOP CELL
XCORE vcm inn1 out1 inn2 out2 ibias vdd 0 tubscf_core
XSC vin vcm inn1 out1 inn2 out2 p1 p1b p1d p1db p2 p2b p2d p2db m250 m500 vdd 0 tubscf_sc
XCLK clk 0 fsel p1 p1b p1d p1db p2 p2b p2d p2db valid m250 m500 vdd 0 tubscf_clkgen
XMUX out1 inn1 out2 inn2 0 0 0 0 atest vdd 0 tubscf_testmux
CW9 inn1 0 10f
CW10 inn2 0 10f
CW11 out1 0 25f
CW12 out2 0 25f
CW13 m250 0 60f
CW14 m500 0 60f

* BENCH-ONLY DC PATHS
* A frozen network leaves each INN with capacitors only. A 1 TH choke closes each loop at DC, adds no
* noise, and resonates with the network near 0.1 Hz, far below the 1 kHz start of the integration.
LDC1 out1 inn1 1t
LDC2 out2 inn2 1t

* OPERATING POINT
* Without a larger gmin, gmin and source stepping fail at slow_cold and the transient fallback stops short.
* The phase lines and the FSEL register start where the static clock and FSEL hold them, with more Newton
* iterations, because the transient fallback ramps the supplies and lets the register settle at random.
.option gmin=1e-10 itl1=2000
.nodeset v(out1)={vcm} v(out2)={vcm} v(inn1)={vcm} v(inn2)={vcm}
.nodeset v(p1)={(1 - clock_level) * vdd} v(p1d)={(1 - clock_level) * vdd} v(p1b)={clock_level * vdd} v(p1db)={clock_level * vdd}
.nodeset v(p2)={clock_level * vdd} v(p2d)={clock_level * vdd} v(p2b)={(1 - clock_level) * vdd} v(p2db)={(1 - clock_level) * vdd}
.nodeset v(xclk.retime_master)={(1 - fsel_level) * vdd} v(xclk.retime_master_b)={fsel_level * vdd}
.nodeset v(xclk.retime_master_k)={(1 - fsel_level) * vdd}
.nodeset v(xclk.retime_slave)={fsel_level * vdd} v(xclk.retime_slave_b)={(1 - fsel_level) * vdd}
.nodeset v(xclk.retime_slave_k)={fsel_level * vdd}

* LOADS
CADC out2 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

* UNIT CAPACITOR AT THIS CORNER
VUNIT unit_top 0 dc 0 ac 1
XCUNIT unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1

op
let offset = 1000 * abs(v(out1) - v(vcm))
echo out_offset_mv = $&offset

* MODE LINES
* every mode switch's gate is M250 or M500, which must sit at the rails that FSEL selects
set mode = 0
let retimed_fsel = v(xclk.retime_slave) / v(vdd)
let error_high = abs(v(m250) - $mode * v(vdd))
let error_low = abs(v(m500) - (1 - $mode) * v(vdd))
let gate_error_mv = 500 * (error_high + error_low + abs(error_high - error_low))
echo retimed_fsel = $&retimed_fsel
echo mode_gate_error_mv = $&gate_error_mv
ac lin 1 1meg 1meg
let unit_cap_ff = 1e15 * imag(-i(vunit)) / (2 * pi * 1e6)
echo unit_cap_ff = $&unit_cap_ff

foreach mode 0 1
  if $mode = 0
    set tag = ""
  else
    set tag = "_fsel"
    alterparam fsel_level=1
    alterparam clock_level=0
    reset
    op
    let offset = 1000 * abs(v(out1) - v(vcm))
    echo out_offset_mv = $&offset
    let retimed_fsel = v(xclk.retime_slave) / v(vdd)
    let error_high = abs(v(m250) - $mode * v(vdd))
    let error_low = abs(v(m500) - (1 - $mode) * v(vdd))
    let gate_error_mv = 500 * (error_high + error_low + abs(error_high - error_low))
    echo retimed_fsel = $&retimed_fsel
    echo mode_gate_error_mv = $&gate_error_mv
  end

  * PHASE 1
  noise v(out1) vin_src dec 20 1k 1g
  let out1_p1_uv = 1e6 * onoise_total
  echo out1_p1{$tag}_uv = $&out1_p1_uv
  noise v(out2) vin_src dec 20 1k 1g
  let out2_p1_uv = 1e6 * onoise_total
  echo out2_p1{$tag}_uv = $&out2_p1_uv

  * PHASE 2
  alterparam clock_level=1
  reset
  op
  let offset = 1000 * abs(v(out2) - v(vcm))
  echo out_offset_mv = $&offset
  let retimed_fsel = v(xclk.retime_slave) / v(vdd)
  let error_high = abs(v(m250) - $mode * v(vdd))
  let error_low = abs(v(m500) - (1 - $mode) * v(vdd))
  let gate_error_mv = 500 * (error_high + error_low + abs(error_high - error_low))
  echo retimed_fsel = $&retimed_fsel
  echo mode_gate_error_mv = $&gate_error_mv
  noise v(out2) vin_src dec 20 1k 1g
  let out2_p2_uv = 1e6 * onoise_total
  echo out2_p2{$tag}_uv = $&out2_p2_uv
end
.endc

.end
