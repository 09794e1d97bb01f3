source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] tubscf_sc_columns.tcl]

# CAPACITORS AND THEIR NETS

array set bottom_net {
    CA OUT1 CAH CAH_B C6 DAMP_L C6L C6L_B CIN1 IN1_L C5 LOOP_L CIN1L CIN1L_B C5L C5L_B
    CB OUT2 CBH CBH_B C4 CPL_L C4H C4H_B C3 IN3_L C7 IN7_L C7L C7L_B D VSS
}
array set units {
    CA 26 CAH 13 C6 22 C6L 15 CIN1 20 C5 19 CIN1L 15 C5L 10
    CB 104 CBH 245 C4 61 C4H 29 C3 7 C7 11 C7L 6
}

# Amplifier 1's nets leave the array at the top, amplifier 2's at the bottom, except the plates
# that VIN drives, which all leave at the top
set nets_up {INN1 CAH_T DAMP_R C6L_T IN1_R CIN1L_T C5L_T OUT1 CAH_B DAMP_L C6L_B IN1_L LOOP_L CIN1L_B C5L_B
    IN3_L IN7_L C7L_B}

# Channel lines in metal3, nearest the array first. Top plates come up in metal4 and stop first, so
# that they cross no driven line; bottom plates come up in metal2 under them. VSS_B to VSS_F are VSS
# lines that keep the top-plate lines, and the metal4 lines of INN1 and INN2, apart from the driven
# ones. Every plate that VIN drives, amplifier 2's too, comes up to the top channel beyond INN1's
# line, and its switches stand in the upper row: VIN's coupling to INN2 would add to C3 and C7, of
# 7 and 11 units, while INN1 meets it through CIN1, of 20 or 35.
set channel_up {VSS CAH_T DAMP_R C6L_T IN1_R CIN1L_T C5L_T VSS_B
    OUT1 CAH_B DAMP_L C6L_B LOOP_L C5L_B VSS_C OUT2 VCM VSS_D INN1 VSS_E VSS_F
    IN1_L CIN1L_B IN3_L IN7_L C7L_B VIN}
set channel_down {VSS CBH_T CPL_R C4H_T IN7_R C7L_T VSS_B
    OUT2 CBH_B CPL_L C4H_B VSS_C OUT1 VCM VSS_D INN2 VSS_E VSS_F}

# PLACEMENT

# 65 columns of 11 units inside a ring of dummies. Columns are 7 um apart because rule capm.11 keeps
# unrelated metal3 1.34 um from a plate and the generator's bottom contact widens a unit to 5.86 um;
# rows are 5.6 um apart, the least that capm.11 allows.
set pitch_x 7.0
set pitch_y 5.6
set half_cols 32
set half_rows 5

# Error diffusion: each slot goes to the entry that lags its share most
proc spread {counts slots} {
    set placed {}
    dict for {name count} $counts { dict set placed $name 0 }
    set order {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        set best ""
        set best_lag -1e9
        dict for {name count} $counts {
            set lag [expr {$count * ($slot + 1.0) / $slots - [dict get $placed $name]}]
            if {$lag > $best_lag + 1e-9} { set best $name; set best_lag $lag }
        }
        lappend order $best
        dict incr placed $best
    }
    return $order
}

# Each column holds its units in pairs of rows about the middle row, so every capacitor's centroid
# lies on the middle row. An odd capacitor takes the middle row itself, and dummies fill the rest.
foreach {c net counts} $columns {
    set column_net($c) $net
    set pairs {}
    set middle D
    dict for {name count} $counts {
        if {$count % 2} { set middle $name }
        if {$count / 2} { dict set pairs $name [expr {$count / 2}] }
    }
    set used [tcl::mathop::+ 0 {*}[dict values $pairs]]
    if {$used < $half_rows} { dict set pairs D [expr {$half_rows - $used}] }
    set cell($c,0) $middle
    set r 1
    foreach name [spread $pairs $half_rows] {
        set cell($c,$r) $name
        set cell($c,[expr {-$r}]) $name
        incr r
    }
}

# Centroids, printed for the design notes
foreach name [lsort [array names units]] {
    set n 0; set sx 0.0; set sy 0.0; set cols {}
    foreach key [array names cell] {
        if {$cell($key) ne $name} continue
        lassign [split $key ,] c r
        incr n
        set sx [expr {$sx + $pitch_x * $c}]
        set sy [expr {$sy + $pitch_y * $r}]
        if {[lsearch $cols $c] < 0} { lappend cols $c }
    }
    if {$n != $units($name)} { error "$name has $n units, not $units($name)" }
    puts [format "centroid %-6s %3d units in %2d columns  x %+.3f um  y %+.3f um" \
            $name $n [llength $cols] [expr {$sx / $n}] [expr {$sy / $n}]]
}

