tubscf clock generator phases, gaps and hold
.param vdd=1.8 vcm=0.9
.include ../cells/tubscf_tgate.spice
.include ../cells/tubscf_clkgen.spice

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* CLOCK AND HOLD DRIVE
VCLKSRC clksrc 0 pulse({vdd} 0 50n 1n 1n 99n 200n)
VDDCLK vddclk 0 {vdd}
XCLKDRV clksrc 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2
VHOLDSRC holdsrc 0 pulse({vdd} 0 1110n 1n 1n 260n 10u)
XHOLDDRV holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1

XDUT clk hold p1 p1b p1d p1db p2 p2b p2d p2db valid vdd 0 tubscf_clkgen

* PHASE LOADS
* Real switches load the lines, since the PMOS gate charge depends on where its channel forms.
* p1 and p1b: twelve signal switches and their wire
XLP1_1 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_2 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_3 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_4 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_5 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_6 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_7 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_8 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_9 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_10 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_11 vcm vcm p1 p1b vdd 0 tubscf_tgate
XLP1_12 vcm vcm p1 p1b vdd 0 tubscf_tgate
CWP1 p1 0 50f
CWP1B p1b 0 50f

* p1d and p1db: twelve signal switches and their wire
XLP1D_1 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_2 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_3 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_4 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_5 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_6 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_7 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_8 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_9 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_10 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_11 vcm vcm p1d p1db vdd 0 tubscf_tgate
XLP1D_12 vcm vcm p1d p1db vdd 0 tubscf_tgate
CWP1D p1d 0 50f
CWP1DB p1db 0 50f

* p2 and p2b: twelve signal switches and their wire
XLP2_1 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_2 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_3 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_4 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_5 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_6 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_7 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_8 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_9 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_10 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_11 vcm vcm p2 p2b vdd 0 tubscf_tgate
XLP2_12 vcm vcm p2 p2b vdd 0 tubscf_tgate
CWP2 p2 0 50f
CWP2B p2b 0 50f

* p2d and p2db: twelve signal switches and their wire
XLP2D_1 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_2 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_3 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_4 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_5 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_6 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_7 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_8 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_9 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_10 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_11 vcm vcm p2d p2db vdd 0 tubscf_tgate
XLP2D_12 vcm vcm p2d p2db vdd 0 tubscf_tgate
CWP2D p2d 0 50f
CWP2DB p2db 0 50f

* ADC STROBE INPUT
CVALID valid 0 50f

.control
set num_threads=1
save vdd clk hold p1 p1b p1d p1db p2 p2b p2d p2db valid
tran 20p 1.8u 0 50p

let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let mid = 0.5*v(vdd)[0]

* NON-OVERLAP GAPS
* A phase group counts as off once its NMOS gate is below 10 % and its PMOS gate above 90 %.
* Clock edges inside the HOLD window are skipped because no phase moves there, and the two edges after
* it show that the phases resume.
let gap_least = 1
foreach edge 150n 350n 550n 750n 950n 1550n 1750n
  let off_n = 1
  let off_p = 1
  let on_n = -1
  let on_p = -1
  meas tran off_n when v(p1d)=$&low fall=1 td=$edge > /dev/null
  meas tran off_p when v(p1db)=$&high rise=1 td=$edge > /dev/null
  meas tran on_n when v(p2)=$&low rise=1 td=$edge > /dev/null
  meas tran on_p when v(p2b)=$&high fall=1 td=$edge > /dev/null
  let gap = on_n - off_n
  if on_p - off_n < gap
    let gap = on_p - off_n
  end
  if on_n - off_p < gap
    let gap = on_n - off_p
  end
  if on_p - off_p < gap
    let gap = on_p - off_p
  end
  if gap < gap_least
    let gap_least = gap
  end
end
foreach edge 250n 450n 650n 850n 1050n 1450n 1650n
  let off_n = 1
  let off_p = 1
  let on_n = -1
  let on_p = -1
  meas tran off_n when v(p2d)=$&low fall=1 td=$edge > /dev/null
  meas tran off_p when v(p2db)=$&high rise=1 td=$edge > /dev/null
  meas tran on_n when v(p1)=$&low rise=1 td=$edge > /dev/null
  meas tran on_p when v(p1b)=$&high fall=1 td=$edge > /dev/null
  let gap = on_n - off_n
  if on_p - off_n < gap
    let gap = on_p - off_n
  end
  if on_n - off_p < gap
    let gap = on_n - off_p
  end
  if on_p - off_p < gap
    let gap = on_p - off_p
  end
  if gap < gap_least
    let gap_least = gap
  end
end
let gap_ns = 1e9*gap_least
echo "nonoverlap_ns = $&gap_ns"

* EDGES
let edge_slowest = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db
  let edge_rise = 1
  let edge_fall = 1
  meas tran edge_rise trig v($line) val=$&low rise=3 targ v($line) val=$&high rise=3 > /dev/null
  meas tran edge_fall trig v($line) val=$&high fall=3 targ v($line) val=$&low fall=3 > /dev/null
  if edge_rise > edge_slowest
    let edge_slowest = edge_rise
  end
  if edge_fall > edge_slowest
    let edge_slowest = edge_fall
  end
end
let edge_ns = 1e9*edge_slowest
echo "edge_ns = $&edge_ns"

* BOTTOM-PLATE DELAY AND COMPLEMENT SKEW
let delay_1 = 1
let delay_2 = 1
meas tran delay_1 trig v(p1) val=$&mid fall=3 targ v(p1d) val=$&mid fall=3 > /dev/null
meas tran delay_2 trig v(p2) val=$&mid fall=3 targ v(p2d) val=$&mid fall=3 > /dev/null
let delay_1_ns = 1e9*delay_1
let delay_2_ns = 1e9*delay_2
echo "delay_ns = $&delay_1_ns"
echo "delay_ns = $&delay_2_ns"
let skew_largest = 0
foreach line p1 p1d p2 p2d
  let skew_off = 1
  let skew_on = 1
  meas tran skew_off trig v($line) val=$&mid fall=3 targ v({$line}b) val=$&mid rise=3 > /dev/null
  meas tran skew_on trig v($line) val=$&mid rise=3 targ v({$line}b) val=$&mid fall=3 > /dev/null
  if abs(skew_off) > skew_largest
    let skew_largest = abs(skew_off)
  end
  if abs(skew_on) > skew_largest
    let skew_largest = abs(skew_on)
  end
end
let skew_ns = 1e9*skew_largest
echo "skew_ns = $&skew_ns"

* HOLD
let hold_on = 1
let hold_off = 0
meas tran hold_on when v(hold)=$&mid rise=1 > /dev/null
meas tran hold_off when v(hold)=$&mid fall=1 > /dev/null
* the phases get 3 ns to fall once HOLD is asserted
let hold_from = hold_on + 3n
let hold_ok = 1
foreach line p1 p1d p2 p2d valid
  let level = 1
  meas tran level max v($line) from=$&hold_from to=$&hold_off > /dev/null
  if level > low
    let hold_ok = 0
  end
end
foreach line p1b p1db p2b p2db
  let level = 0
  meas tran level min v($line) from=$&hold_from to=$&hold_off > /dev/null
  if level < high
    let hold_ok = 0
  end
end
echo "hold_ok = $&hold_ok"
.endc
.end
