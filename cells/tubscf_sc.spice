.include tubscf_tgate.spice

.subckt tubscf_sc VIN VCM INN1 OUT1 INN2 OUT2 P1 P1B P1D P1DB P2 P2B P2D P2DB M250 M500 VDD VSS

* Every switch on a driven plate is tubscf_tgate at its 10/18 um default, sized for 1.5 kOhm at slow_cold.
* Every capacitor has its top plate (c0) on the virtual-ground side and its bottom plate on the driven side.
* The top-plate switches sit at VCM, where the PMOS, with four times the gate area of the NMOS, sets the
* channel charge. Each cycle leaves a net charge on the virtual grounds that the loop turns into output
* offset, and charge into INN1 and INN2 moves VOUT in opposite directions, so those switches are sized to
* cancel (output offset within 2.2 mV at the three corners on the core's schematic, against 12 mV with
* every switch at 10/18 um).
* A capacitor whose count differs between the corner frequencies is a fixed array plus a mode array, named
* H when it is in only for 250 kHz (M250 high) and L when it is in only for 500 kHz (M500 high). Its mode
* switches connect both plates, or tie both to VCM while it is out, so it always rejoins with no charge.
* M250 and M500 are static, so the mode switches inject no charge while the filter runs.

* INTEGRATING CAPACITORS
XCA INN1 OUT1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=26 mult=26 $ the unit of amplifier 1's ratios, each within 0.3 %
XCB INN2 OUT2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=104 mult=104 $ the least count that puts both K3 = 7/104 and K7 = 17/104 within 0.5 %
XCAH CAH_T CAH_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=13 mult=13 $ CA 39 at 250 kHz, so that K6 = 22/39 sets the pole product
XSCAHT CAH_T INN1 M250 M500 VDD VSS tubscf_tgate wn=8 wp=14 $ 12 fF off at INN1 against its 15 fF budget; 2.2 kOhm with the array is 1.1 ns at slow_cold
XSCAHB CAH_B OUT1 M250 M500 VDD VSS tubscf_tgate wn=40 wp=72 $ a fifth of XSCAHT's resistance, on OUT1 where junction costs little
XSCAHTV CAH_T VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2 $ only holds the idle array at VCM
XSCAHBV CAH_B VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XCBH CBH_T CBH_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=245 mult=245 $ CB 349 at 250 kHz, where K3 = 7/349 and K7 = 11/349 lie within 0.4 %
XSCBHT CBH_T INN2 M250 M500 VDD VSS tubscf_tgate wn=20 wp=36 $ small on purpose: 400/720 um switches for a 2 ns RC left amplifier 2 at 49 deg at fast_hot
XSCBHB CBH_B OUT2 M250 M500 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSCBHT; the pair is 1.3 kOhm at slow_cold, 13 ns with the array, far inside a phase
XSCBHTV CBH_T VCM M500 M250 VDD VSS tubscf_tgate wn=2 wp=4 $ discharges the idle array in about 70 ns at slow_cold
XSCBHBV CBH_B VCM M500 M250 VDD VSS tubscf_tgate wn=2 wp=4 $ as XSCBHTV

* DAMPING AROUND AMPLIFIER 1
XC6 DAMP_R DAMP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=22 mult=22 $ with XC6L, K6 = 37/26 sets the pole product 1/(1 + K6) = 0.413; alone, 22/39 gives 0.639
XC6L C6L_T C6L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=15 mult=15
XSC6LT C6L_T DAMP_R M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ half a phase switch's resistance, so the mode part lags the fixed part by under 1 ns
XSC6LB C6L_B DAMP_L M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC6LT
XSC6LTV C6L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XSC6LBV C6L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XS6A DAMP_L OUT1 P1D P1DB VDD VSS tubscf_tgate
XS6B DAMP_L VCM P2D P2DB VDD VSS tubscf_tgate
XS6C DAMP_R INN1 P1 P1B VDD VSS tubscf_tgate wn=3 wp=5 $ least charge into INN1; C6 is not a signal sample, so 4.5 kOhm at slow_cold is enough
XS6D DAMP_R VCM P2 P2B VDD VSS tubscf_tgate wn=3 wp=5 $ as XS6C, only resets C6

