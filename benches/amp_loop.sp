tubscf loop gain of each amplifier, network frozen in p1, in p2 and in test mode, at both corner frequencies

.include ../cells/tubscf.spice
.param vdd=1.8 vcm=0.9
.param clock_level=0 hold_level=0 fb1_level=0 fb2_level=0 sel1_level=0 sel2_level=0 fsel_level=0
.param vac1=0 iac1=0 vac2=0 iac2=0

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VBENCH bench_vdd 0 {vdd}
* VCM through 200 Ohm, the output impedance of an on-chip reference buffer at 5 MHz
VREF vcm_source 0 {vcm}
RREF vcm_source vcm 200
IBIAS bench_vdd ibias 10u
VIN_SRC vin_source 0 {vcm}
RSRC vin_source vin 1k

* STATIC CLOCK AND CONTROLS THROUGH KIT CELLS
* clock_level 0 gives CLK high at the macro, so p1; 1 gives p2
VCLK clock_source 0 {clock_level * vdd}
XCLKDRV clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__inv_2
VHOLD hold_source 0 {hold_level * vdd}
XHOLD hold_source 0 0 bench_vdd bench_vdd hold sky130_fd_sc_hd__buf_2
VFB1 fb1_source 0 {fb1_level * vdd}
XFB1 fb1_source 0 0 bench_vdd bench_vdd fb1 sky130_fd_sc_hd__buf_2
VFB2 fb2_source 0 {fb2_level * vdd}
XFB2 fb2_source 0 0 bench_vdd bench_vdd fb2 sky130_fd_sc_hd__buf_2
VSEL1 sel1_source 0 {sel1_level * vdd}
XSEL1 sel1_source 0 0 bench_vdd bench_vdd sel1 sky130_fd_sc_hd__buf_2
VSEL2 sel2_source 0 {sel2_level * vdd}
XSEL2 sel2_source 0 0 bench_vdd bench_vdd sel2 sky130_fd_sc_hd__buf_2
VFSEL fsel_source 0 {fsel_level * vdd}
XFSEL fsel_source 0 0 bench_vdd bench_vdd fsel sky130_fd_sc_hd__buf_2

* MACRO LEAVES, WIRED AS IN THE TOP CELL, LOOPS BROKEN AT THE CORE OUTPUTS
XCORE vcm inn1 amp_out1 inn2 amp_out2 ibias vdd 0 tubscf_core
XSC vin vcm inn1 out1 inn2 out2 p1 p1b p1d p1db p2 p2b p2d p2db m250 m500 vdd 0 tubscf_sc
XCLK clk hold fsel p1 p1b p1d p1db p2 p2b p2d p2db valid m250 m500 vdd 0 tubscf_clkgen
XMUX out1 inn1 out2 inn2 fb1 fb2 sel1 sel2 atest vdd 0 tubscf_testmux
CW9 inn1 0 10f
CW10 inn2 0 10f
CW11 out1 0 25f
CW12 out2 0 25f
CW13 m250 0 60f
CW14 m500 0 60f

* TIAN PROBES
VPR1 out1 amp_out1 dc 0 ac {vac1}
IPR1 0 amp_out1 dc 0 ac {iac1}
VPR2 out2 amp_out2 dc 0 ac {vac2}
IPR2 0 amp_out2 dc 0 ac {iac2}

* BENCH-ONLY DC PATHS
* A frozen network leaves each INN with capacitors only. A 1 TH choke closes each loop at DC, resonates
* with the network near 0.1 Hz and is over 600 TOhm at the 100 Hz start of the sweep. A 1 GOhm resistor here
* let gmin and source stepping fail at slow_cold.
LDC1 out1 inn1 1t
LDC2 out2 inn2 1t

