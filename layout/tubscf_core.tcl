source [file join [file dirname [info script]] draw.tcl]

# AMPLIFIER

proc amplifier {ax ay} {
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8_lvt

    # Channel buses and rows, relative to the block
    set y_vss 1.4; set y_tail 2.2; set y_x 3.0; set y_n1 3.8
    set y_pair 7.1
    set y_inn 10.8; set y_vcm 11.6
    set y_p1_vdd 19.0; set y_p1_n1 19.8; set y_p1_x 20.6
    set y_mirror 31.4
    set y_out 42.6; set y_p2_vdd 43.4
    set y_stage 54.2

    set x_n1 8.5; set x_x 11.635; set x_tail 15.0; set x_out 19.0
    set x_rc 27.5; set y_rc 8.3
    set x_cc 60.0; set y_cc1 12.0; set y_cc2 36.0

    # INPUT PAIR, ABBA ABBA WITH DUMMIES
    set pattern {D A B B A A B B A D}
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$ax + 3.0 + 2.2 * $i}]
        set y [expr {$ay + $y_pair}]
        set kind [lindex $pattern $i]
        if {$kind eq "D"} {
            dummy $nfet 5 1 $x $y [expr {$ay + $y_vss}]
            continue
        }
        device $nfet 5 1 1 $x $y
        set drain [expr {$kind eq "A" ? $y_n1 : $y_x}]
        set gate [expr {$kind eq "A" ? $y_inn : $y_vcm}]
        drop [column $x 1 1 0] [expr {$y - 2.5}] [expr {$ay + $y_tail}]
        drop [column $x 1 1 1] [expr {$y - 2.5}] [expr {$ay + $drain}]
        rect m1 [expr {$x - 0.15}] [expr {$y + 2.66}] [expr {$x + 0.15}] [expr {$ay + $gate}]
        via1 $x [expr {$ay + $gate}]
    }
    hbus [expr {$ax + 0.1}] [expr {$ax + 23.9}] [expr {$ay + $y_vss}]
    via1 [expr {$ax + 0.3}] [expr {$ay + $y_vss}]
    hbus [expr {$ax + 2.0}] [expr {$ax + 23.9}] [expr {$ay + $y_tail}]
    hbus [expr {$ax + 2.0}] [expr {$ax + $x_rc + 0.3}] [expr {$ay + $y_x}]
    hbus [expr {$ax + 2.0}] [expr {$ax + 23.9}] [expr {$ay + $y_n1}]
    hbus [expr {$ax + 2.0}] [expr {$ax + 23.9}] [expr {$ay + $y_inn}]
    ring $ax $ay [expr {$ax + 30.0}] [expr {$ay + 16.6}] p

    # NULLING RESISTOR
    passive sky130_fd_pr__res_high_po_1p41 {l 8.95 guard 0} [expr {$ax + $x_rc}] [expr {$ay + $y_rc}]
    via1 [expr {$ax + $x_rc}] [expr {$ay + $y_x}]
    set x [expr {$ax + $x_rc}]
    set y_z [expr {$ay + $y_rc + 5.5}]
    via1 $x $y_z
    rect m2 [expr {$x - 0.165}] $y_z [expr {$x + 0.165}] [expr {$y_z + 0.6}]
    via2 $x [expr {$y_z + 0.6}]
    rect m3 [expr {$x - 0.25}] [expr {$y_z + 0.35}] [expr {$x + 0.25}] [expr {$y_z + 1.45}]
    set y_z [expr {$y_z + 1.2}]
    via3 $x $y_z
    rect m4 [expr {$ax + $x_rc - 0.3}] [expr {$y_z - 0.3}] [expr {$ax + $x_cc - 10.0}] [expr {$y_z + 0.3}]

    # COMPENSATION CAPACITOR, TWO HALVES
    foreach y_cc [list $y_cc1 $y_cc2] {
        passive sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} [expr {$ax + $x_cc}] [expr {$ay + $y_cc}]
    }
    rect m3 [expr {$ax + $x_cc - 12.73}] [expr {$ay + $y_cc1 - 11.2}] [expr {$ax + $x_cc - 11.83}] [expr {$ay + $y_cc2 + 11.2}]
    rect m4 [expr {$ax + $x_cc - 2.0}] [expr {$ay + $y_cc1 + 9.8}] [expr {$ax + $x_cc + 2.0}] [expr {$ay + $y_cc2 - 9.8}]

    # MIRROR LOAD, INTERDIGITATED WITH DUMMIES
    set pattern {D A B A B B A B A D}
    set y [expr {$ay + $y_mirror}]
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$ax + 3.0 + 2.2 * $i}]
        set kind [lindex $pattern $i]
        if {$kind eq "D"} {
            dummy $pfet 20 1 $x $y [expr {$ay + $y_p1_vdd}]
            continue
        }
        device $pfet 20 1 1 $x $y
        set drain [expr {$kind eq "A" ? $y_p1_n1 : $y_p1_x}]
        drop [column $x 1 1 0] [expr {$y - 10.0}] [expr {$ay + $y_p1_vdd}]
        drop [column $x 1 1 1] [expr {$y - 10.0}] [expr {$ay + $drain}]
    }
    strap [expr {$ax + 4.72}] [expr {$ax + 21.08}] $y 20
    hbus [expr {$ax + 0.1}] [expr {$ax + 23.9}] [expr {$ay + $y_p1_vdd}]
    via1 [expr {$ax + 0.3}] [expr {$ay + $y_p1_vdd}]
    hbus [expr {$ax + 2.0}] [expr {$ax + 23.9}] [expr {$ay + $y_p1_n1}]
    hbus [expr {$ax + 2.0}] [expr {$ax + 23.9}] [expr {$ay + $y_p1_x}]
    set y_n1_gate [strap_y $y 20]

    # SECOND STAGE, 28 FINGERS WITH DUMMIES
    set y [expr {$ay + $y_stage}]
    set x [expr {$ax + 22.6}]
    device $pfet 20 1 28 $x $y
    for {set i 0} {$i <= 28} {incr i} {
        set bus [expr {$i % 2 ? $y_out : $y_p2_vdd}]
        drop [column $x 1 28 $i] [expr {$y - 10.0}] [expr {$ay + $bus}]
    }
    strap [expr {$ax + 4.705}] [expr {$ax + 40.495}] $y 20
    foreach x [list [expr {$ax + 3.0}] [expr {$ax + 42.2}]] {
        dummy $pfet 20 1 $x $y [expr {$ay + $y_p2_vdd}]
    }
    hbus [expr {$ax + 2.0}] [expr {$ax + $x_cc - 12.1}] [expr {$ay + $y_out}]
    via2 [expr {$ax + $x_cc - 12.28}] [expr {$ay + $y_out}]
    hbus [expr {$ax + 0.1}] [expr {$ax + 43.5}] [expr {$ay + $y_p2_vdd}]
    via1 [expr {$ax + 0.3}] [expr {$ay + $y_p2_vdd}]
    set y_x_gate [strap_y $y 20]
    tap_strip [expr {$ax + 0.6}] [expr {$ax + 44.4}] [expr {$ay + 42.3}] n
    ring $ax [expr {$ay + 17.6}] [expr {$ax + 45.0}] [expr {$ay + 66.0}] n

    # VERTICAL NETS
    vline [expr {$ax + $x_n1}] [expr {$ay + $y_n1 - 0.2}] [expr {$y_n1_gate - 0.4}]
    foreach y [list [expr {$ay + $y_n1}] [expr {$ay + $y_p1_n1}]] { via2 [expr {$ax + $x_n1}] $y }
    strap_to_m3 [expr {$ax + $x_n1}] $y_n1_gate
    vline [expr {$ax + $x_x}] [expr {$ay + $y_x - 0.2}] [expr {$y_x_gate - 0.4}]
    foreach y [list [expr {$ay + $y_x}] [expr {$ay + $y_p1_x}]] { via2 [expr {$ax + $x_x}] $y }
    strap_to_m3 [expr {$ax + $x_x}] $y_x_gate
    via2 [expr {$ax + $x_tail}] [expr {$ay + $y_tail}]
    via2 [expr {$ax + $x_out}] [expr {$ay + $y_out}]
}

