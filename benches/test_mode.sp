tubscf test mode, each amplifier's offset read on ATEST against its own input

.include ../cells/tubscf.spice
.param vdd=1.8 vcm=0.9
.param input_offset=0.2

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VBENCH bench_vdd 0 {vdd}
* VCM through 200 Ohm, the output impedance of an on-chip reference buffer at 5 MHz
VREF vcm_source 0 {vcm}
RREF vcm_source vcm 200
IBIAS bench_vdd ibias 10u

* CLOCK THROUGH A KIT INVERTER
VCLK clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 99.5n 200n)
XCLKDRV clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__inv_2

* INPUT HELD AWAY FROM VCM
* the integrators then hold outputs far from VCM when HOLD stops the clocks, so a held value cannot pass for an offset
VIN_SRC vin_source 0 {vcm + input_offset}
RSRC vin_source vin 1k

* TEST SEQUENCER IN ICARUS
* words for amplifier 1 and then amplifier 2, MSB first on TCK's rising edge: key 1010, mode, FSEL (low),
* odd parity. The second word arrives while amplifier 1 is selected, so the sequencer leaves through filter
* mode and enters again for amplifier 2. TCK runs only during a word, to avoid a time step at each of its
* edges. RST_N starts high, because Icarus sees no falling edge on an input that is low from time zero.
VRST rst_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 60n 0 61n {vdd})
VTCK tck_source 0 pwl(0 0 174.75n 0 175.25n {vdd} 199.75n {vdd} 200.25n 0 224.75n 0 225.25n {vdd} 249.75n {vdd} 250.25n 0 274.75n 0 275.25n {vdd} 299.75n {vdd} 300.25n 0 324.75n 0 325.25n {vdd} 349.75n {vdd} 350.25n 0 374.75n 0 375.25n {vdd} 399.75n {vdd} 400.25n 0 424.75n 0 425.25n {vdd} 449.75n {vdd} 450.25n 0 474.75n 0 475.25n {vdd} 499.75n {vdd} 500.25n 0 524.75n 0 525.25n {vdd} 549.75n {vdd} 550.25n 0 2474.75n 0 2475.25n {vdd} 2499.75n {vdd} 2500.25n 0 2524.75n 0 2525.25n {vdd} 2549.75n {vdd} 2550.25n 0 2574.75n 0 2575.25n {vdd} 2599.75n {vdd} 2600.25n 0 2624.75n 0 2625.25n {vdd} 2649.75n {vdd} 2650.25n 0 2674.75n 0 2675.25n {vdd} 2699.75n {vdd} 2700.25n 0 2724.75n 0 2725.25n {vdd} 2749.75n {vdd} 2750.25n 0 2774.75n 0 2775.25n {vdd} 2799.75n {vdd} 2800.25n 0 2824.75n 0 2825.25n {vdd} 2849.75n {vdd} 2850.25n 0)
VTCS tcs_source 0 pwl(0 {vdd} 140n {vdd} 141n 0 540n 0 541n {vdd} 2440n {vdd} 2441n 0 2840n 0 2841n {vdd})
VTDI tdi_source 0 pwl(0n 0 155n 0 156n {vdd} 205n {vdd} 206n 0 255n 0 256n {vdd} 305n {vdd} 306n 0 405n 0 406n {vdd} 455n {vdd} 456n 0 2455n 0 2456n {vdd} 2505n {vdd} 2506n 0 2555n 0 2556n {vdd} 2605n {vdd} 2606n 0 2655n 0 2656n {vdd} 2705n {vdd} 2706n 0)
ASEQIN [clk rst_source tck_source tdi_source tcs_source] [seq_clk seq_rst_n seq_tck seq_tdi seq_tcs_n] to_logic
ASEQ [seq_clk seq_rst_n seq_tck seq_tdi seq_tcs_n] [seq_hold seq_fb1 seq_fb2 seq_sel1 seq_sel2 seq_fsel] sequencer
ASEQOUT [seq_hold seq_fb1 seq_fb2 seq_sel1 seq_sel2 seq_fsel] [hold_source fb1_source fb2_source sel1_source sel2_source fsel_source] to_volts
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tubscf_seq.vvp"]
.model to_volts dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)

