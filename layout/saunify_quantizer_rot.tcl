# Coordinates in um. Slice k (comparator k with its level shifter above it)
# is centred on x = $XL + 10.5 + 21 k; the divider lies below the row at its
# left end, its taps facing the comparators, and the rotator lies between
# them, its REFPk and REFNk risers ending on comparator k's inputs.
# The select lines leave at the right edge.

drc off
gds readonly true
gds noduplicates true
foreach cell {saunify_comparator saunify_levelshift saunify_vcmdiv saunify_rotator} {
    gds read $cell.gds
}
load saunify_quantizer_rot -silent
select top cell

proc s {v} {return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [s [expr {min($x1,$x2)}]] [s [expr {min($y1,$y2)}]] \
        [s [expr {max($x1,$x2)}]] [s [expr {max($y1,$y2)}]]
    paint $layer
}

proc v2 {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc v3 {x y} {
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# metal1 rail to a metal3 strap: via1 and via2 side by side on a metal2 pad
proc railup {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.65}] [expr {$y+0.2}]
    rect metal1 [expr {$x+0.29}] [expr {$y-0.16}] [expr {$x+0.61}] [expr {$y+0.16}]
    rect via1 [expr {$x+0.32}] [expr {$y-0.13}] [expr {$x+0.58}] [expr {$y+0.13}]
    v2 $x $y
}

# a cell with the lower left corner of its box at x, y
proc place {cell name x y {flip 0}} {
    box [s $x] [s $y] [s $x] [s $y]
    getcell $cell
    identify $name
    if {$flip} {
        select cell $name
        upsidedown
        select cell $name
        move to [s $x] [s $y]
    }
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box [s $x1] [s $y1] [s $x2] [s $y2]
    label $name center $layer
    port make
}

# ---------------------------------------------------------------- floorplan
set N 15
set W 21.0
# margin: T15 up to VCML, the VREF, AVSS and AVDD straps
set XL 5.8
set xVCML 0.5
set xVREF 1.6
set xAVSS 3.0
set xAVDD 4.4
# the comparators end at XC, the rotator's last unit at XR
set XC [expr {$XL + $N * $W}]
set WROT 322.0
set XR [expr {$XL + $WROT}]
proc xc {k} {return [expr {$::XL + 10.5 + $::W * $k}]}
# divider, tap channel, rotator, comparators, level shifters
set X0D [expr {$XL + 1.0}]
set Y0D 0.3
set HS [expr {$Y0D + 7.6}]
set yCH [expr {$HS + 0.78}]
set PCH 0.6
set yROT [expr {$yCH + 2.5}]
set HROT 46.4
set yC [expr {$yROT + $HROT}]
set yLS [expr {$yC + 40.8}]
set TOP [expr {$yLS + 8.25}]

for {set k 0} {$k < $N} {incr k} {
    place saunify_comparator XCMP$k [expr {[xc $k] - 10.5}] $yC
    place saunify_levelshift XLS$k [expr {[xc $k] - 10.5}] $yLS
}
# the divider by its own origin (its ring's lower left corner)
box [s $X0D] [s $Y0D] [s $X0D] [s $Y0D]
getcell saunify_vcmdiv child 0 0 parent [s $X0D] [s $Y0D]
identify XDIV
select clear
# the rotator by its own origin
box [s $XL] [s $yROT] [s $XL] [s $yROT]
getcell saunify_rotator child 0 0 parent [s $XL] [s $yROT]
identify XROT
select clear
# x of the divider's taps (layout/saunify_vcmdiv.tcl); the tap pins end at its top edge
foreach {t x} {18 6.40 15 32.90 14 45.79 10 79.93} {
    set xtap($t) [expr {$X0D + $x}]
}

# ---------------------------------------------------------------- seam
# The comparator's VREF tap (top) and the level shifter's (bottom) are joined
# into one tap: two implants 0.25 um apart broke nsdm spacing (0.38 um).
for {set k 0} {$k < $N} {incr k} {
    rect nsubdiff [expr {[xc $k] - 10.15}] [expr {$yC + 40.45}] [expr {[xc $k] + 10.15}] [expr {$yC + 41.05}]
}
# one VREF rail for the latches: both tap rails and the gap between them
rect metal1 [expr {$xVREF - 0.5}] [expr {$yC + 39.95}] $XC [expr {$yC + 41.55}]

# ---------------------------------------------------------------- tap lines
# The divider gives VCM (T14), the comparators' top-plate level T15 and the
# test levels T18 and T10; the thresholds come from the rotator.
set order {18 10 15 14}
foreach t $order {
    set ytap($t) [expr {$yCH + $PCH * [lsearch $order $t]}]
    set xs($t) {}
}
# divider risers: via2 on the tap's metal2, metal3 up to its track
foreach t $order {
    set x $xtap($t)
    v2 $x [expr {$HS - 0.25}]
    rect metal3 [expr {$x-0.2}] [expr {$HS-0.45}] [expr {$x+0.2}] $ytap($t)
    v2 $x $ytap($t)
    lappend xs($t) $x
}
# T14 on to the left edge (VCM), T15 to its riser up to the VCML track, T18
# and T10 on to the right edge for integrator 1's test levels
lappend xs(14) 0.2
lappend xs(15) $xVCML
lappend xs(18) [expr {$XR - 0.2}]
lappend xs(10) [expr {$XR - 0.2}]
foreach t $order {
    set sorted [lsort -real $xs($t)]
    rect metal2 [expr {[lindex $sorted 0]-0.2}] [expr {$ytap($t)-0.16}] \
        [expr {[lindex $sorted end]+0.2}] [expr {$ytap($t)+0.16}]
}
set yVCML [expr {$yC + 5.8}]
rect metal3 [expr {$xVCML-0.2}] [expr {$ytap(15)-0.2}] [expr {$xVCML+0.2}] [expr {$yVCML+0.2}]
v2 $xVCML $ytap(15)
v2 $xVCML $yVCML
rect metal2 [expr {$xVCML-0.2}] [expr {$yVCML-0.16}] [expr {$XL+0.5}] [expr {$yVCML+0.16}]