* OPERATING POINT
* Without a larger gmin, gmin and source stepping fail at slow_cold and the transient fallback stops short.
* Without the nodesets, the voltage and current injections of one loop could settle on different points
* at fast and cold, and the loop gain then had no crossing. The phase lines are set too, with more Newton
* iterations, because the transient fallback at slow_cold ramps the supplies and lets the FSEL register
* settle at random, whatever its nodeset says.
.option gmin=1e-10 itl1=2000
.nodeset v(p1)={(1 - clock_level) * (1 - hold_level) * vdd} v(p1d)={(1 - clock_level) * (1 - hold_level) * vdd}
.nodeset v(p1b)={(1 - (1 - clock_level) * (1 - hold_level)) * vdd} v(p1db)={(1 - (1 - clock_level) * (1 - hold_level)) * vdd}
.nodeset v(p2)={clock_level * (1 - hold_level) * vdd} v(p2d)={clock_level * (1 - hold_level) * vdd}
.nodeset v(p2b)={(1 - clock_level * (1 - hold_level)) * vdd} v(p2db)={(1 - clock_level * (1 - hold_level)) * vdd}
.nodeset v(out1)={vcm} v(out2)={vcm} v(inn1)={vcm} v(inn2)={vcm} v(amp_out1)={vcm} v(amp_out2)={vcm}

* FSEL RETIMING REGISTER
* With the clock static one of its latches is opaque and keeps whatever the operating point gives it, so
* both latches start at the value that the run's FSEL would have clocked in.
.nodeset v(xclk.retime_master)={(1 - fsel_level) * vdd} v(xclk.retime_master_b)={fsel_level * vdd}
.nodeset v(xclk.retime_master_k)={(1 - fsel_level) * vdd}
.nodeset v(xclk.retime_slave)={fsel_level * vdd} v(xclk.retime_slave_b)={(1 - fsel_level) * vdd}
.nodeset v(xclk.retime_slave_k)={fsel_level * vdd}

* LOADS
CADC out2 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.control
set num_threads=1

* each amplifier in p1 and in p2, then each in test mode, at 500 kHz and then at 250 kHz
foreach mode 0 1
alterparam fsel_level=$mode
foreach case 1 2 3 4 5 6
  set amplifier = 1
  if $case = 1
    alterparam clock_level=0
    alterparam hold_level=0
    alterparam fb2_level=0
    alterparam sel2_level=0
  end
  if $case = 2
    set amplifier = 2
  end
  if $case = 3
    alterparam clock_level=1
  end
  if $case = 4
    set amplifier = 2
  end
  if $case = 5
    alterparam clock_level=0
    alterparam hold_level=1
    alterparam fb1_level=1
    alterparam sel1_level=1
  end
  if $case = 6
    set amplifier = 2
    alterparam fb1_level=0
    alterparam sel1_level=0
    alterparam fb2_level=1
    alterparam sel2_level=1
  end

    * VOLTAGE INJECTION
    alterparam vac$amplifier=1
    alterparam iac$amplifier=0
    reset
    op
    let offset = 1000 * abs(v(out$amplifier) - v(vcm))
    echo out_offset_mv = $&offset

    * MODE LINES
    * every mode switch's gate is M250 or M500, which must sit at the rails that FSEL selects
    let retimed_fsel = v(xclk.retime_slave) / v(vdd)
    let gate_error = abs(v(m250) - $mode * v(vdd))
    if abs(v(m500) - (1 - $mode) * v(vdd)) > gate_error
      let gate_error = abs(v(m500) - (1 - $mode) * v(vdd))
    end
    let gate_error_mv = 1000 * gate_error
    echo retimed_fsel = $&retimed_fsel
    echo mode_gate_error_mv = $&gate_error_mv
    ac dec 20 100 1g
    let forward = v(out$amplifier)
    let returned = v(amp_out$amplifier)
    set voltage_plot = $curplot

    * CURRENT INJECTION
    alterparam vac$amplifier=0
    alterparam iac$amplifier=1
    reset
    ac dec 20 100 1g
    let tv = -{$voltage_plot}.returned / {$voltage_plot}.forward
    let ti = -1 / i(vpr$amplifier) - 1
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac crossing when loop_db=0
    meas ac crossing_phase find loop_phase at=crossing
    let margin = 180 + crossing_phase
    let crossing_mhz = crossing / 1e6
    echo phase_margin_deg = $&margin
    echo crossing_mhz = $&crossing_mhz
    echo loop of amplifier $amplifier in case $case with fsel $mode
    alterparam iac$amplifier=0
end
end
.endc

.end