# UNIT CELLS

# The generator draws the top-plate contact as a strip over a fifth of the plate, in the middle for a
# unit and on the right for a dummy. Offsets are from the plate centre, 0.73 um right of the generated
# cell's origin.
array set coverage {C 20 R -20}
set strip_half 0.36
array set unit_cell {}

proc unit {x y position} {
    global coverage unit_cell
    if {![info exists unit_cell($position)]} {
        box 0 0 0 0
        set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
                [list w 4 l 4 nx 1 ny 1 ccov $coverage($position)]]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch {*}$params
        select cell scratch
        set unit_cell($position) [instance list celldef]
        delete
    }
    getcell $unit_cell($position) child 0 0 parent [um [expr {$x + 0.73}]] [um $y]
}

# Bottom-plate tracks in metal2 under the plates' right-hand ends, where via2 keeps clear of the MIM
# plate: the column's first and second bottom net as far apart as the plate allows, and VSS in the
# ring's columns
array set track_dx {0 2.35 1 3.45 2 3.35}
proc plate_via {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Dummies tie their top plate to their own bottom plate
proc tie {x y right} { rect m4 [expr {$x + 1.085}] [expr {$y - 0.4}] [expr {$x + $right}] [expr {$y + 0.4}] }

# ARRAY

load tubscf_sc

set ring_cols [expr {$half_cols + 1}]
set ring_rows [expr {$half_rows + 1}]
set y_ring [expr {$pitch_y * $ring_rows}]
for {set c -$ring_cols} {$c <= $ring_cols} {incr c} {
    set x [expr {$pitch_x * $c}]
    set bottoms {}
    for {set r -$ring_rows} {$r <= $ring_rows} {incr r} {
        set y [expr {$pitch_y * $r}]
        set inner [expr {abs($c) <= $half_cols && abs($r) <= $half_rows}]
        set name [expr {$inner ? $cell($c,$r) : "D"}]
        set net $bottom_net($name)
        if {$net ne "VSS" && [lsearch $bottoms $net] < 0} { lappend bottoms $net }
        set slot [expr {$net eq "VSS" ? 2 : [lsearch $bottoms $net]}]
        if {$net ne "VSS" || abs($c) == $ring_cols} {
            plate_via [expr {$x + $track_dx($slot)}] $y
            lappend plate_ys($c,$net) $y
        }
        if {$name eq "D"} {
            # A dummy's tie reaches the VSS shield beside it, which grounds both its plates
            unit $x $y R
            tie $x $y 4.3
        } else {
            unit $x $y C
            lappend top_ys($c) $y
        }
    }
    set column_bottoms($c) $bottoms
}


# ROUTING LEVELS
set edge [expr {$y_ring + 2.0 + 1.8}]
# Lines are 1.2 um apart so that the vias of neighbouring lines keep clear of each other. The metal4
# line of INN1 or INN2 keeps 1.2 um from the metal3 lines beside it.
set previous ""
set y 0.0
foreach net $channel_up {
    set step [expr {$net eq "INN1" || $previous eq "INN1" ? 1.6 : 1.2}]
    set y [expr {$y == 0.0 ? $edge : $y + $step}]
    set level_up($net) $y
    set previous $net
}
set previous ""
set y 0.0
foreach net $channel_down {
    set step [expr {$net eq "INN2" || $previous eq "INN2" ? 1.6 : 1.2}]
    set y [expr {$y == 0.0 ? -$edge : $y - $step}]
    set level_down($net) $y
    set previous $net
}
set y_inn1 $level_up(INN1)
set y_inn2 $level_down(INN2)
set y_row_up [expr {$level_up([lindex $channel_up end]) + 1.8}]
set y_row_down [expr {$level_down([lindex $channel_down end]) - 1.8}]
proc level {net up} {
    global level_up level_down
    return [expr {$up ? $level_up($net) : $level_down($net)}]
}

# Side lines on the left, nearest the array first, and OUT2 on the right
set side_edge [expr {$pitch_x * $ring_cols + 2.2 + 1.8}]
set i 0
foreach net {VSS OUT1 VCM VIN} { set side_x($net) [expr {-$side_edge - 0.8 * $i}]; incr i }
set side_x(OUT2) [expr {$pitch_x * $ring_cols + 3.66 + 1.8}]

# Via from a metal2 line up to a metal3 line that it meets
proc track_via {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# VSS SHIELDS
# Metal4 between the columns keeps each column's top-plate track away from the neighbour's bottom-plate
# contacts. Each runs on to both VSS lines nearest the array, and the dummies' ties reach it.
for {set c -$ring_cols} {$c < $ring_cols} {incr c} {
    set x [expr {$pitch_x * $c + 4.4}]
    rect m4 [expr {$x - 0.2}] [expr {$level_down(VSS) - 0.25}] [expr {$x + 0.2}] [expr {$level_up(VSS) + 0.25}]
    via3 $x $level_up(VSS)
    via3 $x $level_down(VSS)
    lappend reach(VSS) $x
}

# TOP-PLATE TRACKS
# One metal4 track a column, over its own units only, to its channel line, or on to INN1's or INN2's
# line, which stay in metal4 throughout
foreach {c net counts} $columns {
    set x [expr {$pitch_x * $c}]
    set up [expr {[lsearch $nets_up $net] >= 0}]
    if {$up} {
        set y1 [expr {[tcl::mathfunc::min {*}$top_ys($c)] - 1.805}]
        set y2 [expr {$net eq "INN1" ? $y_inn1 + 0.4 : $level_up($net) + 0.25}]
        if {$net ne "INN1"} { via3 $x $level_up($net) }
    } else {
        set y2 [expr {[tcl::mathfunc::max {*}$top_ys($c)] + 1.805}]
        set y1 [expr {$net eq "INN2" ? $y_inn2 - 0.4 : $level_down($net) - 0.25}]
        if {$net ne "INN2"} { via3 $x $level_down($net) }
    }
    # Beyond the ring the track narrows to cross the channel lines with less overlap
    set y_in [expr {$y_ring + 2.2}]
    rect m4 [expr {$x - $strip_half}] [expr {max($y1, -$y_in)}] [expr {$x + $strip_half}] [expr {min($y2, $y_in)}]
    if {$y2 > $y_in} { rect m4 [expr {$x - 0.15}] $y_in [expr {$x + 0.15}] $y2 }
    if {$y1 < -$y_in} { rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {-$y_in}] }
    lappend reach($net) $x
}

# BOTTOM-PLATE TRACKS
# Metal2 under each column to its channel line; VSS to both channels. The plates that VIN drives stop
# under the top ring of dummies, where metal1 joins each net's columns beneath the grounded plates, and
# one riser a net climbs to its line left of the array, so that none crosses a top-plate line.
# The joiners lie 0.7 um apart with VSS between nets that no mode switch joins
set i 0
foreach net {CIN1L_B IN1_L VSS IN3_L VSS IN7_L C7L_B} {
    set y [expr {$y_ring - 2.1 + 0.7 * $i}]
    if {$net eq "VSS"} {
        lappend joiner_shields $y
    } else {
        set joiner_y($net) $y
        set joiner_x($net) [expr {-$pitch_x * $ring_cols - 3.0 - 0.5 * [llength [array names joiner_x]]}]
    }
    incr i
}
set riser_windows {}
for {set c -$ring_cols} {$c <= $ring_cols} {incr c} {
    set x0 [expr {$pitch_x * $c}]
    lappend riser_windows [list [expr {$x0 + 1.9}] [expr {$x0 + 3.8}]]
    set slot 0
    foreach net [concat $column_bottoms($c) [expr {abs($c) == $ring_cols ? "VSS" : ""}]] {
        set x [expr {$x0 + $track_dx([expr {$net eq "VSS" ? 2 : $slot}])}]
        incr slot
        set ys $plate_ys($c,$net)
        if {$net eq "VSS" && abs($c) == $ring_cols} {
            set ends {}
            foreach name {VSS VSS_B VSS_C VSS_D VSS_E VSS_F} { lappend ends $level_down($name) $level_up($name) }
            set y1 $level_down(VSS_F)
            set y2 $level_up(VSS_F)
        } elseif {$net eq "VSS"} {
            set ends [list $level_down(VSS) $level_up(VSS)]
            set y1 $level_down(VSS)
            set y2 $level_up(VSS)
        } elseif {[info exists joiner_y($net)]} {
            set ends {}
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 $joiner_y($net)
            via1 $x $y2
            lappend joined($net) $x
            set x $joiner_x($net)
        } elseif {[lsearch $nets_up $net] >= 0} {
            set ends [list $level_up($net)]
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 $level_up($net)
        } else {
            set ends [list $level_down($net)]
            set y1 $level_down($net)
            set y2 [tcl::mathfunc::max {*}$ys]
        }
        if {![info exists joiner_y($net)]} {
            rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.185}] [expr {$x + 0.1}] [expr {$y2 + 0.185}]
        } else {
            rect m2 [expr {[lindex $joined($net) end] - 0.1}] [expr {$y1 - 0.185}] \
                    [expr {[lindex $joined($net) end] + 0.1}] [expr {$y2 + 0.185}]
        }
        foreach y $ends { track_via $x $y }
        if {$net eq "VSS" && abs($c) == $ring_cols} { foreach name {VSS_B VSS_C VSS_D VSS_E VSS_F} { lappend reach($name) $x } }
        if {![info exists joiner_y($net)]} { lappend reach($net) $x }
    }
}
# The shields join the VSS riser of the ring's left column
set x_ring_vss [expr {-$pitch_x * $ring_cols + $track_dx(2)}]
foreach y $joiner_shields {
    set x [expr {$x_ring_vss - 1.0}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$pitch_x * $ring_cols}] [expr {$y + 0.15}]
    via1 $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] $x_ring_vss [expr {$y + 0.16}]
}
foreach net [array names joiner_y] {
    set x $joiner_x($net)
    set y $joiner_y($net)
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$joined($net)] + 0.15}] [expr {$y + 0.15}]
    via1 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.185}] [expr {$x + 0.1}] [expr {$level_up($net) + 0.185}]
    track_via $x $level_up($net)
    lappend reach($net) $x
}

