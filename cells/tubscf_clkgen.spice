.subckt tubscf_clkgen_inv A Y VDD VSS wn=0.65 wp=1.5 lnmos=0.15 lpmos=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 l={lnmos} w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set per instance
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 l={lpmos} w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ set per instance, about 2.3 times wn
.ends

.subckt tubscf_clkgen_start C H F S B X Y VDD VSS wn=0.65 wp=4.5
* Y = not (B or X or ((C or H) and (F or S)))
* The clock or HOLD ends a phase only once its own feedback F is up, and S, the inverse of Y, lets them
* block a phase that has not started. B and X block it while the other phase or its feedback is on.
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ minimum practical, alone to ground
XMNX Y X VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ as XMNB
XMNC Y C nc VSS sky130_fd_pr__nfet_01v8 l=0.15 w={2*wn} nf=1 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ two in series, so twice XMNB
XMNH Y H nc VSS sky130_fd_pr__nfet_01v8 l=0.15 w={2*wn} nf=1 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ as XMNC
XMNF nc F VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={2*wn} nf=1 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ as XMNC
XMNS nc S VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w={2*wn} nf=1 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ as XMNC
XMPC VDD C pc VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ four in series on the start path, as wide as a three-input NOR's
XMPH pc H pm VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ as XMPC
XMPF VDD F pf VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp/2} nf=1 ad={0.145*wp} as={0.145*wp} pd={wp+0.58} ps={wp+0.58} $ only holds a started phase up, so half of XMPC
XMPS pf S pm VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp/2} nf=1 ad={0.145*wp} as={0.145*wp} pd={wp+0.58} ps={wp+0.58} $ as XMPF
XMPX pm X pb VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ as XMPC
XMPB pb B Y VDD sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ as XMPC, next to the output because B arrives last
.ends

.include tubscf_tgate.spice

.subckt tubscf_clkgen CLK HOLD FSEL P1 P1B P1D P1DB P2 P2B P2D P2DB VALID M250 M500 VDD VSS

* CLOCK INPUT
XICLKB CLK clkb VDD VSS tubscf_clkgen_inv $ minimum, one gate load on CLK
XICLKT clkb clkt VDD VSS tubscf_clkgen_inv $ minimum, drives one start-gate input

* NON-OVERLAP LATCH
* The feedback, which arrives last before a phase rises, takes the stack device next to the output, so
* the inner nodes of the PMOS stack are already charged when it switches.
* RST_N releases HOLD asynchronously, so HOLD can move at any instant. A phase that has started runs
* until its own feedback is up, so it always passes both its delay chains and the gap is timed as usual.
* A release just before a clock edge gives one short complete phase (about 7 ns at typical) instead of a
* runt. HOLD gets no flop because it must act with the clock stopped, and a static CLK and HOLD must give
* exactly one state (the loop and noise benches freeze the network that way).
* In HOLD every switch of the network is open and its ten plate nodes float. Both integrators keep
* their charge, and only the branch capacitors drift by their switch leakage. Every branch has both
* plates driven in one phase of each period (C4 and C3 reset in p1, the others sample or reset in p2),
* so the first full period after the release recharges them all, and at most one transfer carries a
* drifted charge. Closing the VCM switches in HOLD would need its own phase lines and buys nothing.
XN1 clkb HOLD fb1 k1 fb2 x2 x1 VDD VSS tubscf_clkgen_start $ drives XA1, XK1 and XN2
XN2 clkt HOLD fb2 k2 fb1 x1 x2 VDD VSS tubscf_clkgen_start $ drives XA2, XK2 and XN1
XK1 x1 k1 VDD VSS tubscf_clkgen_inv $ minimum and lightly loaded, so the keeper loop through it resolves fast
XK2 x2 k2 VDD VSS tubscf_clkgen_inv $ as XK1

* PHASE 1
XA1 x1 s1 VDD VSS tubscf_clkgen_inv wn=1 wp=2.4 $ fanout of about 4 into XB1 and XP1
XB1 s1 t1 VDD VSS tubscf_clkgen_inv wn=1.5 wp=3.5 $ drives XP1B and the delay chain
XP1 s1 P1 VDD VSS tubscf_clkgen_inv wn=2 wp=5 $ 12 NMOS gates and wire, about 160 fF, under 0.4 ns edges
XP1B t1 P1B VDD VSS tubscf_clkgen_inv wn=6 wp=14 $ 12 PMOS gates and wire, about 250 fF; stronger so it turns with P1 within 0.1 ns

