tubscf clock generator into the switch network, phases, gaps, order, strobe, HOLD and FSEL retiming
.param vdd=1.8 vcm=0.9
.include ../cells/tubscf_sc.spice
.include ../cells/tubscf_clkgen.spice

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}

* CLOCK DRIVE
* CLK rises at 50.5 ns and every 200 ns after, and falls 100 ns after each rise.
VCLKSRC clksrc 0 pulse({vdd} 0 50n 1n 1n 99n 200n)
VDDCLK vddclk 0 {vdd}
XCLKDRV clksrc 0 0 vddclk vddclk clk sky130_fd_sc_hd__inv_2

* HOLD DRIVE
* Each time below is the midpoint of a 1 ns edge of the source, which a kit inverter turns into HOLD, so
* an offset from a clock edge is exact at the sources and within a few tens of ps at the macro's pins.
* Three clean periods come first, then a HOLD in the middle of p1 released 21 ns into CLK low. Then HOLD
* is asserted and released in turn at 1 ns and 0.2 ns before and after the rising edges, and then at the
* same offsets from the falling edges, one period apart.
*   assert  710.5 mid-p1       release  971.5 mid-low
*   assert 1249.5 rise -1      release 1449.5 rise -1
*   assert 1650.3 rise -0.2    release 1850.3 rise -0.2
*   assert 2050.7 rise +0.2    release 2250.7 rise +0.2
*   assert 2451.5 rise +1      release 2651.5 rise +1
*   assert 2949.5 fall -1      release 3149.5 fall -1
*   assert 3350.3 fall -0.2    release 3550.3 fall -0.2
*   assert 3750.7 fall +0.2    release 3950.7 fall +0.2
*   assert 4151.5 fall +1      release 4351.5 fall +1
VHOLDSRC holdsrc 0 pwl(0 {vdd}
+ 710n {vdd} 711n 0 971n 0 972n {vdd}
+ 1249n {vdd} 1250n 0 1449n 0 1450n {vdd}
+ 1649.8n {vdd} 1650.8n 0 1849.8n 0 1850.8n {vdd}
+ 2050.2n {vdd} 2051.2n 0 2250.2n 0 2251.2n {vdd}
+ 2451n {vdd} 2452n 0 2651n 0 2652n {vdd}
+ 2949n {vdd} 2950n 0 3149n 0 3150n {vdd}
+ 3349.8n {vdd} 3350.8n 0 3549.8n 0 3550.8n {vdd}
+ 3750.2n {vdd} 3751.2n 0 3950.2n 0 3951.2n {vdd}
+ 4151n {vdd} 4152n 0 4351n 0 4352n {vdd})
XHOLDDRV holdsrc 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1

* FSEL DRIVE
* Times are edge midpoints, as for HOLD. Two changes come with the clock running and the master open,
* one during the last HOLD, and one during p1 with the master closed. They come late in the run, so the
* clean periods and most HOLD cases still run in the 500 kHz mode.
*   rise 3613.7 CLK low, after the release at 3550.3
*   fall 4027.3 CLK low, after the release at 3950.7
*   rise 4237.3 in the HOLD from 4151.5 to 4351.5
*   fall 4517.3 CLK high
VFSELSRC fselsrc 0 pwl(0 0
+ 3613.2n 0 3614.2n {vdd}
+ 4026.8n {vdd} 4027.8n 0
+ 4236.8n 0 4237.8n {vdd}
+ 4516.8n {vdd} 4517.8n 0)
XFSELDRV fselsrc 0 0 vdd vdd fsel sky130_fd_sc_hd__buf_2

XDUT clk hold fsel p1 p1b p1d p1db p2 p2b p2d p2db valid m250 m500 vdd 0 tubscf_clkgen

* PHASE LOADS
* The network itself loads the lines, since a switch's gate charge depends on where its channel forms.
* Its signal nodes are held at VCM, where the switches sit in operation.
XSC vcm vcm vcm vcm vcm vcm p1 p1b p1d p1db p2 p2b p2d p2db m250 m500 vdd 0 tubscf_sc