# SWITCH ROWS

set switch_nfet sky130_fd_pr__nfet_01v8_lvt
set switch_pfet sky130_fd_pr__pfet_01v8_lvt
set switch_finger_limit {nfet 10.0 pfet 18.0}  ;# um per finger
# Each phase beside its complement, with a VSS line (S1 to S4) between pairs
set switch_bus {P1 P1B S1 P1D P1DB S2 P2 P2B S3 P2D P2DB S4 M250 M500}

# Local heights, measured from the terminal edge away from it
set switch_diff_y 0.6   ;# lower edge of every diffusion
set switch_strap_a 0.8  ;# metal2 strap of terminal A
set switch_strap_b 1.4  ;# metal2 strap of terminal B

# ROW FRAME

# A row below the array is the mirror image of one above it, so everything
# is drawn in local y (distance from y0) and turned round here.
array set switch_frame {y0 0.0 dir 1}

proc switch_y {y} {
    global switch_frame
    return [expr {$switch_frame(y0) + $switch_frame(dir) * $y}]
}

proc switch_rect {layer x1 y1 x2 y2} {
    set lower [switch_y $y1]
    set upper [switch_y $y2]
    rect $layer $x1 [expr {min($lower, $upper)}] $x2 [expr {max($lower, $upper)}]
}

