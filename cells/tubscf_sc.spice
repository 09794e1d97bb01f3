.include tubscf_tgate.spice

.subckt tubscf_sc VIN VCM INN1 OUT1 INN2 OUT2 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* Every switch on a driven plate is tubscf_tgate at its 10/18 um default, sized for 1.5 kOhm at slow_cold.
* Every capacitor has its top plate (c0) on the virtual-ground side and its bottom plate on the driven side.
* The top-plate switches sit at VCM, where the PMOS, with four times the gate area of the NMOS, sets the
* channel charge. Each cycle leaves a net charge on the virtual grounds that the loop turns into output
* offset, and charge into INN1 and INN2 moves VOUT in opposite directions, so those switches are sized to
* cancel (output offset within 2.2 mV at the three corners on the core's schematic, against 12 mV with
* every switch at 10/18 um).

* INTEGRATING CAPACITORS
XCA INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=26 mult=26 $ the unit of amplifier 1's ratios, each within 0.3 %
XCB INN2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=104 mult=104 $ the least count that puts both K3 = 7/104 and K7 = 17/104 within 0.5 %

* DAMPING AROUND AMPLIFIER 1
XC6 DAMP_R DAMP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=37 mult=37 $ K6 = 1.423 sets the pole product 1/(1 + K6) = 0.413
XS6A DAMP_L OUT1 P1D P1DB VDD VSS tubscf_tgate
XS6B DAMP_L VCM P2D P2DB VDD VSS tubscf_tgate
XS6C DAMP_R INN1 P1 P1B VDD VSS tubscf_tgate wn=3 wp=5 $ least charge into INN1; C6 is not a signal sample, so 4.5 kOhm at slow_cold is enough
XS6D DAMP_R VCM P2 P2B VDD VSS tubscf_tgate wn=3 wp=5 $ as XS6C, only resets C6

* INPUT AND LOOP BRANCHES INTO AMPLIFIER 1
* both sample in p2 and dump in p1, so they share their right-hand switches
XCIN1 IN1_R IN1_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=35 mult=35 $ K4 Kin = 0.790 sets the middle numerator term
XC5 IN1_R LOOP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=29 mult=29 $ K4 K5 = 0.654 sets the pole sum with K6
XSIN1A IN1_L VIN P2D P2DB VDD VSS tubscf_tgate
XSIN1B IN1_L VCM P1D P1DB VDD VSS tubscf_tgate
XS5A LOOP_L OUT2 P2D P2DB VDD VSS tubscf_tgate
XS5B LOOP_L VCM P1D P1DB VDD VSS tubscf_tgate
XS1C IN1_R VCM P2 P2B VDD VSS tubscf_tgate $ full size, its lag on the VIN sample sets the 2 MHz stopband
XS1D IN1_R INN1 P1 P1B VDD VSS tubscf_tgate wn=5 wp=9 $ half size; 3/5 um left amplifier 1 unsettled at slow_cold (1.37 dB stopband)

* COUPLING AND DIRECT INPUT INTO AMPLIFIER 2
* inverting toggles active in p2; V1 is held in p2, so the coupling adds no delay
XC4 CPL_R CPL_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=61 mult=61 $ scales V1 to a peak of 0.91 of the input
XC3 CPL_R IN3_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=7 mult=7 $ K3 = 0.0673, the z^2 term of the numerator
XS4A CPL_L OUT1 P2D P2DB VDD VSS tubscf_tgate
XS4B CPL_L VCM P1D P1DB VDD VSS tubscf_tgate
XS3A IN3_L VIN P2D P2DB VDD VSS tubscf_tgate
XS3B IN3_L VCM P1D P1DB VDD VSS tubscf_tgate
XS2C CPL_R INN2 P2 P2B VDD VSS tubscf_tgate wn=25 wp=45 $ 2.5 times the unit, its charge into INN2 cancels what the INN1 side leaves
XS2D CPL_R VCM P1 P1B VDD VSS tubscf_tgate wn=25 wp=45 $ as XS2C

* DELAYED INPUT INTO AMPLIFIER 2
* samples VIN in p2 and dumps in p1, so VOUT moves during p1
XC7 IN7_R IN7_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=17 mult=17 $ K7 = 0.1635, the constant term of the numerator
XS7A IN7_L VIN P2D P2DB VDD VSS tubscf_tgate
XS7B IN7_L VCM P1D P1DB VDD VSS tubscf_tgate
XS7C IN7_R VCM P2 P2B VDD VSS tubscf_tgate wn=25 wp=45 $ as XS2C
XS7D IN7_R INN2 P1 P1B VDD VSS tubscf_tgate wn=25 wp=45 $ as XS2C

* WIRE LOADS
* estimated routing plus the MIM bottom plates over substrate (about 0.5 fF a unit)
CW1 INN1 VSS 15f
CW2 INN2 VSS 20f
CW3 OUT1 VSS 30f
CW4 OUT2 VSS 40f
CW5 DAMP_L VSS 25f
CW6 DAMP_R VSS 8f
CW7 IN1_L VSS 25f
CW8 LOOP_L VSS 20f
CW9 IN1_R VSS 12f
CW10 CPL_L VSS 35f
CW11 IN3_L VSS 8f
CW12 CPL_R VSS 12f
CW13 IN7_L VSS 12f
CW14 IN7_R VSS 6f
CW15 VIN VSS 30f
CW16 VCM VSS 60f

.ends tubscf_sc