* TOP-LEVEL WIRE LOADS
CWP1 p1 0 40f
CWP1B p1b 0 40f
CWP1D p1d 0 40f
CWP1DB p1db 0 40f
CWP2 p2 0 40f
CWP2B p2b 0 40f
CWP2D p2d 0 40f
CWP2DB p2db 0 40f
CWM250 m250 0 60f
CWM500 m500 0 60f

* ADC STROBE INPUT
CVALID valid 0 50f

.control
set num_threads=1
save vdd clk hold fsel p1 p1b p1d p1db p2 p2b p2d p2db valid m250 m500
* A maximum step of 0.2 ns leaves the edges to the truncation-error control. Against a 50 ps maximum
* the figures moved by under 5 ps, and the run took under half the time.
tran 20p 4.74u 0 0.2n

let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2

* GROUP STATES
* Each is positive while its condition holds, so its crossings of zero are the events below. A line
* counts as off with its NMOS gate below 10 % and its PMOS gate above 90 %.
* active: any line of the phase is away from its off level
* early: the early group is not yet off
* full: the delayed group is fully on, so its fall is where that group starts to turn off
let early1 = larger(v(p1) - low, high - v(p1b))
let early2 = larger(v(p2) - low, high - v(p2b))
let active1 = larger(early1, larger(v(p1d) - low, high - v(p1db)))
let active2 = larger(early2, larger(v(p2d) - low, high - v(p2db)))
let full1 = smaller(v(p1d) - high, low - v(p1db))
let full2 = smaller(v(p2d) - high, low - v(p2db))
let strobe = v(valid) - mid
let points = length(time)
* Counts are rounded: a mean times the number of points can come out just under a whole number, and
* a loop bound such as "following <= changes" then drops the last event.
define rises(x) floor(mean((x[1,points-1] - x[0,points-2] + abs(x[1,points-1] - x[0,points-2]))/2)*(points - 1) + 0.5)

* NON-OVERLAP GAPS
* Every start of one phase, over the whole run, against the last moment the other phase was active.
* A start while the other phase is still active gives the length of the overlap as a negative gap.
let gap_least = 1
foreach pair 12 21
  if $pair = 12
    set before = active1
    set after = active2
  else
    set before = active2
    set after = active1
  end
  let state = $after gt 0
  let events = rises(state)
  let count = 1
  while count <= events
    let start = 1
    meas tran start when $after=0 rise=$&count > /dev/null
    let level = 0
    meas tran level find $before at=$&start > /dev/null
    let last_off = 0
    if level > 0
      let last_off = 1
      let both_off = 1
      meas tran last_off when $before=0 fall=1 td=$&start > /dev/null
      meas tran both_off when $after=0 fall=1 td=$&start > /dev/null
      if both_off < last_off
        let last_off = both_off
      end
    else
      meas tran last_off when $before=0 fall=last from=0 to=$&start > /dev/null
    end
    if last_off > 0
      if start - last_off < gap_least
        let gap_least = start - last_off
      end
    end
    let count = count + 1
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
let delay_1 = 1
let delay_2 = 1
meas tran delay_1 trig v(p1) val=$&mid rise=3 targ v(p1d) val=$&mid rise=3 > /dev/null
meas tran delay_2 trig v(p2) val=$&mid rise=3 targ v(p2d) val=$&mid rise=3 > /dev/null
let delay_1_ns = 1e9*delay_1
let delay_2_ns = 1e9*delay_2
echo "rise_delay_ns = $&delay_1_ns"
echo "rise_delay_ns = $&delay_2_ns"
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

* PHASE WINDOWS
* rising to falling edge at 50 %, least over the three clean periods before the first HOLD
foreach phase 1 2
  let window_least = 1
  foreach cycle 1 2 3
    let rise_at = 0
    let fall_at = 1
    meas tran rise_at when v(p$phase)=$&mid rise=$cycle > /dev/null
    meas tran fall_at when v(p$phase)=$&mid fall=1 td=$&rise_at > /dev/null
    if fall_at - rise_at < window_least
      let window_least = fall_at - rise_at
    end
  end
  let window_ns = 1e9*window_least
  echo "p{$phase}_window_ns = $&window_ns"