# BIAS ARRAY

# Unit fingers of the tails (T), the sinks (O) and the bias diode (B) on
# NBIAS, 7 rows of 29 with a dummy at each row end and one in the middle.
# The kinds are spread over the first half by error diffusion, the two
# amplifiers take turns 1 2 2 1 within each kind, and the second half is the
# point reflection of the first with the amplifiers exchanged. Every device's
# centroid then lies within 0.05 um of the middle of the array.
proc bias_pattern {} {
    set kinds {T O B}
    set counts {22 77 2}
    set placed {0 0 0}
    set half {}
    for {set slot 0} {$slot < 101} {incr slot} {
        set best 0
        set best_lag -1e9
        foreach index {0 1 2} {
            set lag [expr {[lindex $counts $index] * ($slot + 1) / 101.0 - [lindex $placed $index]}]
            if {$lag > $best_lag} { set best $index; set best_lag $lag }
        }
        set kind [lindex $kinds $best]
        set turn [lindex {1 2 2 1} [expr {[lindex $placed $best] % 4}]]
        lappend half [expr {$kind eq "B" ? "B" : "$kind$turn"}]
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set mirror {}
    foreach label [lreverse $half] {
        lappend mirror [string map {1 2 2 1} $label]
    }
    return [concat $half D $mirror]
}

proc bias_array {x0 y0 x_nb1 x_nb2 x_taps} {
    set nfet sky130_fd_pr__nfet_01v8_lvt
    set order {VSS B T1 O1 T2 O2}
    set pattern [bias_pattern]
    for {set row 0} {$row < 7} {incr row} {
        set y [expr {$y0 - 8.2 * $row}]
        foreach net $order offset {0 1 2 3 4 5} {
            set bus($net) [expr {$y - 2.0 - 0.8 * $offset}]
        }
        dummy $nfet 2 2 $x0 $y $bus(VSS)
        dummy $nfet 2 2 [expr {$x0 + 96.0}] $y $bus(VSS)
        for {set col 0} {$col < 29} {incr col} {
            set x [expr {$x0 + 3.2 * ($col + 1)}]
            set kind [lindex $pattern [expr {29 * $row + $col}]]
            if {$kind eq "D"} {
                dummy $nfet 2 2 $x $y $bus(VSS)
                set gap $x
                continue
            }
            device $nfet 2 2 1 $x $y
            drop [column $x 2 1 0] [expr {$y - 1.0}] $bus(VSS)
            drop [column $x 2 1 1] [expr {$y - 1.0}] $bus($kind)
        }
        if {[info exists gap]} {
            strap [expr {$x0 + 3.2 - 0.98}] [expr {$gap - 3.2 + 0.98}] $y 2
            strap [expr {$gap + 3.2 - 0.98}] [expr {$x0 + 92.8 + 0.98}] $y 2
            unset gap
        } else {
            strap [expr {$x0 + 3.2 - 0.98}] [expr {$x0 + 92.8 + 0.98}] $y 2
        }
        foreach x [list $x_nb1 $x_nb2] {
            strap_to_m3 $x [strap_y $y 2]
            via2 $x $bus(B)
        }
        tap_strip 8.6 [expr {$x0 + 98.0}] [expr {$y - 2.1}] p
        foreach net $order {
            hbus [lindex $x_taps 0] [expr {$x0 + 97.0}] $bus($net)
        }
        via1 [expr {[lindex $x_taps 0] + 0.2}] $bus(VSS)
        foreach net {T1 O1 T2 O2} x [lrange $x_taps 1 end] {
            via2 $x $bus($net)
        }
    }
    foreach x [list $x_nb1 $x_nb2] {
        vline $x [expr {$bus(B) - 0.2}] [expr {[strap_y $y0 2] - 0.4}]
    }
    foreach net {T1 O1 T2 O2} x [lrange $x_taps 1 end] {
        set bottom($net) [expr {$bus($net) - 0.2}]
    }
    return [array get bottom]
}

# TOP CELL

load tubscf_core

amplifier 0.0 0.0
amplifier 76.0 0.0

set x0 26.0
set y0 -4.0
array set bottom [bias_array $x0 $y0 [expr {$x0 + 4.8}] [expr {$x0 + 91.2}] {8.1 15.0 19.0 91.0 95.0}]
ring 8.0 -61.0 131.0 -1.4 p

# Tails and outputs run down from each amplifier to every row of the array
vline 15.0 $bottom(T1) 2.4
vline 19.0 $bottom(O1) 42.8
vline 91.0 $bottom(T2) 2.4
vline 95.0 $bottom(O2) 42.8

# BIAS RESISTOR
passive sky130_fd_pr__res_high_po_1p41 {l 3 guard 0} 127.5 -9.3
hbus 122.0 127.8 -6.8
via1 127.5 -6.8
via1 127.5 -11.8
hbus 127.3 134.0 -11.8

# SUPPLY STRAPS BETWEEN RINGS
rect m1 44.0 65.4 77.0 66.0
foreach x {10.0 80.0} { rect m1 $x -1.7 [expr {$x + 1.0}] 0.3 }

# COMMON-MODE LINE TO BOTH PAIRS
rect m2 2.0 11.4 99.5 11.8

# PORTS
label_port VCM m2 2.0 11.4 4.0 11.8
label_port INN1 m2 2.0 10.6 4.0 11.0
label_port OUT1 m2 2.0 42.4 4.0 42.8
label_port INN2 m2 78.0 10.6 80.0 11.0
label_port OUT2 m2 78.0 42.4 80.0 42.8
label_port IBIAS m2 132.0 -12.0 134.0 -11.6
label_port VDD m1 20.0 65.4 22.0 66.0
label_port VSS m1 20.0 -61.0 22.0 -60.4

writeall force
gds write tubscf_core.gds
quit -noprompt
