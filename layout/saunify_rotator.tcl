# Coordinates in um. Slice j spans x = 21 j to 21 j + 21, under comparator j
# of the row: REFPj rises on metal3 at x = 21 j + 3.3 and REFNj at 21 j + 17.7,
# where the comparator's inputs start. Ring P on the left of each slice, ring N
# on the right. From the bottom: VREF line, the four end resistors, the AVSS
# rail, the segment units, the NMOS tracks (T1), the NMOS row, the select
# tracks, the PMOS row, the PMOS tracks (T2) and the AVDD tap.

drc off
load saunify_rotator -silent
select top cell

set N 15
set W 21.0
set VIAS {}
array set TRK {}

proc s {v} {return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [s [expr {min($x1,$x2)}]] [s [expr {min($y1,$y2)}]] \
        [s [expr {max($x1,$x2)}]] [s [expr {max($y1,$y2)}]]
    paint $layer
}

# vias are painted last, over the finished metal
proc v1 {x y} {lappend ::VIAS [list 1 $x $y]}
proc v2 {x y} {lappend ::VIAS [list 2 $x $y]}

proc paint_vias {} {
    foreach v $::VIAS {
        lassign $v k x y
        if {$k == 1} {
            rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
            rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
            rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        } else {
            rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
            rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
            rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        }
    }
}

# metal2 track: a net at height y, painted over the span of its vias
proc tx {net y x} {lappend ::TRK($net,$y) $x}
proc paint_tracks {} {
    foreach key [array names ::TRK] {
        lassign [split $key ,] net y
        set xs [lsort -real $::TRK($key)]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y-0.16}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y+0.16}]
    }
}

# one kit device, diffusion centred on cx; gate contact on side t or b,
# whose diffusion edge is at y
proc fet {name type w l gate cx y} {
    global D
    set tc [expr {$gate eq "t"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 \
        guard 0 topc $tc botc [expr {!$tc}]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set bw [expr {($bx2 - $bx1) / 200.0}]
    set bh [expr {($by2 - $by1) / 200.0}]
    # the box is the poly, or for a PMOS its own n-well: 0.18 um more on
    # the side without the gate contact, 0.015 um more on the other
    set p [string match p* $type]
    set ne [expr {$p ? 0.31 : 0.13}]
    set ge [expr {$p ? 0.065 : 0.05}]
    if {$tc} {
        set ylo [expr {$y - $w}]
        set bb [expr {$ylo - $ne}]
    } else {
        set ylo $y
        set bb [expr {$ylo + $w + $ne - $bh}]
    }
    move to [s [expr {$cx - $bw / 2.0}]] [s $bb]
    select clear
    set D($name,cx) $cx
    set D($name,ylo) $ylo
    set D($name,yhi) [expr {$ylo + $w}]
    set D($name,sl) [expr {$cx - $l / 2.0 - 0.145}]
    set D($name,sr) [expr {$cx + $l / 2.0 + 0.145}]
    set D($name,ghw) [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$tc} {
        set D($name,gy1) [expr {$bb + $bh - $ge - 0.23}]
        set D($name,gy2) [expr {$bb + $bh - $ge}]
    } else {
        set D($name,gy1) [expr {$bb + $ge}]
        set D($name,gy2) [expr {$bb + $ge + 0.23}]
    }
}

# source or drain strip (l or r) down or up to a track
proc sd {name side net y} {
    global D
    set xc $D($name,s$side)
    if {$y > $D($name,yhi)} {
        rect metal1 [expr {$xc-0.115}] [expr {$D($name,yhi)-0.1}] [expr {$xc+0.115}] $y
    } else {
        rect metal1 [expr {$xc-0.115}] $y [expr {$xc+0.115}] [expr {$D($name,ylo)+0.1}]
    }
    v1 $xc $y
    tx $net $y $xc
}

# gate contact to a track
proc gt {name net y} {
    global D
    set xc $D($name,cx)
    set hw [expr {min($D($name,ghw), 0.16)}]
    if {$y > $D($name,gy2)} {
        rect metal1 [expr {$xc-$hw}] $D($name,gy1) [expr {$xc+$hw}] $y
    } else {
        rect metal1 [expr {$xc-$hw}] $y [expr {$xc+$hw}] $D($name,gy2)
    }
    v1 $xc $y
    tx $net $y $xc
}

# resistor head up to metal3: via1 on the head, via2 0.45 um above it
proc headup {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.65}]
    v1 $x $y
    v2 $x [expr {$y+0.45}]
}