* INPUT AND LOOP BRANCHES INTO AMPLIFIER 1
* both sample in p2 and dump in p1, so they share their right-hand switches
XCIN1 IN1_R IN1_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=20 mult=20 $ 35 with XCIN1L sets the middle numerator term at 500 kHz, 20 at 250 kHz
XC5 IN1_R LOOP_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=19 mult=19 $ 29 with XC5L sets the pole sum with K6 at 500 kHz, 19 at 250 kHz
XCIN1L CIN1L_T CIN1L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=15 mult=15
XSCIN1LT CIN1L_T IN1_R M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC6LT
XSCIN1LB CIN1L_B IN1_L M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC6LT
XSCIN1LTV CIN1L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XSCIN1LBV CIN1L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XC5L C5L_T C5L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=10 mult=10
XSC5LT C5L_T IN1_R M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC6LT
XSC5LB C5L_B LOOP_L M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC6LT
XSC5LTV C5L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XSC5LBV C5L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XSIN1A IN1_L VIN P2D P2DB VDD VSS tubscf_tgate
XSIN1B IN1_L VCM P1D P1DB VDD VSS tubscf_tgate
XS5A LOOP_L OUT2 P2D P2DB VDD VSS tubscf_tgate
XS5B LOOP_L VCM P1D P1DB VDD VSS tubscf_tgate
XS1C IN1_R VCM P2 P2B VDD VSS tubscf_tgate $ full size, its lag on the VIN sample sets the 2 MHz stopband
XS1D IN1_R INN1 P1 P1B VDD VSS tubscf_tgate wn=5 wp=9 $ half size; 3/5 um left amplifier 1 unsettled at slow_cold (1.37 dB stopband)

* COUPLING AND DIRECT INPUT INTO AMPLIFIER 2
* inverting toggles active in p2; V1 is held in p2, so the coupling adds no delay
XC4 CPL_R CPL_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=61 mult=61 $ scales V1 to a peak of 0.91 of the input at 500 kHz
XC4H C4H_T C4H_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=29 mult=29 $ C4 90 at 250 kHz scales V1 to a peak of 0.90
XSC4HT C4H_T CPL_R M250 M500 VDD VSS tubscf_tgate wn=20 wp=36 $ 1.2 kOhm with XSC4HB, 1.5 ns with the array at slow_cold
XSC4HB C4H_B CPL_L M250 M500 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC4HT
XSC4HTV C4H_T VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XSC4HBV C4H_B VCM M500 M250 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XC3 CPL_R IN3_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=7 mult=7 $ K3 = 0.0673, the z^2 term of the numerator
XS4A CPL_L OUT1 P2D P2DB VDD VSS tubscf_tgate
XS4B CPL_L VCM P1D P1DB VDD VSS tubscf_tgate
XS3A IN3_L VIN P2D P2DB VDD VSS tubscf_tgate
XS3B IN3_L VCM P1D P1DB VDD VSS tubscf_tgate
XS2C CPL_R INN2 P2 P2B VDD VSS tubscf_tgate wn=25 wp=45 $ 2.5 times the unit, its charge into INN2 cancels what the INN1 side leaves
XS2D CPL_R VCM P1 P1B VDD VSS tubscf_tgate wn=25 wp=45 $ as XS2C

* DELAYED INPUT INTO AMPLIFIER 2
* samples VIN in p2 and dumps in p1, so VOUT moves during p1
XC7 IN7_R IN7_L sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=11 mult=11 $ K7 = 17/104 with XC7L, the constant term of the numerator; 11/349 at 250 kHz
XC7L C7L_T C7L_B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=6 mult=6
XSC7LT C7L_T IN7_R M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC6LT
XSC7LB C7L_B IN7_L M500 M250 VDD VSS tubscf_tgate wn=20 wp=36 $ as XSC6LT
XSC7LTV C7L_T VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XSC7LBV C7L_B VCM M250 M500 VDD VSS tubscf_tgate wn=1 wp=2 $ as XSCAHTV
XS7A IN7_L VIN P2D P2DB VDD VSS tubscf_tgate
XS7B IN7_L VCM P1D P1DB VDD VSS tubscf_tgate
XS7C IN7_R VCM P2 P2B VDD VSS tubscf_tgate wn=25 wp=45 $ as XS2C
XS7D IN7_R INN2 P1 P1B VDD VSS tubscf_tgate wn=25 wp=45 $ as XS2C

.ends tubscf_sc