proc switch_via1 {x y} { via1 $x [switch_y $y] }

proc switch_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

# DEVICES

# One cell per size, as device does in the core, but with every gate contact
# on the side away from y0 and flipped in a mirrored row. Below l = 0.26 the
# generator puts every other nfet contact at the bottom, so min_allc is
# cleared and min_effl widens the finger pitch to 0.54 um to make room for a
# full top row.
array set switch_made {}
proc switch_fet {model w nf x y} {
    global switch_made switch_frame
    set pfet [string match *pfet* $model]
    set l [expr {$pfet ? 0.35 : 0.15}]
    set key $model/$w/$nf
    if {![info exists switch_made($key)]} {
        box 0 0 0 0
        set params [dict merge [sky130::${model}_defaults] \
                [list w $w l $l nf $nf guard 0 topc 1 botc 0 min_allc 0 min_effl 0.25]]
        magic::gencell sky130::$model scratch {*}$params
        select cell scratch
        set switch_made($key) [instance list celldef]
        delete
    }
    set shift [expr {$pfet ? 0.18 : 0.155}]
    set origin [switch_y [expr {$y + $w / 2.0 + $shift}]]
    set orientation [expr {$switch_frame(dir) > 0 ? "0" : "v"}]
    getcell $switch_made($key) $orientation child 0 0 parent [um $x] [um $origin]
}

# Gate length that sets the column pitch of a device
proc switch_pitch_length {model nf} {
    if {[string match *pfet* $model]} { return 0.35 }
    return [expr {$nf > 1 ? 0.25 : 0.15}]
}

proc switch_half_width {model nf} {
    set length [switch_pitch_length $model $nf]
    return [expr {$nf * ($length + 0.29) / 2.0 + 0.145}]
}

proc switch_fingers {kind width} {
    global switch_finger_limit
    set nf [expr {int(ceil($width / [dict get $switch_finger_limit $kind] - 1e-9))}]
    set finger [expr {round(100.0 * $width / $nf) / 100.0}]
    return [list $nf $finger]
}

