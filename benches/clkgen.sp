tubscf clock generator into the switch network, phases, gaps, order and hold
.param vdd=1.8 vcm=0.9
.include ../cells/tubscf_sc.spice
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
* The network itself loads the lines, since a switch's gate charge depends on where its channel forms.
* Its signal nodes are held at VCM, where the switches sit in operation.
XSC vcm vcm vcm vcm vcm vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 tubscf_sc

* TOP-LEVEL WIRE LOADS
CWP1 p1 0 40f
CWP1B p1b 0 40f
CWP1D p1d 0 40f
CWP1DB p1db 0 40f
CWP2 p2 0 40f
CWP2B p2b 0 40f
CWP2D p2d 0 40f
CWP2DB p2db 0 40f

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

* BOTTOM-PLATE ORDER
* The early group counts as off with its NMOS gate below 10 % and its PMOS gate above 90 %, and the
* delayed group starts to turn off once its NMOS gate is below 90 % or its PMOS gate above 10 %. The
* turn-off that HOLD forces at 1110 ns is judged with the clock's own.
foreach phase 1 2
  if $phase = 1
    set edges = ( 150n 350n 550n 750n 950n 1100n 1550n 1750n )
  else
    set edges = ( 250n 450n 650n 850n 1050n 1450n 1650n )
  end
  let margin_least = 1
  foreach edge $edges
    let early_n = 1
    let early_p = 1
    let late_n = -1
    let late_p = -1
    meas tran early_n when v(p{$phase})=$&low fall=1 td=$edge > /dev/null
    meas tran early_p when v(p{$phase}b)=$&high rise=1 td=$edge > /dev/null
    meas tran late_n when v(p{$phase}d)=$&high fall=1 td=$edge > /dev/null
    meas tran late_p when v(p{$phase}db)=$&low rise=1 td=$edge > /dev/null
    let early_off = early_n
    if early_p > early_off
      let early_off = early_p
    end
    let late_start = late_n
    if late_p < late_start
      let late_start = late_p
    end
    if late_start - early_off < margin_least
      let margin_least = late_start - early_off
    end
  end
  let margin_ns = 1e9*margin_least
  echo "order_margin_ns = $&margin_ns"
end

* STROBE
* VALID must fall after the p2 top plates are off, so that amplifier 2 has settled on the held charge,
* and before the p2d switch on VOUT starts to turn off.
let hold_least = 1
let strobe_least = 1
foreach edge 250n 450n 650n 850n 1050n 1450n 1650n
  let early_n = 1
  let early_p = 1
  let strobe = 0
  let late_n = -1
  let late_p = -1
  meas tran early_n when v(p2)=$&low fall=1 td=$edge > /dev/null
  meas tran early_p when v(p2b)=$&high rise=1 td=$edge > /dev/null
  meas tran strobe when v(valid)=$&mid fall=1 td=$edge > /dev/null
  meas tran late_n when v(p2d)=$&high fall=1 td=$edge > /dev/null
  meas tran late_p when v(p2db)=$&low rise=1 td=$edge > /dev/null
  let early_off = early_n
  if early_p > early_off
    let early_off = early_p
  end
  let late_start = late_n
  if late_p < late_start
    let late_start = late_p
  end
  if strobe - early_off < hold_least
    let hold_least = strobe - early_off
  end
  if late_start - strobe < strobe_least
    let strobe_least = late_start - strobe
  end
end
let hold_ns = 1e9*hold_least
let strobe_ns = 1e9*strobe_least
echo "strobe_hold_ns = $&hold_ns"
echo "strobe_margin_ns = $&strobe_ns"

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