end

* BOTTOM-PLATE ORDER
* Every turn-off of each delayed group over the whole run, the clock's and those that HOLD forces,
* against the last moment its early group was not off. An early group still on gives a negative margin.
foreach phase 1 2
  let margin_least = 1
  let state = full$phase le 0
  let events = rises(state)
  let count = 1
  while count <= events
    let start = 1
    meas tran start when full$phase=0 fall=$&count > /dev/null
    let level = 0
    meas tran level find early$phase at=$&start > /dev/null
    let last_off = 0
    if level > 0
      let last_off = 1
      meas tran last_off when early$phase=0 fall=1 td=$&start > /dev/null
    else
      meas tran last_off when early$phase=0 fall=last from=0 to=$&start > /dev/null
    end
    if last_off > 0
      if start - last_off < margin_least
        let margin_least = start - last_off
      end
    end
    let count = count + 1
  end
  let margin_ns = 1e9*margin_least
  echo "order_margin_ns = $&margin_ns"
end

* STROBE
* At every fall of VALID over the whole run, the p2 top plates must be off, so that amplifier 2 has
* settled on the held charge, and the p2d group must still be fully on, so that the switch on VOUT is
* still closed. The hold runs from the p2 group being off, the margin to the p2d group starting to turn
* off. A p2d group already turning off gives a negative margin.
let hold_least = 1
let strobe_least = 1
let state = strobe le 0
let events = rises(state)
let count = 1
while count <= events
  let sample = 1
  meas tran sample when strobe=0 fall=$&count > /dev/null
  let level = 0
  meas tran level find early2 at=$&sample > /dev/null
  let p2_off = 1
  if level > 0
    meas tran p2_off when early2=0 fall=1 td=$&sample > /dev/null
  else
    meas tran p2_off when early2=0 fall=last from=0 to=$&sample > /dev/null
  end
  if sample - p2_off < hold_least
    let hold_least = sample - p2_off
  end
  let level = 0
  meas tran level find full2 at=$&sample > /dev/null
  let p2d_off = 0
  if level > 0
    meas tran p2d_off when full2=0 fall=1 td=$&sample > /dev/null
  else
    meas tran p2d_off when full2=0 fall=last from=0 to=$&sample > /dev/null
  end
  if p2d_off - sample < strobe_least
    let strobe_least = p2d_off - sample
  end
  let count = count + 1
end
let hold_ns = 1e9*hold_least
let strobe_ns = 1e9*strobe_least
echo "strobe_hold_ns = $&hold_ns"
echo "strobe_margin_ns = $&strobe_ns"

* RUNTS AND MISSING PULSES
* A pulse that leaves its off level but never reaches the on level is a runt, and every p1 pulse must
* have its p1d pulse, and every p2 pulse its p2d pulse and its VALID pulse, each with its complement.
let runts = 0
let pulses = vector(9)
let index = 0
foreach line p1 p1d p2 p2d valid p1b p1db p2b p2db
  if index < 5
    let start_level = v($line) gt low
    let on_level = v($line) gt high
  else
    let start_level = v($line) lt high
    let on_level = v($line) lt low
  end
  let starts = rises(start_level)
  let ons = rises(on_level)
  let runts = runts + starts - ons
  let pulses[index] = ons
  let index = index + 1
end
let unpaired = abs(pulses[0] - pulses[1]) + abs(pulses[2] - pulses[3]) + abs(pulses[2] - pulses[4])
let unpaired = unpaired + abs(pulses[0] - pulses[5]) + abs(pulses[1] - pulses[6])
let unpaired = unpaired + abs(pulses[2] - pulses[7]) + abs(pulses[3] - pulses[8])
let p1_pulses = pulses[0]
let p2_pulses = pulses[2]
echo "p1_pulses = $&p1_pulses"
echo "p2_pulses = $&p2_pulses"
echo "runt_pulses = $&runts"
echo "unpaired_pulses = $&unpaired"

