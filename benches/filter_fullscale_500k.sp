tubscf whole filter, a full-scale tone at the corner frequency

.include ../cells/tubscf.spice
.param vdd=1.8 vcm=0.9
.param tone=0.4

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

* INPUT TONE THROUGH 1 KOHM
* amplifier 1 peaks near 520 kHz at 0.91 of the input, so this tone takes it close to its full swing
V500K src vcm_dc sin(0 {tone} 500k)
VDC vcm_dc 0 {vcm}
RSRC src vin 1k

* MACRO, FILTER MODE
XDUT vin vout valid atest clk ibias vcm 0 0 0 0 0 0 vdd 0 tubscf

* START WITH THE VIRTUAL GROUNDS AT VCM
.ic v(xdut.inn1)={vcm} v(xdut.inn2)={vcm} v(xdut.out1)={vcm} v(vout)={vcm}
* FSEL register as the first p2d edge leaves it, and the phase lines in p1, where CLK starts; without
* them the operating point at slow_cold needs the transient fallback
.ic v(xdut.xclk.retime_master)={vdd} v(xdut.xclk.retime_slave)=0
.ic v(xdut.p1)={vdd} v(xdut.p1d)={vdd} v(xdut.p1b)=0 v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2d)=0 v(xdut.p2b)={vdd} v(xdut.p2db)={vdd}

* LOADS
CADC vout 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save v(src) v(vout) v(valid) i(vdd) v(xdut.out1)
* 5 ns maximum step, because the print step alone would cap every step at that value
* KLU takes about 12 % less time than the default solver, with the same samples to 3 uV (design notes)
.option klu
.tran 0.5n 8u 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata fullscale_500k.dat v(src) v(vout) v(valid) i(vdd)

* AMPLIFIER 1 SWING AGAINST THE INPUT
meas tran v1_high max v(xdut.out1) from=4u to=8u
meas tran v1_low min v(xdut.out1) from=4u to=8u
let v1_swing_ratio = (v1_high - v1_low) / 0.8
echo v1_swing_ratio = $&v1_swing_ratio
.endc

.end