# metal3 run with via2 at each track it serves
proc m3 {net x y1 y2 taps} {
    rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    foreach y $taps {
        v2 $x $y
        tx $net $y $x
    }
}

# res_xhigh_po_1p41 units of length l, nx side by side, turned to lie along
# x; the lower left corner of the guard ring's centre line lands on x, y
proc resrow {name l nx x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $name w 1.41 l $l nx $nx guard 1
    select cell $name
    clockwise 90
    # after the turn the ring's centre line is at the origin and the box
    # reaches past it by the implant
    select cell $name
    lassign [box values] bx1 by1
    move to [s [expr {$x + $bx1 / 200.0}]] [s [expr {$y + $by1 / 200.0}]]
    select clear
}

# contacts along one side of a guard ring (li, mcon, metal1); dir -1 grows
# the li outward below the side, +1 above it
proc ringtie {x1 x2 y dir} {
    if {$dir < 0} {
        rect locali [expr {$x1+0.3}] [expr {$y-0.25}] [expr {$x2-0.3}] [expr {$y+0.2}]
    } else {
        rect locali [expr {$x1+0.3}] [expr {$y-0.2}] [expr {$x2-0.3}] [expr {$y+0.25}]
    }
    rect mcon [expr {$x1+0.5}] [expr {$y-0.1}] [expr {$x2-0.5}] [expr {$y+0.1}]
    rect metal1 [expr {$x1+0.4}] [expr {$y-0.2}] [expr {$x2-0.4}] [expr {$y+0.2}]
}

# ---------------------------------------------------------------- floorplan
# a segment unit straddles each slice boundary from x = 21 to 315; the last
# one, unit 0 (node 14 to node 0), overhangs the row by 6.4 um
set WR 322.0
set UL 7.6
set UE 53.39
set UW 12.89
set EW [expr {$UW + $UE - $UL}]
set yVR 0.4
set yE0 1.2
set yEl [expr {$yE0 + 1.27}]
set yEu [expr {$yE0 + 3.16}]
set yR0 [expr {$yE0 + 4.43 + 0.8}]
set yRl [expr {$yR0 + 1.27}]
set yRu [expr {$yR0 + 3.16}]
# T1: wrap lines, bottom feeds, then the slice's own nets
foreach {net y} {MPW 11.5 MNW 12.0 FPB 12.5 FNB 13.0 REFP 13.5 MP 14.0 REFN 14.5 MN 15.0} {
    set y1($net) $y
}
set yNT 19.8
set yS0 21.2
set PS 0.5
set yPB 37.2
# T2: the MP line away from REFP's, whose drops sit beside MP's riser
foreach {net y} {REFP 42.0 FPU 42.5 MP 43.0 REFN 43.5 FNU 44.0 MN 44.5} {
    set y2($net) $y
}
set yAVDD 45.5
set TOP 46.4

proc x0 {j} {return [expr {$::W * $j}]}
# select tracks: SELk then SELBk, from the bottom
proc ysel {net} {
    regexp {^SEL(B?)(\d+)$} $net -> b k
    return [expr {$::yS0 + $::PS * (2 * $k + ($b eq "B"))}]
}
proc sel {k} {return SEL[expr {$k % $::N}]}
proc selb {k} {return SELB[expr {$k % $::N}]}

# ---------------------------------------------------------------- end resistors
# two pairs, ring P's then ring N's; upper unit VREF (left) to the top feed,
# lower unit AVSS (left) to the bottom feed. The feed risers land in slices
# 3 and 6, clear of the slices' metal3.
set exs {14.6 77.6}
foreach ex $exs ring {P N} {
    resrow XE$ring $UE 2 $ex $yE0
    # AVSS head to the ring on li
    rect locali $ex [expr {$yEl-0.3}] [expr {$ex+0.7}] [expr {$yEl+0.3}]
    # VREF head down to the VREF line
    set xv [expr {$ex + 1.6}]
    v1 $xv $yEu
    rect metal2 [expr {$xv-0.2}] [expr {$yVR-0.16}] [expr {$xv+0.2}] [expr {$yEu+0.2}]
    # feeds: bottom on T1, top on T2
    set xb [expr {$ex + $EW - 2.49}]
    set xt [expr {$xb + 1.2}]
    headup $xb $yEl
    headup $xt $yEu
    m3 F${ring}B $xb [expr {$yEl+0.25}] [expr {$y1(F${ring}B)+0.2}] [list $y1(F${ring}B)]
    m3 F${ring}U $xt [expr {$yEu+0.25}] [expr {$y2(F${ring}U)+0.2}] [list $y2(F${ring}U)]
    # top side of the ring to the AVSS rail
    ringtie $ex [expr {$ex + $EW}] [expr {$yE0 + 4.43}] 1
}
rect metal2 0 [expr {$yVR-0.16}] [expr {[lindex $exs end] + 1.8}] [expr {$yVR+0.16}]