* HOLD
* In every HOLD interval each line must reach its off level and stay there until the release. The
* settling time runs from HOLD rising to the last line reaching its off level, and is longest when HOLD
* cuts p2, whose strobe and p2d then fall only after the hold.
let settle_largest = 0
let hold_ok = 1
let state = v(hold) gt mid
let events = rises(state)
let count = 1
while count <= events
  let hold_on = 1
  meas tran hold_on when v(hold)=$&mid rise=$&count > /dev/null
  let hold_off = 1
  meas tran hold_off when v(hold)=$&mid fall=1 td=$&hold_on > /dev/null
  let settled = hold_on
  foreach line p1 p1d p2 p2d valid
    let reached = hold_off
    meas tran reached when v($line)=$&low fall=last from=0 to=$&hold_off > /dev/null
    let level = 1
    let after_edge = reached + 50e-12
    meas tran level max v($line) from=$&after_edge to=$&hold_off > /dev/null
    if level > low
      let hold_ok = 0
    end
    if reached > settled
      let settled = reached
    end
  end
  foreach line p1b p1db p2b p2db
    let reached = hold_off
    meas tran reached when v($line)=$&high rise=last from=0 to=$&hold_off > /dev/null
    let level = 0
    let after_edge = reached + 50e-12
    meas tran level min v($line) from=$&after_edge to=$&hold_off > /dev/null
    if level < high
      let hold_ok = 0
    end
    if reached > settled
      let settled = reached
    end
  end
  if settled - hold_on > settle_largest
    let settle_largest = settled - hold_on
  end
  let count = count + 1
end
let settle_ns = 1e9*settle_largest
echo "hold_settle_ns = $&settle_ns"
echo "hold_ok = $&hold_ok"

* MODE LINES
* Each FSEL change must move each mode line exactly once, M250 the same way as FSEL and M500 the other
* way, from its rail to the other rail before the next change. The register powers up in whatever state
* the operating point gives, so lines that start against FSEL count as one more change at time zero,
* which the first p2d fall must correct. Any other count, sense or runt prints margins of -1000 ns, a
* skew of 1000 ns and mode_hold_ok = 0. Such a transition is found by counting, so that no measure fails.
* A change made during HOLD must leave both lines within 10 % of their rails until P2D first falls
* through 50 % after the release, and must reach the new rails before P2D next rises.
define rises_inside(x, w) floor(mean(w[1,points-1]*(x[1,points-1] - x[0,points-2] + abs(x[1,points-1] - x[0,points-2]))/2)*(points - 1) + 0.5)
let active2d = larger(v(p2d) - low, high - v(p2db))
let last_time = time[points - 1]
let state = v(fsel) gt mid
let changes = rises(state)
let state = v(fsel) le mid
let changes = changes + rises(state)
if v(fsel)[0] > mid
  let start_wrong = v(m250)[0] lt mid
else
  let start_wrong = v(m500)[0] lt mid
end
let first = 1 - start_wrong
let lines_ok = changes gt 0.5
foreach line m250 m500
  let state = v($line) gt mid
  let crossings = rises(state)
  let state = v($line) le mid
  let crossings = crossings + rises(state)
  if abs(crossings - changes - start_wrong) > 0.5
    let lines_ok = 0
  end
end

