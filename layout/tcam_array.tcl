# Magic runs this file from the build folder, so the shared procedures are found beside it.
source [file join [file dirname [info script]] paint.tcl]

# Via from metal1 to metal2 with the pads that both layers need
proc via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

set pitch 2.52
set row 4.41
set c [expr {$pitch / 2.0}]
set end [expr {16 * $pitch}]
set dummy_x -4.52       ;# left edge of the dummy column
set tie_height 2.36
set tie_y [expr {16 * $row}]
set replica_y [expr {$tie_y + $tie_height}]

# Metal2 strap columns between the dummy column and digit 0, and over the sense column
set vss_x -1.60
set vssa_x -1.00
set vdd_x -0.40
set pch_x [expr {$end + 1.60}]
set vddp_x [expr {$end + 3.60}]

# DUMMY SEARCH DEVICE
# The cell's read stack with its data gate left out. Drain and source both go to VSS, the drain through the
# match-line stub and the substrate tie's local interconnect. x0 is the left edge of a cell column.
proc dummy_device {x0 y0} {
    global pitch c
    set x [expr {$x0 + $c}]
    rect metal1 $x0 $y0 [expr {$x0 + $pitch}] [expr {$y0 + 0.44}]                   ;# VSS
    rect metal1 $x0 [expr {$y0 + 1.00}] [expr {$x0 + 2.38}] [expr {$y0 + 1.23}]       ;# ML stub

    rect ndiffusion [expr {$x - 0.245}] [expr {$y0 + 0.20}] [expr {$x + 0.595}] [expr {$y0 + 1.24}]
    rect polysilicon [expr {$x - 0.375}] [expr {$y0 + 0.825}] [expr {$x + 1.205}] [expr {$y0 + 0.975}]
    foreach y {0.325 1.115} {
        set y [expr {$y0 + $y}]
        rect locali [expr {$x - 0.265}] [expr {$y - 0.085}] [expr {$x + 0.615}] [expr {$y + 0.085}]
        foreach dx {-0.10 0.45} {
            cut ndcontact [expr {$x + $dx}] $y
            cut viali [expr {$x + $dx}] $y
        }
    }

    # gate to the search line
    rect polysilicon [expr {$x + 0.935}] [expr {$y0 + 0.555}] [expr {$x + 1.205}] [expr {$y0 + 0.885}]
    cut pcontact [expr {$x + 1.07}] [expr {$y0 + 0.72}]
    rect locali [expr {$x + 0.985}] [expr {$y0 + 0.555}] [expr {$x + 1.155}] [expr {$y0 + 0.885}]
    cut viali [expr {$x + 1.07}] [expr {$y0 + 0.72}]
    rect metal1 [expr {$x - 0.16}] [expr {$y0 + 0.59}] [expr {$x + 1.215}] [expr {$y0 + 0.85}]
    rect m2contact [expr {$x - 0.13}] [expr {$y0 + 0.59}] [expr {$x + 0.13}] [expr {$y0 + 0.85}]
    rect metal2 [expr {$x - 0.13}] [expr {$y0 + 0.56}] [expr {$x + 0.13}] [expr {$y0 + 0.88}]

    # substrate tie
    rect psubstratepdiff [expr {$x - 1.12}] $y0 [expr {$x - 0.84}] [expr {$y0 + 1.21}]
    rect locali [expr {$x - 1.065}] [expr {$y0 + 0.16}] [expr {$x - 0.895}] [expr {$y0 + 1.17}]
    cuts psubstratepcontact [expr {$x - 0.98}] [expr {$y0 + 0.24}] [expr {$y0 + 1.09}]
    cut viali [expr {$x - 0.98}] [expr {$y0 + 0.325}]
    cut viali [expr {$x - 0.98}] [expr {$y0 + 1.115}]
}

# DUMMY CELL
# One row pitch of the dummy column. Its line has the column's bit-line tracks beside it, tied to VSS, and
# crosses a stub of its own at every rail height, all on VSS.
load tcam_dummy
dummy_device 0 0
rect locali [expr {$c - 1.065}] 0.16 [expr {$c - 0.895}] 4.295
rect metal1 0 1.37 2.38 1.60           ;# VSSA stub
rect metal1 0 1.74 2.38 1.97           ;# WL stub
rect metal1 0 3.85 2.38 $row           ;# VDD stub
foreach y {1.485 1.855 4.13} {
    cut viali [expr {$c - 0.98}] $y
}

