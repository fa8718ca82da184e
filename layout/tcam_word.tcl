drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a kit transistor with its gate centre at x and the bottom of its diffusion at y, in um. The generator
# centres its own outline, which depends on the gate contacts, so the diffusion is found in a throwaway copy first.
# Magic's internal unit is 5 nm here.
proc device {kind name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$kind probe {*}$args
    select cell probe
    set outline [select bbox]
    edit
    box [lindex $outline 0]i [lindex $outline 1]i [lindex $outline 2]i [lindex $outline 3]i
    select clear
    select area [expr {[string match *nfet* $kind] ? "ndiffusion" : "pdiffusion"}]
    set diffusion [select bbox]
    select top cell
    edit
    select cell probe
    delete
    set dx [expr {round($x * 200) - ([lindex $diffusion 0] + [lindex $diffusion 2]) / 2 + [lindex $outline 0]}]
    set dy [expr {round($y * 200) - [lindex $diffusion 1] + [lindex $outline 1]}]
    box ${dx}i ${dy}i ${dx}i ${dy}i
    magic::gencell sky130::$kind $name {*}$args
}

proc nfet {name x y w args} {
    device sky130_fd_pr__nfet_01v8 $name $x $y w $w l 0.15 nf 1 guard 0 topc 0 botc 0 {*}$args
}

proc pfet {kind name x y w l args} {
    device $kind $name $x $y w $w l $l nf 1 guard 0 topc 0 botc 0 {*}$args
}

# 8T CELL
set pitch 4.6
load tcam_cell8t
set mirror [expr {$pitch / 2.0}]

# rails
# ML is kept narrow and 0.24 um from VSSA, since its coupling to that rail is most of its wire load.
rect metal1 0 0 $pitch 0.48         ;# VSS
rect metal1 0 2.42 $pitch 2.62      ;# ML
rect metal1 0 2.86 $pitch 3.16      ;# VSSA
rect metal1 0 3.30 $pitch 3.60      ;# WL
rect metal1 0 5.95 $pitch 6.43      ;# VDD

# substrate and well ties
rect psubstratepdiff 0 0.07 $pitch 0.41
rect psubstratepcontact 0.3 0.155 [expr {$pitch - 0.3}] 0.325
rect locali 0.22 0.155 [expr {$pitch - 0.22}] 0.325
rect viali 0.3 0.155 [expr {$pitch - 0.3}] 0.325
rect nwell 0 4.80 $pitch 6.55
rect nsubstratendiff 0.18 6.02 [expr {$pitch - 0.18}] 6.36
rect nsubstratencontact 0.3 6.105 [expr {$pitch - 0.3}] 6.275
rect locali 0.22 6.105 [expr {$pitch - 0.22}] 6.275
rect viali 0.3 6.105 [expr {$pitch - 0.3}] 6.275

# read stack
nfet mrd 1.38 1.40 0.84
nfet mrs 2.38 1.40 0.84 botc 1
rect metal1 1.045 0.40 1.275 1.40
rect metal1 1.485 1.40 2.275 2.24
rect metal1 2.485 2.24 2.715 2.50
rect metal1 2.22 0.69 2.54 1.24
rect m2contact 2.25 0.72 2.51 0.98
rect polysilicon 1.305 2.30 1.455 3.10
rect polysilicon 1.215 3.085 1.545 3.355
rect pcontact 1.295 3.135 1.465 3.305
rect locali 1.295 3.055 1.465 3.80

# The match line dips below VSS after a miss, so a tie sits beside every read-stack drain on ML.
rect psubstratepdiff 3.10 1.40 3.60 2.24
rect psubstratepcontact 3.265 1.50 3.435 2.14
rect locali 3.265 1.42 3.435 2.22
rect viali 3.265 1.50 3.435 2.14
rect metal1 3.20 0.40 3.50 2.24

# latch, drawn as two mirrored halves
foreach side {left right} {
    set s [expr {$side eq "left" ? 1 : -1}]
    proc at {x} "expr {$mirror + $s * (\$x - $mirror)}"
    proc span {layer x1 y1 x2 y2} {
        set a [at $x1]
        set b [at $x2]
        rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
    }
    nfet max_$side [at 0.6] 3.77 0.42 botc 1
    nfet mpd_$side [at 1.6] 3.77 0.55
    pfet sky130_fd_pr__pfet_01v8_hvt mpu_$side [at 1.6] 5.30 0.42 0.15

    # bit line contact
    span metal1 0.22 3.77 0.54 4.19
    span m2contact 0.25 3.85 0.51 4.11
    # access to pull-down drain
    span metal1 0.705 3.77 1.495 4.19
    # pull-down source to VSSA
    span locali 1.735 2.925 1.905 3.80
    span viali 1.735 2.925 1.905 3.095
    # pull-up source to VDD
    span metal1 1.705 5.30 1.935 6.00
    # storage node from pull-down to pull-up
    span locali 1.295 3.75 1.465 5.32
    # inverter gate
    span polysilicon 1.525 4.32 1.675 5.30
}
rename at {}
rename span {}

