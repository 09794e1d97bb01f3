tubscf network capacitor ratios against their unit counts, both corner frequencies

.include ../cells/tubscf_sc.spice
.param vdd=1.8 vcm=0.9
.param p2_level=0 p1d_level=0 m250_level=0

VDD vdd 0 {vdd}

* PHASE AND MODE LINES THROUGH KIT CELLS
* The first state (P1 and P2D high) is no clock phase of the filter, but it joins CIN1, C5 and C7 to
* their virtual grounds with their left-hand plates still on their sources, and leaves CA alone between
* OUT1 and INN1. The second (P2 and P2D) is p2 and joins C4 and C3. The third (P1 and P1D) is p1, where
* C6 joins CA from OUT1, so C6 is read from OUT1 as the filter drives it rather than from VCM, whose
* coupling to the idle mode arrays would count against it and is no error in the filter.
VP1 p1_set 0 {(1 - p2_level) * vdd}
XP1B p1_set 0 0 vdd vdd p1b sky130_fd_sc_hd__inv_1
XP1 p1b 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_1
VP2 p2_set 0 {p2_level * vdd}
XP2B p2_set 0 0 vdd vdd p2b sky130_fd_sc_hd__inv_1
XP2 p2b 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_1
VP1D p1d_set 0 {p1d_level * vdd}
XP1DB p1d_set 0 0 vdd vdd p1db sky130_fd_sc_hd__inv_1
XP1D p1db 0 0 vdd vdd p1d sky130_fd_sc_hd__inv_1
VP2D p2d_set 0 {(1 - p1d_level) * vdd}
XP2DB p2d_set 0 0 vdd vdd p2db sky130_fd_sc_hd__inv_1
XP2D p2db 0 0 vdd vdd p2d sky130_fd_sc_hd__inv_1
VMODE mode_set 0 {m250_level * vdd}
XM500 mode_set 0 0 vdd vdd m500 sky130_fd_sc_hd__inv_1
XM250 m500 0 0 vdd vdd m250 sky130_fd_sc_hd__inv_1

* DRIVEN PORTS
VVIN vin 0 dc {vcm} ac 0
VVCM vcm 0 dc {vcm} ac 0
VOUT1 out1 0 dc {vcm} ac 0
VOUT2 out2 0 dc {vcm} ac 0

* VIRTUAL GROUNDS
VREF ref 0 {vcm}
VINN1 inn1 ref 0
VINN2 inn2 ref 0

XDUT vin vcm inn1 out1 inn2 out2 p1 p1b p1d p1db p2 p2b p2d p2db m250 m500 vdd 0 tubscf_sc

.control
set num_threads=1

define larger(a, b) (a + b + abs(a - b)) / 2
setplot new
set results = $curplot

* UNIT COUNTS AT 500 AND 250 KHZ
* fixed plus mode array, from the m= of tubscf_sc
compose count_ca values 26 39
compose count_cb values 104 349
compose count_cin1 values 35 20
compose count_c5 values 29 19
compose count_c6 values 37 22
compose count_c7 values 17 11
compose count_c4 values 61 90
compose count_c3 values 7 7

let worst = 0
let stray_worst = 0
let measured = 0

foreach mode 0 1
  alterparam m250_level=$mode
  if $mode = 0
    set label = "500k"
  else
    set label = "250k"
  end

  * TRANSFERS
  * Each port is driven alone in both states, and the current into each virtual ground is read as a
  * capacitance in fF. Each run's plot is kept in a variable named after its port and state (vin_2).
  foreach state 1 2 3
    if $state = 1
      alterparam p2_level=0
      alterparam p1d_level=0
    end
    if $state = 2
      alterparam p2_level=1
      alterparam p1d_level=0
    end
    if $state = 3
      alterparam p2_level=0
      alterparam p1d_level=1
    end
    reset
    foreach port vin vcm out1 out2
      alter @v{$port}[acmag] = 1
      ac lin 1 100k 100k
      let inn1_ff = 1e15 * imag(i(vinn1)) / (2 * pi * real(frequency))
      let inn2_ff = 1e15 * imag(i(vinn2)) / (2 * pi * real(frequency))
      set {$port}_$state = $curplot
      alter @v{$port}[acmag] = 0
    end
  end

  * RATIO ERRORS
  setplot $results
  unlet ca cb_1 cb_2 error_cin1 error_c5 error_c6 error_c7 error_c4 error_c3 stray
  let ca = {$out1_1}.inn1_ff
  let cb_1 = {$out2_1}.inn2_ff
  let cb_2 = {$out2_2}.inn2_ff
  let error_cin1 = 100 * ({$vin_1}.inn1_ff / ca * count_ca[$mode] / count_cin1[$mode] - 1)
  let error_c5 = 100 * ({$out2_1}.inn1_ff / ca * count_ca[$mode] / count_c5[$mode] - 1)
  let error_c6 = 100 * (({$out1_3}.inn1_ff - ca) / ca * count_ca[$mode] / count_c6[$mode] - 1)
  let error_c7 = 100 * ({$vin_1}.inn2_ff / cb_1 * count_cb[$mode] / count_c7[$mode] - 1)
  let error_c4 = 100 * ({$out1_2}.inn2_ff / cb_2 * count_cb[$mode] / count_c4[$mode] - 1)
  let error_c3 = 100 * ({$vin_2}.inn2_ff / cb_2 * count_cb[$mode] / count_c3[$mode] - 1)
  foreach branch cin1 c5 c6 c7 c4 c3
    unlet error
    let error = error_$branch
    echo "ratio_{$branch}_{$label}_pct = $&error"
    let measured = measured + (abs(error) >= 0)
    if abs(error) > worst
      let worst = abs(error)
    end
  end
  echo "ca_{$label}_ff = $&ca"
  echo "cb_{$label}_ff = $&cb_1"

  * STRAY TRANSFERS
  * largest transfer from a port that has no branch to that virtual ground in that state
  let stray = abs({$out1_1}.inn2_ff)
  let stray = larger(stray, abs({$vcm_1}.inn2_ff))
  let stray = larger(stray, abs({$vin_2}.inn1_ff))
  let stray = larger(stray, abs({$vcm_2}.inn1_ff))
  let stray = larger(stray, abs({$out2_2}.inn1_ff))
  let stray = larger(stray, abs({$vcm_2}.inn2_ff))
  echo "stray_{$label}_ff = $&stray"
  let stray_worst = larger(stray_worst, stray)
end

* A ratio that failed leaves the worst error out, so the row reads as not measured rather than as zero.
if measured = 12
  echo "ratio_error_pct = $&worst"
  echo "stray_ff = $&stray_worst"
else
  echo "only $&measured of 12 ratios were measured"
end
.endc

.end