# AVSS rail over the facing sides of both rows of rings
rect metal1 0 [expr {$yE0 + 4.43 - 0.2}] $WR [expr {$yR0 + 0.2}]

# ---------------------------------------------------------------- segment units
# unit at boundary b = 21 (j + 1): lower ring P, upper ring N; left heads
# REFPj and REFNj, right heads MP and MN of node j + 1 (node 0 for the last)
for {set j 0} {$j < $N} {incr j} {
    set b [x0 [expr {$j + 1}]]
    set u [expr {($j + 1) % $N}]
    resrow XR$u $UL 2 [expr {$b - 6.445}] $yR0
    ringtie [expr {$b - 6.445}] [expr {$b + 6.445}] $yR0 -1
    # REFPj: lower left head up to its T1 line
    set x [expr {$b - 5.5}]
    headup $x $yRl
    m3 REFP$j $x [expr {$yRl+0.25}] [expr {$y1(REFP)+0.2}] [list $y1(REFP)]
    # REFNj: upper left head straight onto its riser
    rect metal2 [expr {$b-4.3}] [expr {$yRu-0.2}] [expr {$b-3.1}] [expr {$yRu+0.2}]
    v1 [expr {$b - 4.1}] $yRu
    set x [expr {$b - 3.3}]
    m3 REFN$j $x [expr {$yRu-0.2}] $TOP [list $yRu $y1(REFN) $y2(REFN)]
    # right heads
    headup [expr {$b + 4.1}] $yRl
    headup [expr {$b + 5.3}] $yRu
    if {$u == 0} {
        m3 MPW [expr {$b + 4.1}] [expr {$yRl+0.25}] [expr {$y1(MPW)+0.2}] [list $y1(MPW)]
        m3 MNW [expr {$b + 5.3}] [expr {$yRu+0.25}] [expr {$y1(MNW)+0.2}] [list $y1(MNW)]
    }
}

# ---------------------------------------------------------------- slices
for {set j 0} {$j < $N} {incr j} {
    set o [x0 $j]
    # MP and MN: head (or wrap line in slice 0) up to T2
    if {$j == 0} {
        m3 MP$j [expr {$o + 4.1}] [expr {$y1(MPW)-0.2}] [expr {$y2(MP)+0.2}] [list $y1(MP) $y2(MP)]
        m3 MN$j [expr {$o + 5.3}] [expr {$y1(MNW)-0.2}] [expr {$y2(MN)+0.2}] [list $y1(MN) $y2(MN)]
        # the wrap lines join slice 0 on the same runs
        v2 [expr {$o + 4.1}] $y1(MPW); tx MPW $y1(MPW) [expr {$o + 4.1}]
        v2 [expr {$o + 5.3}] $y1(MNW); tx MNW $y1(MNW) [expr {$o + 5.3}]
    } else {
        m3 MP$j [expr {$o + 4.1}] [expr {$yRl+0.25}] [expr {$y2(MP)+0.2}] [list $y1(MP) $y2(MP)]
        m3 MN$j [expr {$o + 5.3}] [expr {$yRu+0.25}] [expr {$y2(MN)+0.2}] [list $y1(MN) $y2(MN)]
    }
    # REFPj riser from T1 to the comparator
    m3 REFP$j [expr {$o + 3.3}] [expr {$y1(REFP)-0.2}] $TOP [list $y1(REFP) $y2(REFP)]

    # NMOS: transmission-gate halves and bottom feeds, gates on top
    fet MSNP$j nfet_01v8_lvt 4 0.15 t [expr {$o + 2.0}] $yNT
    fet MBP$j nfet_01v8_lvt 2 0.15 t [expr {$o + 5.2}] $yNT
    fet MSNN$j nfet_01v8_lvt 4 0.15 t [expr {$o + 12.4}] $yNT
    fet MBN$j nfet_01v8_lvt 2 0.15 t [expr {$o + 15.6}] $yNT
    sd MSNP$j l MP$j $y1(MP)
    sd MSNP$j r REFP$j $y1(REFP)
    sd MBP$j l REFP$j $y1(REFP)
    sd MBP$j r FPB $y1(FPB)
    sd MSNN$j l MN$j $y1(MN)
    sd MSNN$j r REFN$j $y1(REFN)
    sd MBN$j l REFN$j $y1(REFN)
    sd MBN$j r FNB $y1(FNB)
    foreach {dev net} [list MSNP$j [selb $j] MBP$j [sel $j] MSNN$j [selb $j] MBN$j [sel [expr {$j+1}]]] {
        gt $dev $net [ysel $net]
    }

    # PMOS: the W 8 halves as two fingers of 4, top feeds; gates below
    foreach {dev x} {MSPPA 1.2 MSPPB 2.8 MUP 4.4 MSPNA 11.6 MSPNB 13.2 MUN 14.8} {
        fet $dev$j pfet_01v8_lvt 4 0.35 b [expr {$o + $x}] $yPB
    }
    sd MSPPA$j l MP$j $y2(MP)
    sd MSPPA$j r REFP$j $y2(REFP)
    sd MSPPB$j l REFP$j $y2(REFP)
    sd MSPPB$j r MP$j $y2(MP)
    sd MUP$j l REFP$j $y2(REFP)
    sd MUP$j r FPU $y2(FPU)
    sd MSPNA$j l MN$j $y2(MN)
    sd MSPNA$j r REFN$j $y2(REFN)
    sd MSPNB$j l REFN$j $y2(REFN)
    sd MSPNB$j r MN$j $y2(MN)
    sd MUN$j l REFN$j $y2(REFN)
    sd MUN$j r FNU $y2(FNU)
    foreach {dev net} [list MSPPA$j [sel $j] MSPPB$j [sel $j] MUP$j [selb [expr {$j+1}]] \
                           MSPNA$j [sel $j] MSPNB$j [sel $j] MUN$j [selb $j]] {
        gt $dev $net [ysel $net]
    }
}

