tubscf mode change, FSEL set and cleared by serial words with a DC input 0.3 V above VCM

.include ../cells/tubscf.spice
.param vdd=1.8 vcm=0.9
.param input_offset=0.3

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

* DC INPUT THROUGH 1 KOHM
VIN_SRC vin_source 0 {vcm + input_offset}
RSRC vin_source vin 1k

* TEST SEQUENCER IN ICARUS
* 0xA2 (filter mode, FSEL high) at 4.34 us and 0xA1 (filter mode, FSEL low) at 13.54 us, MSB first on
* TCK's rising edge. The sequencer moves FSEL three clock edges after TCS_N rises, and the macro takes it
* at the next falling edge of p2d, so the segments hold 26, 46 and 30 output samples. The first fifteen
* samples carry the start from .ic, which leaves the branch capacitors' charges out of step.
VRST rst_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 60n 0 61n {vdd})
VTCK tck_source 0 pwl(0 0 4374.75n 0 4375.25n {vdd} 4399.75n {vdd} 4400.25n 0 4424.75n 0 4425.25n {vdd} 4449.75n {vdd} 4450.25n 0 4474.75n 0 4475.25n {vdd} 4499.75n {vdd} 4500.25n 0 4524.75n 0 4525.25n {vdd} 4549.75n {vdd} 4550.25n 0 4574.75n 0 4575.25n {vdd} 4599.75n {vdd} 4600.25n 0 4624.75n 0 4625.25n {vdd} 4649.75n {vdd} 4650.25n 0 4674.75n 0 4675.25n {vdd} 4699.75n {vdd} 4700.25n 0 4724.75n 0 4725.25n {vdd} 4749.75n {vdd} 4750.25n 0 13574.75n 0 13575.25n {vdd} 13599.75n {vdd} 13600.25n 0 13624.75n 0 13625.25n {vdd} 13649.75n {vdd} 13650.25n 0 13674.75n 0 13675.25n {vdd} 13699.75n {vdd} 13700.25n 0 13724.75n 0 13725.25n {vdd} 13749.75n {vdd} 13750.25n 0 13774.75n 0 13775.25n {vdd} 13799.75n {vdd} 13800.25n 0 13824.75n 0 13825.25n {vdd} 13849.75n {vdd} 13850.25n 0 13874.75n 0 13875.25n {vdd} 13899.75n {vdd} 13900.25n 0 13924.75n 0 13925.25n {vdd} 13949.75n {vdd} 13950.25n 0)
VTCS tcs_source 0 pwl(0 {vdd} 4340n {vdd} 4341n 0 4740n 0 4741n {vdd} 13540n {vdd} 13541n 0 13940n 0 13941n {vdd})
VTDI tdi_source 0 pwl(0n 0 4355n 0 4356n {vdd} 4405n {vdd} 4406n 0 4455n 0 4456n {vdd} 4505n {vdd} 4506n 0 4655n 0 4656n {vdd} 4705n {vdd} 4706n 0 13555n 0 13556n {vdd} 13605n {vdd} 13606n 0 13655n 0 13656n {vdd} 13705n {vdd} 13706n 0 13905n 0 13906n {vdd} 13955n {vdd} 13956n 0)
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

* START SETTLED AT 500 KHZ
* Both outputs start where the ideal network settles with this input (VOUT at -0.998 of it, OUT1 at
* 10/61 of it), and the retiming register starts low, the state that RST_N and the first p2d edge give.
.ic v(xdut.inn1)={vcm} v(xdut.inn2)={vcm} v(xdut.out1)={vcm + 0.164 * input_offset} v(vout)={vcm - 0.998 * input_offset}
.ic v(xdut.xclk.retime_master)={vdd} v(xdut.xclk.retime_slave)=0
.ic v(xdut.p1)={vdd} v(xdut.p1d)={vdd} v(xdut.p1b)=0 v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2d)=0 v(xdut.p2b)={vdd} v(xdut.p2db)={vdd}

* LOADS
CADC vout 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save v(vout) v(valid) v(vcm_source) v(xdut.m250) v(fsel)
* 5 ns maximum step, because the print step alone would cap every step at that value. At reltol 1e-3 the
* settled samples scatter by up to 0.22 mV (slow_cold), a tenth of the 2 mV band.
.option reltol=1e-3
* KLU takes about 12 % less time than the default solver, with the same samples to 3 uV (design notes)
.option klu
.tran 1n 20.6u 0 5n

* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, which nearly
* doubles the time steps of the analog part. xtrtol keeps the time-step control of the other benches.
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata mode_change.dat v(vout) v(valid) v(xdut.m250) v(vcm_source)
.endc

.end
