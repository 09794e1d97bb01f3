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
* 0xA2 (filter mode, FSEL high) at 3.34 us and 0xA1 (filter mode, FSEL low) at 12.54 us, MSB first on
* TCK's rising edge. The sequencer moves FSEL three clock edges after TCS_N rises, and the macro takes it
* at the next falling edge of p2d, so the segments hold 21, 46 and 30 output samples. The first ten
* samples carry the start from .ic, which leaves the branch capacitors' charges out of step.
VRST rst_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 60n 0 61n {vdd})
VTCK tck_source 0 pwl(0 0 3374.75n 0 3375.25n {vdd} 3399.75n {vdd} 3400.25n 0 3424.75n 0 3425.25n {vdd} 3449.75n {vdd} 3450.25n 0 3474.75n 0 3475.25n {vdd} 3499.75n {vdd} 3500.25n 0 3524.75n 0 3525.25n {vdd} 3549.75n {vdd} 3550.25n 0 3574.75n 0 3575.25n {vdd} 3599.75n {vdd} 3600.25n 0 3624.75n 0 3625.25n {vdd} 3649.75n {vdd} 3650.25n 0 3674.75n 0 3675.25n {vdd} 3699.75n {vdd} 3700.25n 0 3724.75n 0 3725.25n {vdd} 3749.75n {vdd} 3750.25n 0 12574.75n 0 12575.25n {vdd} 12599.75n {vdd} 12600.25n 0 12624.75n 0 12625.25n {vdd} 12649.75n {vdd} 12650.25n 0 12674.75n 0 12675.25n {vdd} 12699.75n {vdd} 12700.25n 0 12724.75n 0 12725.25n {vdd} 12749.75n {vdd} 12750.25n 0 12774.75n 0 12775.25n {vdd} 12799.75n {vdd} 12800.25n 0 12824.75n 0 12825.25n {vdd} 12849.75n {vdd} 12850.25n 0 12874.75n 0 12875.25n {vdd} 12899.75n {vdd} 12900.25n 0 12924.75n 0 12925.25n {vdd} 12949.75n {vdd} 12950.25n 0)
VTCS tcs_source 0 pwl(0 {vdd} 3340n {vdd} 3341n 0 3740n 0 3741n {vdd} 12540n {vdd} 12541n 0 12940n 0 12941n {vdd})
VTDI tdi_source 0 pwl(0n 0 3355n 0 3356n {vdd} 3405n {vdd} 3406n 0 3455n 0 3456n {vdd} 3505n {vdd} 3506n 0 3655n 0 3656n {vdd} 3705n {vdd} 3706n 0 12555n 0 12556n {vdd} 12605n {vdd} 12606n 0 12655n 0 12656n {vdd} 12705n {vdd} 12706n 0 12905n 0 12906n {vdd} 12955n {vdd} 12956n 0)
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

* LOADS
CADC vout 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save v(vout) v(valid) v(vcm_source) v(xdut.m250) v(fsel)
* 5 ns maximum step, because the print step alone would cap every step at that value
.option reltol=1e-3
.tran 1n 19.6u 0 5n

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