# Vertical tap strip, 0.6 um wide, with its metal1 carried on to a supply line
proc switch_tap {x y1 y2 kind y_line} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    switch_rect $diff $x $y1 [expr {$x + 0.6}] $y2
    switch_rect li [expr {$x + 0.1}] $y1 [expr {$x + 0.5}] $y2
    switch_rect $contact [expr {$x + 0.15}] [expr {$y1 + 0.15}] [expr {$x + 0.45}] [expr {$y2 - 0.15}]
    switch_rect mcon [expr {$x + 0.15}] [expr {$y1 + 0.15}] [expr {$x + 0.45}] [expr {$y2 - 0.15}]
    switch_rect m1 [expr {$x + 0.1}] $y1 [expr {$x + 0.5}] [expr {$y_line + 0.16}]
    switch_via1 [expr {$x + 0.3}] $y_line
}

# Gate strap over the contacts and a riser from it to the phase line
proc switch_gate_line {x_first x_last y_top x y_line} {
    switch_rect m1 [expr {$x_first - 0.145}] [expr {$y_top + 0.16}] [expr {$x_last + 0.145}] [expr {$y_top + 0.44}]
    switch_rect m1 [expr {$x - 0.15}] [expr {$y_top + 0.16}] [expr {$x + 0.15}] [expr {$y_line + 0.16}]
    switch_via1 $x $y_line
}

# TRANSMISSION GATE

# p-tap, nfet, pfet and n-tap from left to right. Terminal A is the nfet's
# first column and B the pfet's last, both run down to y0 as 0.3 um stubs.
# Returns the A and B stub x and the right edge of the nwell.
proc switch_gate {x en enb wn wp lines} {
    global switch_nfet switch_pfet switch_diff_y switch_strap_a switch_strap_b
    lassign [switch_fingers nfet $wn] nf_n finger_n
    lassign [switch_fingers pfet $wp] nf_p finger_p
    set y_diff $switch_diff_y

    set x_ndiff [expr {$x + 0.9}]
    set half_n [switch_half_width $switch_nfet $nf_n]
    set x_n [expr {$x_ndiff + $half_n}]
    set x_pdiff [expr {$x_n + $half_n + 0.7}]
    set half_p [switch_half_width $switch_pfet $nf_p]
    set x_p [expr {$x_pdiff + $half_p}]
    set x_ntap [expr {$x_p + $half_p + 0.3}]
    set x_right [expr {$x_ntap + 0.78}]

    switch_fet $switch_nfet $finger_n $nf_n $x_n $y_diff
    switch_fet $switch_pfet $finger_p $nf_p $x_p $y_diff

    # WELL AND TAPS
    switch_rect nwell [expr {$x_pdiff - 0.18}] [expr {$y_diff - 0.31}] $x_right [expr {$y_diff + $finger_p + 0.5}]
    switch_tap $x $y_diff [expr {$y_diff + $finger_n}] p [dict get $lines VSS]
    switch_tap $x_ntap $y_diff [expr {$y_diff + $finger_p}] n [dict get $lines VDD]

    # SOURCE AND DRAIN
    # The nfet columns alternate A and B from the left, and the pfet's last column is B
    set columns {}
    for {set i 0} {$i <= $nf_n} {incr i} {
        lappend columns [column $x_n [switch_pitch_length $switch_nfet $nf_n] $nf_n $i] [expr {$i % 2 ? "B" : "A"}]
    }
    for {set i 0} {$i <= $nf_p} {incr i} {
        lappend columns [column $x_p 0.35 $nf_p $i] [expr {($nf_p - $i) % 2 ? "A" : "B"}]
    }
    set span {A {} B {}}
    foreach {x_column terminal} $columns {
        set y_strap [expr {$terminal eq "A" ? $switch_strap_a : $switch_strap_b}]
        switch_via1 $x_column $y_strap
        dict lappend span $terminal $x_column
    }
    foreach terminal {A B} {
        set y_strap [expr {$terminal eq "A" ? $switch_strap_a : $switch_strap_b}]
        set xs [lsort -real [dict get $span $terminal]]
        switch_rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y_strap - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$y_strap + 0.16}]
    }

    # STUBS
    set x_a [lindex $columns 0]
    set x_b [lindex $columns end-1]
    switch_rect m1 [expr {$x_a - 0.15}] 0 [expr {$x_a + 0.15}] $switch_strap_a
    switch_rect m1 [expr {$x_b - 0.15}] 0 [expr {$x_b + 0.15}] $switch_strap_b

    # GATES TO THE PHASE LINES
    set pitch_n [expr {[switch_pitch_length $switch_nfet $nf_n] + 0.29}]
    set first [expr {$x_n - ($nf_n - 1) * $pitch_n / 2.0}]
    set last [expr {$x_n + ($nf_n - 1) * $pitch_n / 2.0}]
    switch_gate_line $first $last [expr {$y_diff + $finger_n}] $x_n [dict get $lines $en]
    set first [expr {$x_p - ($nf_p - 1) * 0.32}]
    set last [expr {$x_p + ($nf_p - 1) * 0.32}]
    switch_gate_line $first $last [expr {$y_diff + $finger_p}] $x_p [dict get $lines $enb]

    return [list $x_a $x_b $x_right]
}

