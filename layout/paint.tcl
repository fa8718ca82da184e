drc off
snap internal

proc report {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC [cellname list self] [drc list count total]"
    foreach {rule boxes} [drc listall why] {
        set first [lindex $boxes 0]
        puts "DRC $rule: [llength $boxes], first at [expr {[lindex $first 0] / 200.0}] [expr {[lindex $first 1] / 200.0}] um"
    }
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A contact cut of 0.17 um centred at x, y, which Magic draws on both layers that it joins
proc cut {type x y} {
    rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Contacts at 0.34 um pitch along y, from y1 up while they fit below y2.
proc cuts {type x y1 y2} {
    for {set y $y1} {$y + 0.17 <= $y2 + 1e-6} {set y [expr {$y + 0.34}]} {
        cut $type $x [expr {$y + 0.085}]
    }
}

# A port pad, painted in the top cell under its label
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
