# Magic runs this file from the build folder, so the shared procedures are found beside it.
source [file join [file dirname [info script]] paint.tcl]

# 8T CELL
# The devices are painted as diffusion, poly and contacts. The column pitch is set by the latch's diffusion strip
# (2.24 um long), the row pitch by the read stack, the rails, the cross-coupling and the pull-ups between the edges.
set pitch 2.52
set row 4.41
set c [expr {$pitch / 2.0}]
load tcam_cell8t

# rails
rect metal1 0 0 $pitch 0.44         ;# VSS
rect metal1 0 1.00 $pitch 1.23      ;# ML
rect metal1 0 1.37 $pitch 1.60      ;# VSSA
rect metal1 0 1.74 $pitch 1.97      ;# WL
rect metal1 0 3.85 $pitch $row      ;# VDD

# The well tie sits 0.045 um from the cell's left edge, so the well reaches 0.2 um into the cell on the left.
rect nwell -0.20 3.30 $pitch $row

# read stack, ML at the top and VSS at the bottom
rect ndiffusion [expr {$c - 0.245}] 0.20 [expr {$c + 0.595}] 1.24
rect polysilicon [expr {$c - 0.385}] 0.465 [expr {$c + 0.725}] 0.615      ;# MRD, gate d
rect polysilicon [expr {$c - 0.375}] 0.825 [expr {$c + 1.205}] 0.975      ;# MRS, gate SL
foreach y {0.325 1.115} {
    rect locali [expr {$c - 0.265}] [expr {$y - 0.085}] [expr {$c + 0.615}] [expr {$y + 0.085}]
    foreach x {-0.10 0.45} {
        cut ndcontact [expr {$c + $x}] $y
        cut viali [expr {$c + $x}] $y
    }
}

# data gate from d, search gate to SL
rect polysilicon [expr {$c - 0.655}] 0.285 [expr {$c - 0.385}] 0.615
cut pcontact [expr {$c - 0.52}] 0.45
rect polysilicon [expr {$c + 0.935}] 0.555 [expr {$c + 1.205}] 0.885
cut pcontact [expr {$c + 1.07}] 0.72
rect locali [expr {$c + 0.985}] 0.555 [expr {$c + 1.155}] 0.885
cut viali [expr {$c + 1.07}] 0.72
rect metal1 [expr {$c - 0.16}] 0.59 [expr {$c + 1.215}] 0.85
rect m2contact [expr {$c - 0.13}] 0.59 [expr {$c + 0.13}] 0.85
rect metal2 [expr {$c - 0.13}] 0.56 [expr {$c + 0.13}] 0.88

# The match line dips below VSS after a miss, so every cell has a tie beside its read-stack drain.
rect psubstratepdiff [expr {$c - 1.12}] 0 [expr {$c - 0.84}] 1.21
rect locali [expr {$c - 1.065}] 0.16 [expr {$c - 0.895}] 1.17
cuts psubstratepcontact [expr {$c - 0.98}] 0.24 1.09
cut viali [expr {$c - 0.98}] 0.325

# latch diffusion: BL, access, d, pull-down, VSSA, pull-down, db, access, BLB
rect ndiffusion [expr {$c - 1.12}] 2.13 [expr {$c + 1.12}] 2.55
rect ndiffusion [expr {$c - 0.63}] 2.13 [expr {$c + 0.63}] 2.68
rect pdiffusion [expr {$c - 0.645}] 3.755 [expr {$c + 0.645}] 4.175

# VSSA down to its rail, VDD up to its rail
cut ndcontact $c 2.34
rect locali [expr {$c - 0.085}] 1.40 [expr {$c + 0.085}] 2.505
cut viali $c 1.485
cut pdcontact $c 3.965
rect locali [expr {$c - 0.165}] 3.88 [expr {$c + 0.165}] 4.05
cut viali $c 3.965

# n-well tie
rect nsubstratendiff [expr {$c - 1.215}] 3.755 [expr {$c - 0.925}] 4.175
cut nsubstratencontact [expr {$c - 1.07}] 3.965
rect locali [expr {$c - 1.155}] 3.80 [expr {$c - 0.985}] 4.13
cut viali [expr {$c - 1.07}] 3.965