rect metal2 [expr {$c - 1.065}] 0 [expr {$c - 0.925}] $row    ;# BL track
rect metal2 [expr {$c - 0.07}] 0 [expr {$c + 0.07}] $row      ;# dummy line
rect metal2 [expr {$c + 0.925}] 0 [expr {$c + 1.065}] $row    ;# BLB track

# The track vias sit on the VSS edge, so their metal2 pads reach it and merge with the mirrored neighbour's.
foreach x [list [expr {$c - 0.995}] [expr {$c + 0.995}]] {
    via $x 0.22
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.38
}

pin SL metal2 [expr {$c - 0.07}] 3.6 [expr {$c + 0.07}] 4.2
pin VSS metal1 0 0 0.6 0.44
save tcam_dummy
report

# TIE ROW
# Placed between the top array word and the replica, at the array's x origin. The bit-line columns and the two
# digit-0 search lines stop at its lower edge. The replica's bit lines reach down to VDDP or VSS here, and the
# dummy line turns on metal1 into the replica's SL0.
load tcam_tie
set top $tie_height
rect metal1 $dummy_x 0 [expr {$end + 4.70}] 0.44                    ;# VSS, below
rect metal1 -2.00 [expr {$top - 0.44}] [expr {$end + 4.70}] $top    ;# VSS, above
rect metal1 0 0.60 [expr {$vddp_x + 0.28}] 0.92                     ;# VDDP
rect metal1 [expr {$vddp_x + 0.48}] 0 [expr {$end + 4.70}] $top      ;# VSS, joining the two
dummy_device $dummy_x 0

# dummy line into SL0
set dummy_line [expr {$dummy_x + $c}]
rect metal2 [expr {$dummy_line - 0.07}] 0 [expr {$dummy_line + 0.07}] 1.72
rect metal1 [expr {$dummy_line - 0.16}] 1.40 [expr {$c + 0.16}] 1.72
via $dummy_line 1.56
via $c 1.56
rect metal2 [expr {$c - 0.07}] 1.56 [expr {$c + 0.07}] $top

# lines of digits 1 to 7, straight through
for {set k 2} {$k < 16} {incr k} {
    set x [expr {$k * $pitch + $c}]
    rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $top
}

# replica data: digit 0 stores 0, digits 1 to 7 store X
set to_vddp [list [expr {$c - 0.995}]]
set to_vss [list [expr {$c + 0.995}] [expr {$pitch + $c}]]
for {set k 1} {$k < 16} {incr k} {
    lappend to_vddp [expr {$k * $pitch + $c + 0.995}]
    lappend to_vss [expr {$k * $pitch + $c - 0.995}]
}
foreach x $to_vddp {
    via $x 0.76
    rect metal2 [expr {$x - 0.07}] 0.76 [expr {$x + 0.07}] $top
}
foreach x $to_vss {
    via $x [expr {$top - 0.22}]
    rect metal2 [expr {$x - 0.07}] [expr {$top - 0.22}] [expr {$x + 0.07}] $top
}

for {set k 2} {$k < 16} {incr k} {
    set digit [expr {$k / 2}]
    set name [expr {$k % 2 ? "SLB$digit" : "SL$digit"}]
    set x [expr {$k * $pitch + $c}]
    pin $name metal2 [expr {$x - 0.07}] 0.90 [expr {$x + 0.07}] 1.50
}
pin SLD metal2 [expr {$dummy_line - 0.07}] 0.90 [expr {$dummy_line + 0.07}] 1.40
pin VDDP metal1 [expr {$end + 2.0}] 0.60 [expr {$end + 2.6}] 0.92
pin VSS metal1 $dummy_x 0 [expr {$dummy_x + 0.6}] 0.44
save tcam_tie
report

# ARRAY
# Words 0 to 15 in mirrored pairs from the foot, each with its dummy cell, then the tie row and the replica.
load tcam_array
proc place {name x y flip id} {
    getcell $name child 0 0 parent ${x}um ${y}um
    if {$flip} {
        upsidedown
    }
    identify $id
}
for {set i 0} {$i < 16} {incr i} {
    place tcam_word 0 [expr {$i * $row}] [expr {$i % 2}] word$i
    place tcam_dummy $dummy_x [expr {$i * $row}] [expr {$i % 2}] dummy$i
}
place tcam_tie 0 $tie_y 0 tie
place tcam_word 0 $replica_y 0 replica

# A word rail's span in array coordinates, from its span in the word
proc span {i y1 y2} {
    global row replica_y
    if {$i eq "replica"} {
        return [list [expr {$replica_y + $y1}] [expr {$replica_y + $y2}]]
    }
    set base [expr {$i * $row}]
    if {$i % 2} {
        return [list [expr {$base + $row - $y2}] [expr {$base + $row - $y1}]]
    }
    return [list [expr {$base + $y1}] [expr {$base + $y2}]]
}
proc middle {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
}