# ROW

# Draws the gates of switches ({name netA netB en enb wn wp}) left to right
# from x0. With dir 1 the devices lie above y0 and the lines above them, with
# dir -1 the row is mirrored below y0. Only the A and B stubs reach y0.
# Returns terminals ({name A|B net x}), x_end, height and the y of VDD, VSS
# and each phase line. The lines are metal2, 0.4 um wide for the supplies and
# 0.32 um for the phases, and run from x0 to x_end.
proc switch_row {x0 y0 dir switches} {
    global switch_frame switch_bus switch_diff_y
    set switch_frame(y0) $y0
    set switch_frame(dir) $dir

    # LINE HEIGHTS
    set tallest 0.0
    foreach switch $switches {
        lassign $switch name net_a net_b en enb wn wp
        foreach {kind width} [list nfet $wn pfet $wp] {
            set tallest [expr {max($tallest, [lindex [switch_fingers $kind $width] 1])}]
        }
    }
    set y_top [expr {$switch_diff_y + $tallest + 0.44}]
    set lines [list VDD [expr {$y_top + 0.35}] VSS [expr {$y_top + 0.95}]]
    set index 0
    foreach name $switch_bus {
        lappend lines $name [expr {$y_top + 1.5 + 0.6 * $index}]
        incr index
    }

    # GATES
    # The first p-tap is set in by 0.2 um because its implant grows 0.125 um.
    set x [expr {$x0 + 0.2}]
    set terminals {}
    foreach switch $switches {
        lassign $switch name net_a net_b en enb wn wp
        lassign [switch_gate $x $en $enb $wn $wp $lines] x_a x_b x_right
        lappend terminals [list $name A $net_a [switch_grid $x_a]] [list $name B $net_b [switch_grid $x_b]]
        set x [expr {$x_right + 0.35}]
    }
    set x_end $x_right

    # SUPPLY AND PHASE LINES, METAL2
    foreach {name y} $lines {
        set half [expr {$name in {VDD VSS} ? 0.2 : 0.16}]
        switch_rect m2 $x0 [expr {$y - $half}] $x_end [expr {$y + $half}]
    }

    # The shields join VSS at the row's right-hand end
    set x_stitch [expr {$x_end + 0.6}]
    foreach {name y} $lines {
        if {$name ni {VSS S1 S2 S3 S4}} continue
        switch_rect m2 $x_end [expr {$y - 0.16}] [expr {$x_stitch + 0.2}] [expr {$y + 0.16}]
        via2 $x_stitch [switch_y $y]
    }
    switch_rect m3 [expr {$x_stitch - 0.2}] [expr {[dict get $lines VSS] - 0.2}] [expr {$x_stitch + 0.2}] \
            [expr {[dict get $lines S4] + 0.2}]

    set result [dict create terminals $terminals x_end [switch_grid $x_end] \
            height [switch_grid [expr {[dict get $lines M500] + 0.16}]]]
    foreach {name y} $lines {
        dict set result $name [switch_grid [switch_y $y]]
    }
    return $result
}