* SEQUENCER OUTPUTS THROUGH KIT BUFFERS
XHOLD hold_source 0 0 bench_vdd bench_vdd hold sky130_fd_sc_hd__buf_2
XFB1 fb1_source 0 0 bench_vdd bench_vdd fb1 sky130_fd_sc_hd__buf_2
XSEL1 sel1_source 0 0 bench_vdd bench_vdd sel1 sky130_fd_sc_hd__buf_2
XFB2 fb2_source 0 0 bench_vdd bench_vdd fb2 sky130_fd_sc_hd__buf_2
XSEL2 sel2_source 0 0 bench_vdd bench_vdd sel2 sky130_fd_sc_hd__buf_2
XFSEL fsel_source 0 0 bench_vdd bench_vdd fsel sky130_fd_sc_hd__buf_2

* MACRO
XDUT vin vout valid atest clk ibias vcm hold fb1 fb2 sel1 sel2 fsel vdd 0 tubscf

* START WITH THE VIRTUAL GROUNDS AT VCM
* the integrators have no DC path, so the operating point is otherwise undefined; outputs start there too
.ic v(xdut.inn1)={vcm} v(xdut.inn2)={vcm} v(xdut.out1)={vcm} v(vout)={vcm}
* FSEL register as the first p2d edge leaves it, and the phase lines in p1, where CLK starts; without
* them the operating point at slow_cold needs the transient fallback
.ic v(xdut.xclk.retime_master)={vdd} v(xdut.xclk.retime_slave)=0
.ic v(xdut.p1)={vdd} v(xdut.p1d)={vdd} v(xdut.p1b)=0 v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2d)=0 v(xdut.p2b)={vdd} v(xdut.p2db)={vdd}

* LOADS, A TESTER'S METER ON ATEST
CADC vout 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save v(atest) v(vcm) v(xdut.inn1) v(xdut.inn2) v(xdut.out1) v(vout) v(hold) v(fb1) v(sel1) v(fb2) v(sel2)
* 10 ns maximum step, because the print step alone would cap every step at that value. The readings are
* settled levels, so the default reltol serves them and halves the run time (the same figures to 0.01 uV at
* slow_cold as with the project's 1e-4).
.option reltol=1e-3
* KLU takes about 12 % less time than the default solver, with the same samples to 3 uV (design notes)
.option klu
.tran 1n 8.2u 0 10n

* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which nearly
* doubles the time steps of the analog part. xtrtol keeps the time-step control of the other benches.
.control
set xtrtol=7
.endc

* SEQUENCER EDGES
.meas tran hold_on when v(hold)={vdd/2} rise=1
.meas tran sel1_on when v(sel1)={vdd/2} rise=1
.meas tran sel2_on when v(sel2)={vdd/2} rise=1
.meas tran hold_on_us param='1e6 * hold_on'
.meas tran sel1_on_us param='1e6 * sel1_on'
.meas tran sel2_on_us param='1e6 * sel2_on'

* READINGS AT THE END OF EACH SELECTION
* no par() expressions here, because ngspice adds a B source for each and the operating point then fails in
* some mismatch samples
.meas tran atest_1 avg v(atest) from=3.35u to=3.4u
.meas tran inn_1 avg v(xdut.inn1) from=3.35u to=3.4u
.meas tran vcm_1 avg v(vcm) from=3.35u to=3.4u
.meas tran atest_2 avg v(atest) from=8.15u to=8.2u
.meas tran inn_2 avg v(xdut.inn2) from=8.15u to=8.2u
.meas tran vcm_2 avg v(vcm) from=8.15u to=8.2u
.meas tran offset_mv param='1000 * (inn_1 - vcm_1)'
.meas tran offset_mv param='1000 * (inn_2 - vcm_2)'
.meas tran atest_error_mv param='1000 * abs(atest_1 - inn_1)'
.meas tran atest_error_mv param='1000 * abs(atest_2 - inn_2)'

* time from each selection to the end of its reading
.meas tran reading_delay_us param='3.4 - sel1_on_us'
.meas tran reading_delay_us param='8.2 - sel2_on_us'

.end