# ROW-END STRAPS
set words {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 replica}
foreach i $words {
    lassign [span $i 0 0.44] y1 y2
    rect metal1 -2.00 $y1 0 $y2
    lassign [span $i 1.37 1.60] y1 y2
    rect metal1 [expr {$vssa_x - 0.16}] $y1 0 $y2
    via $vssa_x [middle [list $y1 $y2]]
    lassign [span $i 3.85 $row] y1 y2
    rect metal1 [expr {$vdd_x - 0.16}] $y1 0 $y2
}

# VSS at every shared VSS edge, the tie row's two edges and the foot; VDD at every shared VDD edge and the top
via $vss_x 0.22
for {set i 2} {$i <= 16} {incr i 2} {
    via $vss_x [expr {$i * $row}]
}
via $vss_x $replica_y
for {set i 1} {$i < 16} {incr i 2} {
    via $vdd_x [expr {$i * $row}]
}
via $vdd_x [expr {$replica_y + 4.13}]

set top [expr {$replica_y + $row}]
rect metal2 [expr {$vss_x - 0.16}] 0 [expr {$vss_x + 0.16}] [expr {$replica_y + 0.16}]
rect metal2 [expr {$vssa_x - 0.16}] 0 [expr {$vssa_x + 0.16}] [expr {$replica_y + 1.645}]
rect metal2 [expr {$vdd_x - 0.16}] 0 [expr {$vdd_x + 0.16}] $top

# SENSE COLUMN STRAPS
# The PCH_N stub is too narrow for a via, so its pad grows down, away from MISS.
foreach i $words {
    lassign [span $i 2.90 3.335] y1 y2
    rect metal1 [expr {$pch_x - 0.20}] $y1 [expr {$pch_x + 0.20}] $y2
    set y [expr {$y1 + ($i eq "replica" || $i % 2 == 0 ? 0.23 : 0.205)}]
    via $pch_x $y
    lassign [span $i 3.91 $row] y1 y2
    via $vddp_x [middle [list $y1 $y2]]
}
via $vddp_x [expr {$tie_y + 0.76}]

# The replica's wordline runs on through the sense column, below its keeper, to VDDP.
lassign [span replica 1.74 1.97] y1 y2
rect metal1 [expr {$end - 0.10}] $y1 $vddp_x $y2
via $vddp_x [middle [list $y1 $y2]]

rect metal2 [expr {$pch_x - 0.16}] 0 [expr {$pch_x + 0.16}] [expr {$replica_y + 3.29}]
rect metal2 [expr {$vddp_x - 0.16}] 0 [expr {$vddp_x + 0.16}] $top

# PORTS
# Columns at the foot, rows at their ends
for {set digit 0} {$digit < 8} {incr digit} {
    foreach half {A B} sl [list SL$digit SLB$digit] {
        set x [expr {(2 * $digit + ($half eq "B")) * $pitch + $c}]
        pin BL$half$digit metal2 [expr {$x - 1.065}] 0 [expr {$x - 0.925}] 0.6
        pin $sl metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.6
        pin BLN$half$digit metal2 [expr {$x + 0.925}] 0 [expr {$x + 1.065}] 0.6
    }
}
pin SLD metal2 [expr {$dummy_line - 0.07}] 0 [expr {$dummy_line + 0.07}] 0.6
pin VSS metal2 [expr {$vss_x - 0.16}] 0 [expr {$vss_x + 0.16}] 0.6
pin VSSA metal2 [expr {$vssa_x - 0.16}] 0 [expr {$vssa_x + 0.16}] 0.6
pin VDD metal2 [expr {$vdd_x - 0.16}] 0 [expr {$vdd_x + 0.16}] 0.6
pin PCH_N metal2 [expr {$pch_x - 0.16}] 0 [expr {$pch_x + 0.16}] 0.6
pin VDDP metal2 [expr {$vddp_x - 0.16}] 0 [expr {$vddp_x + 0.16}] 0.6
foreach i $words {
    set name [expr {$i eq "replica" ? "MISSR" : "MISS$i"}]
    lassign [span $i 3.48 3.71] y1 y2
    pin $name metal1 [expr {$end + 2.0}] $y1 [expr {$end + 2.6}] $y2
    if {$i ne "replica"} {
        lassign [span $i 1.74 1.97] y1 y2
        pin WL$i metal1 0 $y1 0.6 $y2
    }
}
save tcam_array
report

writeall force
foreach cell {tcam_dummy tcam_tie tcam_array} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