let start_least = 1
let end_least = 1
let skew_largest = 0
let hold_changes = 0
let mode_hold_ok = 1
let count = first
while count <= changes
  let change_at = 0
  if count > 0
    meas tran change_at when v(fsel)=$&mid cross=$&count > /dev/null
  end
  let next_at = last_time
  let following = count + 1
  if following <= changes
    meas tran next_at when v(fsel)=$&mid cross=$&following > /dev/null
  end
  let probe_at = change_at + 2e-9
  let level = 0
  meas tran level find v(fsel) at=$&probe_at > /dev/null
  if level > mid
    set up = m250
    set down = m500
  else
    set up = m500
    set down = m250
  end

  * one clean transition inside the window
  let inside = (time gt change_at) * (time lt next_at)
  let state = v($up) gt mid
  let faults = abs(rises_inside(state, inside) - 1)
  let state = v($up) lt mid
  let faults = faults + rises_inside(state, inside)
  let state = v($up) gt high
  let faults = faults + (rises_inside(state, inside) lt 0.5)
  let state = v($down) lt mid
  let faults = faults + abs(rises_inside(state, inside) - 1)
  let state = v($down) gt mid
  let faults = faults + rises_inside(state, inside)
  let state = v($down) lt low
  let faults = faults + (rises_inside(state, inside) lt 0.5)
  let level = high
  meas tran level find v($up) at=$&change_at > /dev/null
  let faults = faults + (level gt low)
  let level = low
  meas tran level find v($down) at=$&change_at > /dev/null
  let faults = faults + (level lt high)
  if faults > 0.5
    let lines_ok = 0
  end

  let settled = next_at
  if faults < 0.5
    let up_mid = 0
    let down_mid = 0
    meas tran up_mid when v($up)=$&mid rise=1 td=$&change_at > /dev/null
    meas tran down_mid when v($down)=$&mid fall=1 td=$&change_at > /dev/null
    let up_leave = 0
    let down_leave = 0
    meas tran up_leave when v($up)=$&low rise=last from=$&change_at to=$&up_mid > /dev/null
    meas tran down_leave when v($down)=$&high fall=last from=$&change_at to=$&down_mid > /dev/null
    let leave = smaller(up_leave, down_leave)
    let up_reach = 0
    let down_reach = 0
    meas tran up_reach when v($up)=$&high rise=1 td=$&up_mid > /dev/null
    meas tran down_reach when v($down)=$&low fall=1 td=$&down_mid > /dev/null
    let settled = larger(up_reach, down_reach)

    * start against the p2d group
    let level = 0
    meas tran level find active2d at=$&leave > /dev/null
    let p2d_off = next_at
    if level > 0
      meas tran p2d_off when active2d=0 fall=1 td=$&leave > /dev/null
    else
      meas tran p2d_off when active2d=0 fall=last from=0 to=$&leave > /dev/null
    end
    if leave - p2d_off < start_least
      let start_least = leave - p2d_off
    end

    * end against the p1 early group
    let level = 0
    meas tran level find early1 at=$&settled > /dev/null
    let p1_on = 0
    if level > 0
      meas tran p1_on when early1=0 rise=last from=0 to=$&settled > /dev/null
    else
      meas tran p1_on when early1=0 rise=1 td=$&settled > /dev/null
    end
    if p1_on - settled < end_least
      let end_least = p1_on - settled
    end

    if abs(up_mid - down_mid) > skew_largest
      let skew_largest = abs(up_mid - down_mid)
    end
  end

  * change made during HOLD
  let level = 0
  meas tran level find v(hold) at=$&change_at > /dev/null
  if level > mid
    let hold_changes = hold_changes + 1
    let release = 0
    let edge = 0
    let reopen = 0
    meas tran release when v(hold)=$&mid fall=1 td=$&change_at > /dev/null
    meas tran edge when v(p2d)=$&mid fall=1 td=$&release > /dev/null
    meas tran reopen when v(p2d)=$&mid rise=1 td=$&edge > /dev/null
    let up_before = high
    let down_before = low
    meas tran up_before max v($up) from=$&change_at to=$&edge > /dev/null
    meas tran down_before min v($down) from=$&change_at to=$&edge > /dev/null
    if up_before > low
      let mode_hold_ok = 0
    end
    if down_before < high
      let mode_hold_ok = 0
    end
    if settled >= reopen
      let mode_hold_ok = 0
    end
  end
  let count = count + 1
end

if hold_changes < 0.5
  let mode_hold_ok = 0
end
if lines_ok < 0.5
  let start_least = -1e-6
  let end_least = -1e-6
  let skew_largest = 1e-6
  let mode_hold_ok = 0
end
let transitions = changes + start_wrong
let mode_start_ns = 1e9*start_least
let mode_end_ns = 1e9*end_least
let mode_skew_ns = 1e9*skew_largest
echo "mode_transitions = $&transitions"
echo "mode_start_margin_ns = $&mode_start_ns"
echo "mode_end_margin_ns = $&mode_end_ns"
echo "mode_skew_ns = $&mode_skew_ns"
echo "mode_hold_ok = $&mode_hold_ok"
.endc
.end