* PHASE 1 DELAYED
* Long channels set the bottom-plate delay, 1.3 ns at typical and within 1 to 2 ns at the corners.
XD1A t1 d1a VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.1 lpmos=1.1 $ delay stage, length sets the delay
XD1B d1a d1 VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.1 lpmos=1.1 $ as XD1A
XA1D d1 s1d VDD VSS tubscf_clkgen_inv wn=1 wp=2.4 $ as XA1, squares up the slow edge
XB1D s1d t1d VDD VSS tubscf_clkgen_inv wn=1.5 wp=3.5 $ as XB1
XP1D s1d P1D VDD VSS tubscf_clkgen_inv wn=2 wp=5 $ as XP1
XP1DB t1d P1DB VDD VSS tubscf_clkgen_inv wn=6 wp=14 $ as XP1B

* PHASE 1 FEEDBACK
* The gap is timed from P1DB, the last line of phase 1 to turn off, so phase 2 waits for its own load's
* edge. Five long stages give 4 ns at typical and 3.3 ns at fast_hot.
XF1A P1DB f1a VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ gap delay stage
XF1B f1a f1b VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A
XF1C f1b f1c VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A
XF1D f1c f1d VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A
XF1E f1d fb1 VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A

* PHASE 2
XA2 x2 s2 VDD VSS tubscf_clkgen_inv wn=1 wp=2.4 $ as XA1
XB2 s2 t2 VDD VSS tubscf_clkgen_inv wn=1.5 wp=3.5 $ as XB1
XP2 s2 P2 VDD VSS tubscf_clkgen_inv wn=2 wp=5 $ as XP1
XP2B t2 P2B VDD VSS tubscf_clkgen_inv wn=6 wp=14 $ as XP1B

* OUTPUT HOLD
* The direct input branch makes amplifier 2 track VIN through p2 with a lag of its closed loop. The strobe
* therefore falls 14.2 ns after p2 (11.9 to 20.8 ns over the corners), once the top plates are off and
* amplifier 2 has settled on the held charge. The drawn network loads amplifier 2 more than the
* schematic did, and 3.5 um devices left the stopband at 1.04 dB at fast_hot. Only the falling edge is
* slow, so p2d still rises 1.8 ns after p2 and only the p1 window gives up the hold. The fast process with slow passives sets the length,
* because there the chain is fastest and amplifier 2 slowest.
XH2A t2 h2a VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.42 lpmos=4 $ long PMOS, slow rise only
XH2B h2a h2b VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=4 $ long NMOS, slow fall only
XH2C h2b h2c VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.42 lpmos=4 $ as XH2A
XH2D h2c strobe VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=4 $ as XH2B

* PHASE 2 DELAYED
* Timed from the strobe, so the switch on VOUT opens after the ADC has sampled. XE2A and XE2B are slow
* on p2d's falling edge only and keep VOUT quiet for at least 5 ns after VALID falls (5.5 ns at ff,
* 1.98 V, -40 C). The short PMOS of XD2B and the wide NMOS of XE2A win back their delay on the rising
* edge, so p2d rises where it did and only the p1 window gives up the time.
XD2A strobe d2a VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.1 lpmos=1.1 $ as XD1A, so the strobe's load is unchanged
XD2B d2a d2 VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.1 lpmos=0.5 $ short PMOS for a fast rise into XE2A
XE2A d2 e2a VDD VSS tubscf_clkgen_inv wn=1 wp=0.42 lpmos=3.9 $ long PMOS, slow rise only; length sets the aperture
XE2B e2a e2 VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=3.9 $ long NMOS, slow fall only; as XE2A
XA2D e2 s2d VDD VSS tubscf_clkgen_inv wn=1 wp=2.4 $ as XA1
XB2D s2d t2d VDD VSS tubscf_clkgen_inv wn=1.5 wp=3.5 $ as XB1
XP2D s2d P2D VDD VSS tubscf_clkgen_inv wn=4 wp=10 $ twice XP1: the p2d group clocks the FSEL register, and its fall must end before the mode lines move under the drawn bus's 160 fF a line
XP2DB t2d P2DB VDD VSS tubscf_clkgen_inv wn=12 wp=28 $ twice XP1B, as XP2D