# latch halves, drawn on the left and mirrored about the cell's centre
foreach side {-1 1} {
    proc at {x} "expr {$c + $side * \$x}"
    proc span {layer x1 y1 x2 y2} {
        set a [at $x1]
        set b [at $x2]
        rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    }

    # access device, gate to WL
    span polysilicon 0.855 1.69 0.705 2.68
    span polysilicon 0.995 1.69 0.725 2.02
    cut pcontact [at 0.86] 1.855
    span locali 0.945 1.69 0.775 2.02
    cut viali [at 0.86] 1.855

    # bit line contact
    cut ndcontact [at 0.995] 2.34
    span locali 1.16 2.255 0.83 2.425
    cut viali [at 0.995] 2.34
    span metal1 1.155 2.18 0.835 2.50
    span m2contact 1.125 2.21 0.865 2.47
    span metal2 1.125 2.18 0.865 2.50

    # inverter: pull-down and high-Vt pull-up on one gate
    span polysilicon 0.38 2.00 0.23 4.305
    span pfethvt 0.38 3.755 0.23 4.175

    # storage node from the access device to the pull-up
    cut ndcontact [at 0.52] 2.34
    cut pdcontact [at 0.52] 3.965
    span locali 0.605 2.175 0.435 4.13
}
rename at {}
rename span {}

# d also reaches down to the data gate
rect locali [expr {$c - 0.605}] 0.285 [expr {$c - 0.435}] 2.255

# cross-coupling at two heights: d to the right gate, db to the left gate
rect polysilicon $c 2.82 [expr {$c + 0.33}] 3.09
cut pcontact [expr {$c + 0.165}] 2.955
rect locali [expr {$c + 0.08}] 2.79 [expr {$c + 0.25}] 3.12
rect locali [expr {$c - 0.605}] 2.87 [expr {$c + 0.25}] 3.04
rect polysilicon [expr {$c - 0.33}] 3.30 $c 3.57
cut pcontact [expr {$c - 0.165}] 3.435
rect locali [expr {$c - 0.25}] 3.27 [expr {$c - 0.08}] 3.60
rect locali [expr {$c - 0.25}] 3.35 [expr {$c + 0.605}] 3.52

# columns, at the least width away from their vias
rect metal2 [expr {$c - 1.065}] 0 [expr {$c - 0.925}] $row    ;# BL
rect metal2 [expr {$c - 0.07}] 0 [expr {$c + 0.07}] $row      ;# SL
rect metal2 [expr {$c + 0.925}] 0 [expr {$c + 1.065}] $row    ;# BLB

save tcam_cell8t
report

# ML_SENSE
# Its n-well is on VDDP and starts 1.27 um right of the cell row's VDD well, the n-well spacing.
set sense 4.70
load ml_sense

rect metal1 0 0 $sense 0.44                  ;# VSS
rect metal1 0 1.00 4.285 1.23                ;# ML
rect metal1 0.30 3.91 $sense $row            ;# VDDP
rect metal1 0.70 3.48 4.51 3.71              ;# MISS
rect nwell 1.27 1.50 $sense $row

# sense pull-down, gate on ML
rect ndiffusion 0.28 0.24 1.00 0.66
rect polysilicon 0.565 0.11 0.715 1.10
rect polysilicon 0.365 0.77 0.715 1.10
cut pcontact 0.50 0.935
rect locali 0.415 0.77 0.585 1.10
cut viali 0.50 0.935
rect metal1 0.355 0.82 0.645 1.23
cut ndcontact 0.425 0.365
rect locali 0.34 0.20 0.51 0.53
cut viali 0.425 0.365
rect metal1 0.28 0 0.57 0.48
cut ndcontact 0.855 0.365
rect locali 0.77 0.20 0.94 3.68
cut viali 0.855 3.595
rect psubstratepdiff 1.27 0.16 1.56 0.66
cut psubstratepcontact 1.415 0.365
rect locali 1.33 0.20 1.50 0.53
cut viali 1.415 0.365
rect metal1 1.27 0 1.56 0.48

# precharge and keeper: ML, precharge, VDDP, keeper, ML
rect pdiffusion 1.51 1.90 2.19 2.90
rect pdiffusion 2.19 1.90 3.53 2.32
rect polysilicon 1.775 1.77 1.925 3.385
rect polysilicon 1.435 3.055 1.925 3.385
cut pcontact 1.60 3.22
rect locali 1.515 3.055 1.685 3.385
cut viali 1.60 3.22
rect metal1 1.40 3.105 1.80 3.335             ;# PCH_N
rect polysilicon 2.265 1.77 3.265 2.87
cut pcontact 2.765 2.705
rect locali 2.68 2.54 2.85 3.71
cut viali 2.765 3.595
cuts pdcontact 1.635 1.98 2.60
rect locali 1.55 1.03 1.72 2.57
cut viali 1.635 1.115
cuts pdcontact 2.065 1.98 2.86
rect locali 1.98 1.90 2.15 4.11
cut viali 2.065 4.025
cut pdcontact 3.405 2.11
rect locali 3.32 1.03 3.49 2.275
cut viali 3.405 1.115