# cross-coupling at two heights
rect polysilicon 1.525 4.82 2.165 5.09
rect pcontact 1.915 4.87 2.085 5.04
rect locali 1.835 4.87 3.305 5.04
rect polysilicon 2.435 4.48 3.075 4.75
rect pcontact 2.515 4.53 2.685 4.70
rect locali 1.295 4.53 2.765 4.70

# columns
rect metal2 0.22 0 0.54 6.55        ;# BL
rect metal2 2.22 0 2.54 6.55        ;# SL
rect metal2 4.06 0 4.38 6.55        ;# BLB

save tcam_cell8t

# ML_SENSE
# Its n-well is on VDDP and starts 1.4 um right of the cell row's VDD well.
load ml_sense

rect metal1 0 0 6.3 0.48
rect psubstratepdiff 0 0.07 6.3 0.41
rect psubstratepcontact 0.3 0.155 6.0 0.325
rect locali 0.22 0.155 6.08 0.325
rect viali 0.3 0.155 6.0 0.325
rect metal1 0 2.42 5.6 2.62
rect nwell 1.4 3.0 6.3 6.25
rect metal1 1.4 5.60 6.3 6.08
rect nsubstratendiff 1.66 5.67 6.04 6.01
rect nsubstratencontact 1.8 5.755 5.9 5.925
rect locali 1.72 5.755 5.98 5.925
rect viali 1.8 5.755 5.9 5.925

# sense inverter pull-down, gate on ML
nfet msn 1.0 1.40 0.42 topc 1
rect metal1 0.665 0.40 0.895 1.40
rect metal1 0.855 2.0 1.145 2.50
rect metal1 1.06 1.40 1.38 1.82
rect m2contact 1.09 1.48 1.35 1.74

# precharge, keeper and sense pull-up
pfet sky130_fd_pr__pfet_01v8 mpc 2.4 3.30 1.0 0.15 botc 1
pfet sky130_fd_pr__pfet_01v8 mkp 3.85 3.30 0.42 1.0 topc 1
pfet sky130_fd_pr__pfet_01v8 msp 5.3 3.30 2.0 0.15 botc 1
rect metal1 2.62 3.30 3.32 3.72
rect metal1 2.85 2.50 3.32 3.72
rect metal1 5.155 2.50 5.445 3.00
rect metal1 2.065 4.20 2.295 5.70
rect metal1 4.38 3.30 5.195 3.72
rect metal1 4.965 5.20 5.195 5.70

# MISS from the sense pull-up and keeper gate down to the pull-down
rect metal1 5.36 3.88 5.68 4.20
rect m2contact 5.39 3.91 5.65 4.17
rect metal1 3.69 3.88 4.01 4.20
rect m2contact 3.72 3.91 3.98 4.17
rect metal2 1.06 3.88 5.68 4.20
rect metal2 1.06 1.40 1.38 4.20
save ml_sense

# WORD
load tcam_word
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k * $pitch}]
    box ${x}um 0 ${x}um 0
    getcell tcam_cell8t
    identify cell$k
}
set end [expr {16 * $pitch}]
box ${end}um 0 ${end}um 0
getcell ml_sense
identify sense

# port pads, painted in the top cell under their labels
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin VSS metal1 0 0 0.6 0.48
pin ML metal1 0 2.42 0.6 2.62
pin VSSA metal1 0 2.86 0.6 3.16
pin WL metal1 0 3.30 0.6 3.60
pin VDD metal1 0 5.95 0.6 6.43
pin VDDP metal1 [expr {$end + 1.4}] 5.60 [expr {$end + 2.0}] 6.08
pin PCH_N metal1 [expr {$end + 2.16}] 2.865 [expr {$end + 2.64}] 3.095
pin MISS metal2 [expr {$end + 2.0}] 3.88 [expr {$end + 2.6}] 4.20
for {set digit 0} {$digit < 8} {incr digit} {
    foreach half {A B} sl [list SL$digit SLB$digit] {
        set x [expr {(2 * $digit + ($half eq "B")) * $pitch}]
        pin BL$half$digit metal2 [expr {$x + 0.22}] 6.0 [expr {$x + 0.54}] 6.55
        pin $sl metal2 [expr {$x + 2.22}] 6.0 [expr {$x + 2.54}] 6.55
        pin BLN$half$digit metal2 [expr {$x + 4.06}] 6.0 [expr {$x + 4.38}] 6.55
    }
}

select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts "DRC $rule: [llength $boxes] at [lindex $boxes 0]"
}
writeall force
gds write tcam_word.gds
quit -noprompt
