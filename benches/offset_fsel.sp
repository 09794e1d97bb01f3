tubscf whole filter at 250 kHz, output offset with the input at VCM

.include ../cells/tubscf.spice
.param vdd=1.8 vcm=0.9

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

* INPUT HELD AT VCM THROUGH 1 KOHM
VDC vcm_dc 0 {vcm}
RSRC vcm_dc vin 1k

* MACRO, FILTER MODE AT 250 KHZ
XDUT vin vout valid atest clk ibias vcm 0 0 0 0 0 vdd vdd 0 tubscf

* START AT VCM
* The offset is a few millivolts, so 25 samples at the poles' radius of 0.80 leave it settled to about
* 20 uV; the recovery from the rails is run at 500 kHz, where the recovery row holds.
.ic v(xdut.inn1)={vcm} v(xdut.inn2)={vcm} v(xdut.out1)={vcm} v(vout)={vcm}
* FSEL register as the first p2d edge leaves it, and the phase lines in p1, where CLK starts; without
* them the operating point at slow_cold needs the transient fallback
.ic v(xdut.xclk.retime_master)=0 v(xdut.xclk.retime_slave)={vdd}
.ic v(xdut.p1)={vdd} v(xdut.p1d)={vdd} v(xdut.p1b)=0 v(xdut.p1db)=0 v(xdut.p2)=0 v(xdut.p2d)=0 v(xdut.p2b)={vdd} v(xdut.p2db)={vdd}

* LOADS
CADC vout 0 2p
CSTROBE valid 0 50f
CPAD atest 0 10p
RMETER atest 0 10meg

.save v(vout) v(valid) v(vcm_source)
* 5 ns maximum step, because the print step alone would cap every step at that value
* KLU takes about 12 % less time than the default solver, with the same samples to 3 uV (design notes)
.option klu
.tran 0.5n 5u 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata offset_fsel.dat v(vout) v(valid) v(vcm_source)
.endc

.end