# THE TWO ROWS
# Amplifier 1's switches and every switch of a plate that VIN drives above the array, amplifier 2's
# other switches below it
set row_up {
    {XSCAHT CAH_T INN1 M250 M500 8 14} {XSCAHB CAH_B OUT1 M250 M500 40 72}
    {XSCAHTV CAH_T VCM M500 M250 1 2} {XSCAHBV CAH_B VCM M500 M250 1 2}
    {XS6C DAMP_R INN1 P1 P1B 3 5} {XS6D DAMP_R VCM P2 P2B 3 5}
    {XS6A DAMP_L OUT1 P1D P1DB 10 18} {XS6B DAMP_L VCM P2D P2DB 10 18}
    {XSC6LT C6L_T DAMP_R M500 M250 20 36} {XSC6LB C6L_B DAMP_L M500 M250 20 36}
    {XSC6LTV C6L_T VCM M250 M500 1 2} {XSC6LBV C6L_B VCM M250 M500 1 2}
    {XS1D IN1_R INN1 P1 P1B 5 9} {XS1C IN1_R VCM P2 P2B 10 18}
    {XSIN1A IN1_L VIN P2D P2DB 10 18} {XSIN1B IN1_L VCM P1D P1DB 10 18}
    {XSCIN1LT CIN1L_T IN1_R M500 M250 20 36} {XSCIN1LB CIN1L_B IN1_L M500 M250 20 36}
    {XSCIN1LTV CIN1L_T VCM M250 M500 1 2} {XSCIN1LBV CIN1L_B VCM M250 M500 1 2}
    {XS5A LOOP_L OUT2 P2D P2DB 10 18} {XS5B LOOP_L VCM P1D P1DB 10 18}
    {XSC5LT C5L_T IN1_R M500 M250 20 36} {XSC5LB C5L_B LOOP_L M500 M250 20 36}
    {XSC5LTV C5L_T VCM M250 M500 1 2} {XSC5LBV C5L_B VCM M250 M500 1 2}
    {XS3A IN3_L VIN P2D P2DB 10 18} {XS3B IN3_L VCM P1D P1DB 10 18}
    {XS7A IN7_L VIN P2D P2DB 10 18} {XS7B IN7_L VCM P1D P1DB 10 18}
    {XSC7LB C7L_B IN7_L M500 M250 20 36} {XSC7LBV C7L_B VCM M250 M500 1 2}
}
set row_down {
    {XSCBHT CBH_T INN2 M250 M500 20 36} {XSCBHB CBH_B OUT2 M250 M500 20 36}
    {XSCBHTV CBH_T VCM M500 M250 2 4} {XSCBHBV CBH_B VCM M500 M250 2 4}
    {XS2C CPL_R INN2 P2 P2B 25 45} {XS2D CPL_R VCM P1 P1B 25 45}
    {XS4A CPL_L OUT1 P2D P2DB 10 18} {XS4B CPL_L VCM P1D P1DB 10 18}
    {XSC4HT C4H_T CPL_R M250 M500 20 36} {XSC4HB C4H_B CPL_L M250 M500 20 36}
    {XSC4HTV C4H_T VCM M500 M250 1 2} {XSC4HBV C4H_B VCM M500 M250 1 2}
    {XS7D IN7_R INN2 P1 P1B 25 45} {XS7C IN7_R VCM P2 P2B 25 45}
    {XSC7LT C7L_T IN7_R M500 M250 20 36} {XSC7LTV C7L_T VCM M250 M500 1 2}
}
set row_x0 [expr {-$pitch_x * $ring_cols + 3.0}]
set rows {}
foreach {switches y0 dir} [list $row_up $y_row_up 1 $row_down $y_row_down -1] {
    lappend rows [switch_row $row_x0 $y0 $dir $switches]
}

# SWITCH TERMINALS
# Each stub runs on in metal1 to its channel line. Where a via would land on a bottom-plate riser it
# steps aside in metal1 first.
proc clear_x {x others} {
    global riser_windows
    foreach window $riser_windows {
        lassign $window x1 x2
        if {$x > $x1 - 0.45 && $x < $x2 + 0.45} {
            foreach candidate [lsort -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} \
                    [list [expr {$x1 - 0.5 - $x}] [expr {$x2 + 0.5 - $x}]]] {
                set x_new [expr {$x + $candidate}]
                set clear 1
                foreach other $others {
                    if {$other != $x && abs($other - $x) < abs($candidate) + 0.75 && \
                            (($other - $x) * $candidate > 0)} { set clear 0 }
                }
                if {$clear} { return $x_new }
            }
            error "no room for a via beside x = $x"
        }
    }
    return $x
}

proc terminal_to_m3 {x y_edge y {others {}}} {
    set s [expr {$y_edge > $y ? 1 : -1}]
    set y_via [expr {$y + $s * 0.6}]
    set x_via [expr {[llength $others] ? [clear_x $x $others] : $x}]
    rect m1 [expr {$x - 0.15}] [expr {min($y_edge, $y_via)}] [expr {$x + 0.15}] [expr {max($y_edge, $y_via)}]
    rect m1 [expr {min($x, $x_via) - 0.15}] [expr {$y_via - 0.16}] [expr {max($x, $x_via) + 0.15}] [expr {$y_via + 0.16}]
    via1 $x_via $y_via
    rect m2 [expr {$x_via - 0.165}] [expr {min($y, $y_via)}] [expr {$x_via + 0.165}] [expr {max($y, $y_via)}]
    via2 $x_via $y
    return $x_via
}

proc terminal_to_m4 {x y_edge y} {
    set s [expr {$y_edge > $y ? 1 : -1}]
    set y_m3 [expr {$y + $s * 0.8}]
    set x [terminal_to_m3 $x $y_edge $y_m3]
    rect m3 [expr {$x - 0.2}] [expr {min($y, $y_m3)}] [expr {$x + 0.2}] [expr {max($y, $y_m3)}]
    via3 $x $y
    return $x
}