# select lines and feeds run the width of the row
for {set k 0} {$k < $N} {incr k} {
    foreach net [list SEL$k SELB$k] {
        tx $net [ysel $net] 0.2
        tx $net [ysel $net] [expr {$WR - 0.2}]
    }
}
foreach net {FPB FNB} {tx $net $y1($net) 0.6}
foreach net {FPU FNU} {tx $net $y2($net) 0.6}

# ---------------------------------------------------------------- wells
rect nwell 0 [expr {$yPB - 1.2}] $WR $TOP
# AVDD tap along the top
rect nsubdiff 0.35 [expr {$yAVDD-0.3}] [expr {$WR-0.35}] [expr {$yAVDD+0.3}]
rect locali 0.5 [expr {$yAVDD-0.17}] [expr {$WR-0.5}] [expr {$yAVDD+0.17}]
rect nsubdiffcont 0.6 [expr {$yAVDD-0.085}] [expr {$WR-0.6}] [expr {$yAVDD+0.085}]
rect mcon 0.6 [expr {$yAVDD-0.085}] [expr {$WR-0.6}] [expr {$yAVDD+0.085}]
rect metal1 0 [expr {$yAVDD-0.25}] $WR [expr {$yAVDD+0.25}]

paint_tracks
paint_vias

# ---------------------------------------------------------------- ports
proc pin {name layer x1 y1 x2 y2} {
    box [s $x1] [s $y1] [s $x2] [s $y2]
    label $name center $layer
    port make
}
for {set j 0} {$j < $N} {incr j} {
    set o [x0 $j]
    pin REFP$j metal3 [expr {$o+3.1}] [expr {$TOP-0.4}] [expr {$o+3.5}] $TOP
    pin REFN$j metal3 [expr {$o+17.5}] [expr {$TOP-0.4}] [expr {$o+17.9}] $TOP
    foreach net [list SEL$j SELB$j] {
        set y [ysel $net]
        pin $net metal2 [expr {$WR-0.4}] [expr {$y-0.16}] $WR [expr {$y+0.16}]
    }
}
pin VREF metal2 0 [expr {$yVR-0.16}] 0.4 [expr {$yVR+0.16}]
pin AVSS metal1 0 [expr {$yE0 + 4.43 - 0.2}] 0.5 [expr {$yR0 + 0.2}]
pin AVDD metal1 0 [expr {$yAVDD-0.25}] 0.5 [expr {$yAVDD+0.25}]

select top cell
gds write saunify_rotator.gds
quit -noprompt
