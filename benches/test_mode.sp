tubscf test mode, each amplifier's offset read on ATEST against its own input

.include ../cells/tubscf.spice
.param vdd=1.8 vcm=0.9
.param input_offset=0.2

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VBENCH bench_vdd 0 {vdd}
VREF vcm_source 0 {vcm}
RREF vcm_source vcm 20
IBIAS bench_vdd ibias 10u

* CLOCK THROUGH A KIT INVERTER
VCLK clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 99.5n 200n)
XCLKDRV clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__inv_2

* INPUT HELD AWAY FROM VCM
* the integrators then hold outputs far from VCM when HOLD stops the clocks, so a held value cannot pass for an offset
VIN_SRC vin_source 0 {vcm + input_offset}
RSRC vin_source vin 1k

* TEST SEQUENCE THROUGH KIT BUFFERS
* entry raises HOLD, FBk and SELk four clock periods apart; exit lowers them in the reverse order
VHOLD hold_source 0 pwl(0 0 1u 0 1.001u {vdd} 4.0u {vdd} 4.001u 0 4.8u 0 4.801u {vdd})
VFB1 fb1_source 0 pwl(0 0 1.8u 0 1.801u {vdd} 3.2u {vdd} 3.201u 0)
VSEL1 sel1_source 0 pwl(0 0 2.6u 0 2.601u {vdd} 3.1u {vdd} 3.101u 0)
VFB2 fb2_source 0 pwl(0 0 5.6u 0 5.601u {vdd})
VSEL2 sel2_source 0 pwl(0 0 6.4u 0 6.401u {vdd})
XHOLD hold_source 0 0 bench_vdd bench_vdd hold sky130_fd_sc_hd__buf_2
XFB1 fb1_source 0 0 bench_vdd bench_vdd fb1 sky130_fd_sc_hd__buf_2
XSEL1 sel1_source 0 0 bench_vdd bench_vdd sel1 sky130_fd_sc_hd__buf_2
XFB2 fb2_source 0 0 bench_vdd bench_vdd fb2 sky130_fd_sc_hd__buf_2
XSEL2 sel2_source 0 0 bench_vdd bench_vdd sel2 sky130_fd_sc_hd__buf_2

* MACRO
XDUT vin vout valid atest clk ibias vcm hold fb1 fb2 sel1 sel2 vdd 0 tubscf

* START WITH THE VIRTUAL GROUNDS AT VCM
* the integrators have no DC path, so the operating point is otherwise undefined; outputs start there too
.ic v(xdut.inn1)={vcm} v(xdut.inn2)={vcm} v(xdut.out1)={vcm} v(vout)={vcm}

* LOADS, A TESTER'S METER ON ATEST
CADC vout 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save v(atest) v(vcm) v(xdut.inn1) v(xdut.inn2) v(xdut.out1) v(vout)
.tran 1n 6.9u

* READINGS, THE LAST 50 NS OF EACH SELECTION
* no par() expressions here, because ngspice adds a B source for each and the operating point then fails in
* some mismatch samples
.meas tran atest_1 avg v(atest) from=3.0u to=3.05u
.meas tran inn_1 avg v(xdut.inn1) from=3.0u to=3.05u
.meas tran vcm_1 avg v(vcm) from=3.0u to=3.05u
.meas tran atest_2 avg v(atest) from=6.85u to=6.9u
.meas tran inn_2 avg v(xdut.inn2) from=6.85u to=6.9u
.meas tran vcm_2 avg v(vcm) from=6.85u to=6.9u
.meas tran offset_mv param='1000 * (inn_1 - vcm_1)'
.meas tran offset_mv param='1000 * (inn_2 - vcm_2)'
.meas tran atest_error_mv param='1000 * abs(atest_1 - inn_1)'
.meas tran atest_error_mv param='1000 * abs(atest_2 - inn_2)'

.end