* PHASE 2 FEEDBACK
XF2A P2DB f2a VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A
XF2B f2a f2b VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A
XF2C f2b f2c VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A
XF2D f2c f2d VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A
XF2E f2d fb2 VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.84 lnmos=1.3 lpmos=1.3 $ as XF1A

* VALID BUFFER
XV1 strobe valid_b VDD VSS tubscf_clkgen_inv $ minimum, light load on the hold chain
XV2 valid_b VALID VDD VSS tubscf_clkgen_inv wn=1 wp=2.4 $ 50 fF strobe input in about 0.3 ns

* FSEL RETIMING
* A static master-slave register takes FSEL at p2d's falling edge, after VALID's sample, so the mode
* switches move in the gap before p1 while every phase switch is open. P2DB turns off last and starts the
* gap, so the slave opens with it. Under a static clock one latch is always opaque and holds whatever the
* operating point gives it, so the frozen benches set retime_master and retime_slave by .nodeset.
XRIN FSEL fsel_b VDD VSS tubscf_clkgen_inv $ minimum, one gate load on FSEL
XRMI fsel_b retime_master P2D P2DB VDD VSS tubscf_tgate wn=0.42 wp=0.84 $ master open while p2d is on
XRMA retime_master retime_master_b VDD VSS tubscf_clkgen_inv
XRMB retime_master_b retime_master_k VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.42 lnmos=1 lpmos=1 $ weak keeper, the input gate wins
XRMK retime_master_k retime_master P2DB P2D VDD VSS tubscf_tgate wn=0.42 wp=0.84 $ closes the master loop while p2d is off
XRSI retime_master_b retime_slave P2DB P2D VDD VSS tubscf_tgate wn=0.42 wp=0.84 $ slave open while p2d is off
XRSA retime_slave retime_slave_b VDD VSS tubscf_clkgen_inv
XRSB retime_slave_b retime_slave_k VDD VSS tubscf_clkgen_inv wn=0.42 wp=0.42 lnmos=1 lpmos=1 $ as XRMB
XRSK retime_slave_k retime_slave P2D P2DB VDD VSS tubscf_tgate wn=0.42 wp=0.84 $ closes the slave loop while p2d is on

* MODE LINES
* Each line drives about 1.5 pF of mode-switch gates. Equal chains from the two sides of the slave keep the
* lines' crossings within about 0.1 ns of each other, so an array is never joined and tied to VCM for long.
* The slave opens while P2DB is still rising, so the lines leave their rails only 0.13 ns after the p2d
* group is off at fast_hot. A slower first stage moved them later but spread the two lines by 0.4 to 1.4 ns.
XM250A retime_slave_b m250a VDD VSS tubscf_clkgen_inv wn=1 wp=2.4 $ fanout of about 4
XM250B m250a m250b VDD VSS tubscf_clkgen_inv wn=4 wp=10 $ as XM250A
XM250C m250b M250 VDD VSS tubscf_clkgen_inv wn=16 wp=40 $ line driver
XM500A retime_slave m500a VDD VSS tubscf_clkgen_inv wn=1 wp=2.4 $ as XM250A
XM500B m500a m500b VDD VSS tubscf_clkgen_inv wn=4 wp=10 $ as XM250B
XM500C m500b M500 VDD VSS tubscf_clkgen_inv wn=16 wp=40 $ as XM250C

* WIRE LOADS
CWCLKB clkb VSS 3f
CWCLKT clkt VSS 3f
CWX1 x1 VSS 2f
CWX2 x2 VSS 2f
CWK1 k1 VSS 1f
CWK2 k2 VSS 1f
CWS1 s1 VSS 3f
CWS2 s2 VSS 3f
CWT1 t1 VSS 3f
CWT2 t2 VSS 3f
CWD1 d1 VSS 2f
CWD2 d2 VSS 2f
CWE2A e2a VSS 2f
CWE2 e2 VSS 2f
CWS1D s1d VSS 3f
CWS2D s2d VSS 3f
CWT1D t1d VSS 3f
CWT2D t2d VSS 3f
CWFB1 fb1 VSS 5f
CWFB2 fb2 VSS 5f
CWVALID valid_b VSS 2f
CWSTROBE strobe VSS 3f
CWFSEL fsel_b VSS 2f
CWMASTER retime_master VSS 1f
CWSLAVE retime_slave VSS 1f
CWM250 m250b VSS 3f
CWM500 m500b VSS 3f
.ends