# ---------------------------------------------------------------- supplies
# straps up the margin, rails out to them on metal1
rect metal3 [expr {$xVREF-0.5}] 0 [expr {$xVREF+0.5}] [expr {$yC+41.55}]
rect metal3 [expr {$xAVSS-0.5}] [expr {$Y0D-0.3}] [expr {$xAVSS+0.5}] [expr {$yLS+4.8}]
rect metal3 [expr {$xAVDD-0.5}] [expr {$yROT+45.25}] [expr {$xAVDD+0.5}] [expr {$yLS+8.0}]
foreach {x y} [list $xVREF [expr {$yC+40.75}] \
                   $xAVSS [expr {$yC+12.4}] $xAVSS [expr {$yC+19.6}] $xAVSS [expr {$yLS+4.55}] \
                   $xAVDD [expr {$yC+0.5}] $xAVDD [expr {$yLS+7.75}] \
                   $xAVSS [expr {$yROT+6.03}] $xAVDD [expr {$yROT+45.5}]] {
    rect metal1 [expr {$x-0.2}] [expr {$y-0.25}] [expr {$XL+0.5}] [expr {$y+0.25}]
    railup $x $y
}
# the rotator's VREF line out to the strap
set yRV [expr {$yROT + 0.4}]
v2 $xVREF $yRV
rect metal2 [expr {$xVREF-0.2}] [expr {$yRV-0.16}] [expr {$XL+0.4}] [expr {$yRV+0.16}]
# the divider's own VREF feed from the strap, on metal2 to its left edge
set ySV [expr {$Y0D + 1.27}]
v2 $xVREF $ySV
rect metal2 [expr {$xVREF-0.2}] [expr {$ySV-0.2}] [expr {$X0D-0.4}] [expr {$ySV+0.2}]
# the divider's AVSS (bottom of its ring) out to the strap
rect metal1 [expr {$xAVSS-0.2}] [expr {$Y0D-0.2}] [expr {$X0D-0.4}] [expr {$Y0D+0.2}]
railup $xAVSS $Y0D

# ---------------------------------------------------------------- latch outputs
# LPk and LNk leave the comparator's metal3 at its top and run up over the
# level shifter on metal4 to the row's top edge, mirror images about the
# slice's centre line.
for {set k 0} {$k < $N} {incr k} {
    foreach dx {-6.6 6.6} {
        set x [expr {[xc $k] + $dx}]
        v3 $x [expr {$yC + 40.4}]
        rect metal4 [expr {$x-0.2}] [expr {$yC + 40.2}] [expr {$x+0.2}] $TOP
    }
}

# ---------------------------------------------------------------- ports
for {set k 0} {$k < $N} {incr k} {
    set x [xc $k]
    pin LP$k metal4 [expr {$x-6.8}] [expr {$TOP-0.4}] [expr {$x-6.4}] $TOP
    pin LN$k metal4 [expr {$x+6.4}] [expr {$TOP-0.4}] [expr {$x+6.8}] $TOP
    pin D$k metal3 [expr {$x-2.5}] [expr {$TOP-0.4}] [expr {$x-2.1}] $TOP
}
foreach {net y} {P2B 1.3 P1DB 1.8 P1B 2.3 INP 6.3 INN 6.8 P1 10.7 P1D 11.2 P2 11.7 STB 20.3} {
    set y [expr {$yC + $y}]
    pin $net metal2 $XL [expr {$y-0.16}] [expr {$XL+0.5}] [expr {$y+0.16}]
}
# select lines at the right edge, on the rotator's tracks
for {set k 0} {$k < $N} {incr k} {
    foreach {net i} [list SEL$k [expr {2*$k}] SELB$k [expr {2*$k+1}]] {
        set y [expr {$yROT + 21.2 + 0.5 * $i}]
        pin $net metal2 [expr {$XR-0.4}] [expr {$y-0.16}] $XR [expr {$y+0.16}]
    }
}
pin VCM metal2 0 [expr {$ytap(14)-0.16}] 0.4 [expr {$ytap(14)+0.16}]
foreach t {18 10} {
    pin T$t metal2 [expr {$XR-0.4}] [expr {$ytap($t)-0.16}] $XR [expr {$ytap($t)+0.16}]
}
pin VREF metal3 [expr {$xVREF-0.5}] 0 [expr {$xVREF+0.5}] 0.4
pin AVSS metal3 [expr {$xAVSS-0.5}] [expr {$yLS+4.4}] [expr {$xAVSS+0.5}] [expr {$yLS+4.8}]
pin AVDD metal3 [expr {$xAVDD-0.5}] [expr {$yLS+7.6}] [expr {$xAVDD+0.5}] [expr {$yLS+8.0}]

select top cell
gds write saunify_quantizer_rot.gds
quit -noprompt
