# DRAWING HELPERS

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.165}] [expr {$y - 0.2}] [expr {$x + 0.165}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Horizontal bus in metal2, vertical line in metal3
proc hbus {x1 x2 y} { rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }
proc vline {x y1 y2} { rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# Tap ring of four sides, 0.6 um wide, with contacts and metal1 all round
proc ring {x1 y1 x2 y2 kind} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    } else {
        set diff psd
        set cont psc
    }
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
            [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
            [list [expr {$x2 - 0.6}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect li $a $b $c $d
        rect $cont [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect mcon [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect m1 $a $b $c $d
    }
}

# Tap strip without metal1, so that columns can pass over it to the buses
proc tap_strip {x1 x2 y kind} {
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] $x1 $y $x2 [expr {$y + 0.6}]
    rect li $x1 [expr {$y + 0.1}] $x2 [expr {$y + 0.5}]
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x1 + 0.15}] [expr {$y + 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.45}]
}

# Gate strap down to a metal3 line that ends 0.6 um short of the strap.
# Metal3 painted over a via1 comes out of Magic as a stacked via2 with too
# little metal2 around it, so the via2 is set apart and no metal3 reaches
# the via1.
proc strap_to_m3 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.165}] [expr {$y - 0.6}] [expr {$x + 0.165}] $y
    via2 $x [expr {$y - 0.6}]
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# DEVICES FROM THE KIT'S GENERATORS

# One cell per size, drawn by the generator once and then placed by reference.
# The generator's own guard ring is off because the rings below enclose whole
# arrays. With the gate contact on top only (botc 0) the generator recentres
# the cell, so the gate centre sits 0.155 um (nfet) or 0.18 um (pfet) below
# the origin.
array set made {}
proc device {model w l nf x y} {
    global made
    set key $model/$w/$l/$nf
    if {![info exists made($key)]} {
        box 0 0 0 0
        set params [dict merge [sky130::${model}_defaults] \
                [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
        magic::gencell sky130::$model scratch {*}$params
        select cell scratch
        set made($key) [instance list celldef]
        delete
    }
    set shift [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    getcell $made($key) child 0 0 parent [um $x] [um [expr {$y + $shift}]]
}

proc passive {model params x y} {
    global made
    set key $model/$params
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$model scratch {*}[dict merge [sky130::${model}_defaults] $params]
        select cell scratch
        set made($key) [instance list celldef]
        delete
    }
    getcell $made($key) child 0 0 parent [um $x] [um $y]
}

# Source and drain column i of a cell with nf fingers centred on x
proc column {x l nf i} { return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}] }

# Drop a source or drain column to its bus in the channel below the row
proc drop {x ytop ybus} {
    rect m1 [expr {$x - 0.115}] $ybus [expr {$x + 0.115}] $ytop
    via1 $x $ybus
}

# Gate strap over the top contacts, from x1 to x2, for a row of width w centred on y
proc strap {x1 x2 y w} {
    rect m1 $x1 [expr {$y + $w / 2.0 + 0.16}] $x2 [expr {$y + $w / 2.0 + 0.44}]
}
proc strap_y {y w} { return [expr {$y + $w / 2.0 + 0.3}] }

# Dummy finger: gate, source and drain all on the rail bus below
proc dummy {model w l x y ybus} {
    device $model $w $l 1 $x $y
    set left [column $x $l 1 0]
    rect m1 [expr {$left - 0.115}] [expr {$y + $w / 2.0 - 0.5}] $x [expr {$y + $w / 2.0 + 0.44}]
    foreach i {0 1} { drop [column $x $l 1 $i] [expr {$y - $w / 2.0}] $ybus }
}