foreach row $rows up {1 0} {
    set y_edge [expr {$up ? $y_row_up : $y_row_down}]
    set inn [expr {$up ? "INN1" : "INN2"}]
    set y_inn [expr {$up ? $y_inn1 : $y_inn2}]
    set others [lmap terminal [dict get $row terminals] { lindex $terminal 3 }]
    set risers [expr {$up ? $channel_up : $channel_down}]
    foreach terminal [dict get $row terminals] {
        lassign $terminal name side net x
        if {$net eq $inn} {
            lappend reach($net) [terminal_to_m4 $x $y_edge $y_inn]
        } else {
            set near [expr {$net in $risers ? $others : {}}]
            lappend reach_[expr {$up ? "up" : "down"}]($net) [terminal_to_m3 $x $y_edge [level $net $up] $near]
        }
    }
}

# SUPPLIES OF THE ROWS
# VDD joins the bus on the left. Each row's VSS line runs left and drops in metal1 to its channel's
# VSS line, which the left side line joins.
set x_vss [expr {$row_x0 - 2.5}]
foreach row $rows up {1 0} {
    set y [dict get $row VSS]
    rect m2 $x_vss [expr {$y - 0.2}] $row_x0 [expr {$y + 0.2}]
    set x_drop [terminal_to_m3 $x_vss $y [level VSS $up]]
    via1 $x_vss $y
    lappend reach_[expr {$up ? "up" : "down"}](VSS) $x_drop
}

# CHANNELS
foreach up {1 0} {
    set list [expr {$up ? $channel_up : $channel_down}]
    set side [expr {$up ? "up" : "down"}]
    foreach net $list {
        if {$net in {INN1 INN2}} continue
        set y [level $net $up]
        set xs {}
        if {[info exists reach($net)] && $net ni {INN1 INN2}} {
            foreach x $reach($net) { lappend xs $x }
        }
        if {[info exists reach_$side\($net)]} { lappend xs {*}[set reach_$side\($net)] }
        if {[info exists side_x($net)]} { lappend xs $side_x($net) }
        if {[llength $xs] < 2} { error "$net has nothing to join on the $side side" }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect m3 [expr {$x1 - 0.25}] [expr {$y - 0.2}] [expr {$x2 + 0.25}] [expr {$y + 0.2}]
    }
}
foreach {inn y} [list INN1 $y_inn1 INN2 $y_inn2] {
    set x1 [tcl::mathfunc::min {*}$reach($inn)]
    set x2 [tcl::mathfunc::max {*}$reach($inn)]
    rect m4 [expr {$x1 - 0.4}] [expr {$y - 0.4}] [expr {$x2 + 0.4}] [expr {$y + 0.4}]
    set port_x($inn) $x1
}

# SIDE LINES
foreach net [array names side_x] {
    set ys {-1.0 1.0}
    foreach level {level_up level_down} {
        if {[info exists ${level}($net)]} { lappend ys [set ${level}($net)] }
    }
    vline $side_x($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PHASE BUS AND VDD
# The rows' metal2 lines run on to the left, where metal3 lines beyond the side lines join the two rows,
# in the rows' order
set bus_lines {VDD P1 P1B S1 P1D P1DB S2 P2 P2B S3 P2D P2DB S4 M250 M500}
set bus_edge [expr {$side_x(VIN) - 1.6}]
set i 0
foreach name $bus_lines {
    set x [expr {$bus_edge - 0.8 * $i}]
    set ys {}
    foreach row $rows {
        set y [dict get $row $name]
        set half [expr {$name eq "VDD" ? 0.2 : 0.16}]
        rect m2 [expr {$x - 0.2}] [expr {$y - $half}] $row_x0 [expr {$y + $half}]
        via2 $x $y
        lappend ys $y
    }
    vline $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set bus_x($name) $x
    incr i
}

# PORTS
foreach name [lsearch -all -inline -not -glob $bus_lines S*] {
    label_port $name m3 [expr {$bus_x($name) - 0.2}] -1.0 [expr {$bus_x($name) + 0.2}] 1.0
}
foreach name {VIN VCM OUT1 OUT2 VSS} {
    label_port $name m3 [expr {$side_x($name) - 0.2}] -1.0 [expr {$side_x($name) + 0.2}] 1.0
}
foreach {inn y} [list INN1 $y_inn1 INN2 $y_inn2] {
    label_port $inn m4 [expr {$port_x($inn) - 0.4}] [expr {$y - 0.4}] [expr {$port_x($inn) + 0.4}] [expr {$y + 0.4}]
}

writeall force
gds write tubscf_sc.gds
quit -noprompt