# sense pull-up, gate on ML
rect pdiffusion 3.80 1.90 4.48 3.90
rect polysilicon 4.065 1.29 4.215 4.03
rect polysilicon 4.005 1.29 4.275 1.62
cut pcontact 4.14 1.455
rect locali 4.055 1.29 4.225 1.62
cut viali 4.14 1.455
rect metal1 3.995 1.00 4.285 1.57
cuts pdcontact 3.925 1.98 3.80
rect locali 3.84 1.90 4.01 4.11
cut viali 3.925 4.025
cuts pdcontact 4.355 1.98 3.80
rect locali 4.27 1.90 4.44 3.71
cut viali 4.355 3.595

# VDDP well tie
rect nsubstratendiff 2.32 3.86 3.45 4.19
rect locali 2.36 3.94 3.41 4.11
foreach x {2.525 2.885 3.245} {
    cut nsubstratencontact $x 4.025
    cut viali $x 4.025
}
save ml_sense
report

# WORD
load tcam_word
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k * $pitch}]
    getcell tcam_cell8t child 0 0 parent ${x}um 0
    identify cell$k
}
set end [expr {16 * $pitch}]
getcell ml_sense child 0 0 parent ${end}um 0
identify sense

# Word ports at the row's two ends. A word placed in a stack has its own rows, and the middle one is flipped.
proc rails {suffix {place 0}} {
    global row end
    foreach {name x1 y1 x2 y2} [list \
        VSS 0 0 0.6 0.44 \
        ML$suffix 0 1.00 0.6 1.23 \
        VSSA 0 1.37 0.6 1.60 \
        WL$suffix 0 1.74 0.6 1.97 \
        VDD 0 3.85 0.6 $row \
        VDDP [expr {$end + 2.0}] 3.91 [expr {$end + 2.6}] $row \
        PCH_N$suffix [expr {$end + 1.40}] 3.105 [expr {$end + 1.80}] 3.335 \
        MISS$suffix [expr {$end + 2.0}] 3.48 [expr {$end + 2.6}] 3.71] {
        if {$place == 1} {
            pin $name metal1 $x1 [expr {2 * $row - $y2}] $x2 [expr {2 * $row - $y1}]
        } else {
            pin $name metal1 $x1 [expr {$y1 + $place * $row}] $x2 [expr {$y2 + $place * $row}]
        }
    }
}

# Column ports at the top of the word, or of the stack.
proc columns {top} {
    global pitch c
    for {set digit 0} {$digit < 8} {incr digit} {
        foreach half {A B} sl [list SL$digit SLB$digit] {
            set x [expr {(2 * $digit + ($half eq "B")) * $pitch + $c}]
            pin BL$half$digit metal2 [expr {$x - 1.065}] [expr {$top - 0.6}] [expr {$x - 0.925}] $top
            pin $sl metal2 [expr {$x - 0.07}] [expr {$top - 0.6}] [expr {$x + 0.07}] $top
            pin BLN$half$digit metal2 [expr {$x + 0.925}] [expr {$top - 0.6}] [expr {$x + 1.065}] $top
        }
    }
}

rails {}
columns $row
save tcam_word
report

# STACK OF THREE WORDS
# The middle word is flipped, so it shares VDD with the word below and VSS with the word above.
load tcam_word_stack
getcell tcam_word child 0 0 parent 0 0
identify word0
getcell tcam_word child 0 0 parent 0 ${row}um
identify word1
upsidedown
getcell tcam_word child 0 0 parent 0 [expr {2 * $row}]um
identify word2

# Supplies lie in pieces, one a shared edge, that the level above joins.
foreach word {0 1 2} {
    rails $word $word
}
columns [expr {3 * $row}]
save tcam_word_stack
report

writeall force
load tcam_word
gds write tcam_word.gds
load tcam_word_stack
gds write tcam_word_stack.gds
quit -noprompt
