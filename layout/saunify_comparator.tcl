# Coordinates in um, mirror-symmetric about x = 0.

drc off
load saunify_comparator -silent
select top cell

set HW 10.5
set VIAS {}
array set TRK {}

proc s {v} {return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [s $x1] [s $y1] [s $x2] [s $y2]
    paint $layer
}

# vias are painted last, over the finished metal
proc v1 {x y} {lappend ::VIAS [list 1 $x $y]}
proc v2 {x y} {lappend ::VIAS [list 2 $x $y]}
proc v3 {x y} {lappend ::VIAS [list 3 $x $y]}

proc paint_vias {} {
    foreach v $::VIAS {
        lassign $v k x y
        switch $k {
            1 {
                rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
                rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
                rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
            }
            2 {
                rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
            }
            3 {
                rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                rect metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
            }
        }
    }
}

# metal2 track: a net at height y, painted over the span of its vias
proc tx {net y x} {lappend ::TRK($net,$y) $x}
proc paint_tracks {} {
    foreach key [array names ::TRK] {
        lassign [split $key ,] net y
        set xs [lsort -real $::TRK($key)]
        if {[lsearch $::FULL $net] >= 0} {
            set x1 -$::HW; set x2 $::HW
        } else {
            set x1 [expr {[lindex $xs 0] - 0.2}]; set x2 [expr {[lindex $xs end] + 0.2}]
        }
        rect metal2 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}]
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
    set D($name,gate) $gate
    set D($name,sl) [expr {$cx - $l / 2.0 - 0.145}]
    set D($name,sr) [expr {$cx + $l / 2.0 + 0.145}]
    set hw [expr {max($l / 2.0 - 0.02, 0.145)}]
    set D($name,ghw) $hw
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

# gate contact to a track, stub centred on the gate
proc gt {name net y {dx 0}} {
    global D
    set xc [expr {$D($name,cx) + $dx}]
    set hw [expr {min($D($name,ghw), 0.16)}]
    if {$y > $D($name,gy2)} {
        rect metal1 [expr {$xc-$hw}] $D($name,gy1) [expr {$xc+$hw}] $y
    } else {
        rect metal1 [expr {$xc-$hw}] $y [expr {$xc+$hw}] $D($name,gy2)
    }
    v1 $xc $y
    tx $net $y $xc
}

# dummy: gate, source and drain joined on metal1 at the gate end, to a
# track, or with via 0 straight into a metal1 rail
proc dummy {name net y {via 1}} {
    global D
    set x1 [expr {$D($name,sl) - 0.115}]
    set x2 [expr {$D($name,sr) + 0.115}]
    if {$D($name,gate) eq "t"} {
        rect metal1 $x1 [expr {$D($name,yhi) - 0.3}] $x2 $D($name,gy2)
    } else {
        rect metal1 $x1 $D($name,gy1) $x2 [expr {$D($name,ylo) + 0.3}]
    }
    if {$via} {
        gt $name $net $y
    } else {
        set xc $D($name,cx)
        rect metal1 [expr {$xc-0.16}] $D($name,gy1) [expr {$xc+0.16}] $y
    }
}

# metal3 run with via2 at each track it serves
proc m3 {net x y1 y2 taps} {
    rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    foreach y $taps {
        v2 $x $y
        tx $net $y $x
    }
}

# tap rail: diffusion contact strip under a metal1 rail
proc tap {diff cont y} {
    set x1 [expr {-$::HW}]; set x2 $::HW
    # the diffusion stops 0.35 um short of the edges: inside the n-well,
    # and its implant 0.45 um from the next comparator's
    rect $diff [expr {$x1+0.35}] [expr {$y-0.3}] [expr {$x2-0.35}] [expr {$y+0.3}]
    rect locali [expr {$x1+0.5}] [expr {$y-0.17}] [expr {$x2-0.5}] [expr {$y+0.17}]
    rect $cont [expr {$x1+0.6}] [expr {$y-0.085}] [expr {$x2-0.6}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.6}] [expr {$y-0.085}] [expr {$x2-0.6}] [expr {$y+0.085}]
    rect metal1 $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
}

# metal1 rail to metal3 run: via1 and via2 side by side on a metal2 pad
proc railup {x y dir} {
    set xa [expr {$x + $dir * 0.45}]
    rect metal2 [expr {min($x,$xa)-0.2}] [expr {$y-0.2}] [expr {max($x,$xa)+0.2}] [expr {$y+0.2}]
    v1 $xa $y
    v2 $x $y
}

proc mirror {net} {
    return [string map {XP XN AP AN INP INN REFP REFN OUTP OUTN DP DN} $net]
}

# nets on full-width tracks, met by the neighbouring comparators
set FULL {VCML INP INN P1 P1B P1D P1DB P2 P2B STB AVSS VREF}

# ---------------------------------------------------------------- switches
set yAVDD 0.5
set C0 {P2B 1.3 P1DB 1.8 P1B 2.3}
set yPB 3.3
set C1 {VCML 5.8 INP 6.3 INN 6.8 X 7.3 A 7.8 R 8.3}
set yNT 9.8
set C2 {P1 10.7 P1D 11.2 P2 11.7}
set yVSS1 12.4
array set c0 $C0; array set c1 $C1; array set c2 $C2

tap nsubdiff nsubdiffcont $yAVDD
rect nwell -$HW 0 $HW 5.8

# transmission-gate columns, left side (P); right side mirrored (N).
# Each column's PMOS and NMOS share x, so their strips carry the same nets.
#   name  pmos                      nmos                      x    left  right PMOS gate, NMOS gate
set cols {
    REFA {pfet_01v8_lvt 2.0 0.35}  {nfet_01v8_lvt 1.0 0.15}  -1.0 REFP AP P2B  P2
    REFB {pfet_01v8_lvt 2.0 0.35}  {nfet_01v8_lvt 1.0 0.15}  -2.6 REFP AP P2B  P2
    IN   {pfet_01v8_lvt 0.84 0.35} {nfet_01v8_lvt 0.42 0.15} -4.2 INP  AP P1DB P1D
    TOP  {pfet_01v8 0.42 0.15}     {nfet_01v8 0.42 0.15}     -5.8 VCML XP P1B  P1
}
set trk {REFP R REFN R AP A AN A XP X XN X INP INP INN INN VCML VCML}
foreach {col pd nd x left right pg ng} $cols {
    foreach sfx {P N} {
        if {$sfx eq "P"} {
            set cx $x; set nl $left; set nr $right
        } else {
            set cx [expr {-$x}]; set nl [mirror $right]; set nr [mirror $left]
        }
        lassign $pd ty w l
        fet MP$col$sfx $ty $w $l b $cx $yPB
        lassign $nd ty w l
        fet MN$col$sfx $ty $w $l t $cx $yNT
        foreach dev [list MP$col$sfx MN$col$sfx] {
            sd $dev l $nl $c1([dict get $trk $nl])
            sd $dev r $nr $c1([dict get $trk $nr])
        }
        gt MP$col$sfx $pg $c0($pg)
        gt MN$col$sfx $ng $c2($ng)
    }
}

tap psubdiff psubdiffcont $yVSS1

# ---------------------------------------------------------------- input caps
set yCAP 16.0
foreach {name sx} {CP -1 CN 1} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 X$name w 5.3 l 5.3
    select cell X$name
    # metal3 is 7.16 x 5.70; bottom-plate via strip toward the centre line
    if {$sx < 0} {
        move to [s -7.86] [s [expr {$yCAP - 2.85}]]
    } else {
        move to [s 0.7] [s [expr {$yCAP - 2.85}]]
        select cell X$name
        sideways
    }
    select clear
}
# top plates out on metal4 to the metal3 runs beside the caps
rect metal4 -9.5 [expr {$yCAP-0.5}] -7.0 [expr {$yCAP+0.5}]
rect metal4 7.0 [expr {$yCAP-0.5}] 9.5 [expr {$yCAP+0.5}]
v3 -9.3 $yCAP
v3 9.3 $yCAP

# ---------------------------------------------------------------- latch
# The pairs are interdigitated about x = 0, so each P net and its N twin
# run on adjacent tracks of equal span, fenced by the same net on both
# sides: every other wire then crosses or flanks both twins alike.
set yVSS2 19.6
set sSTB 20.3
set yT 21.05
# channel above the tail: AVSS, TAIL, DP, DN, TAIL
set tVSS 22.0; set tTLa 22.5; set tDP 23.0; set tDN 23.5; set tTLb 24.0
set yIN 26.25
# gates of the pair and of the NMOS latch
set gVSSa 27.2; set gXP 27.7; set gXN 28.2; set gVSSb 28.7
set gON 29.2; set gOP 29.7; set gVSSc 30.2
set yLN 31.0
# latch nodes
set dVRa 32.5; set dDP 33.0; set dDN 33.5; set dVRb 34.0
set dOP 34.5; set dON 35.0; set dVRc 35.5
set yLP 37.0
# gates of the PMOS latch and the resets
set uSTBa 38.0; set uON 38.5; set uOP 39.0; set uSTBb 39.5
set yVREF 40.2
set TOP 40.8

tap psubdiff psubdiffcont $yVSS2
# the well edge runs below the first VREF track, so that DP and DN both
# lie over the well
rect nwell -$HW 32.35 $HW $TOP
tap nsubdiff nsubdiffcont $yVREF

# twins get equal spans whatever their taps
proc twin {p n y1 y2 x} {
    tx $p $y1 -$x; tx $p $y1 $x
    tx $n $y2 -$x; tx $n $y2 $x
}
twin TAIL TAIL $tTLa $tTLb 5.2
twin DP DN $tDP $tDN 5.2
twin XP XN $gXP $gXN 9.3
twin OUTN OUTP $gON $gOP 6.6
twin DP DN $dDP $dDN 8.5
twin OUTP OUTN $dOP $dON 8.5
twin OUTN OUTP $uON $uOP 6.6

# tail, long and centred
fet MTAIL nfet_01v8 0.42 8 b 0 $yT
sd MTAIL l AVSS $tVSS
sd MTAIL r TAIL $tTLa
gt MTAIL STB $sSTB -1.0
gt MTAIL STB $sSTB 1.0

# input pair in halves, D A B B A D; the drains face each other, so DP
# and DN each have their twin on one side and TAIL on the other
foreach {n x} {DI1 -5.45 A1 -3.27 B1 -1.09 B2 1.09 A2 3.27 DI2 5.45} {
    fet MIN$n nfet_01v8 1.75 1 t $x $yIN
}
foreach {n l r g} {A1 TAIL DP XP B1 DN TAIL XN B2 TAIL DN XN A2 DP TAIL XP} {
    foreach {side net} [list l $l r $r] {
        sd MIN$n $side $net [dict get [list DP $tDP DN $tDN TAIL $tTLb] $net]
    }
    gt MIN$n $g [expr {$g eq "XP" ? $gXP : $gXN}]
}
dummy MINDI1 AVSS $gVSSa
dummy MINDI2 AVSS $gVSSa

# cross-coupled NMOS, D A B B A D; DP faces DN, the end dummies face OUTP
# and the centre OUTN
foreach {n x} {DL1 -4.20 A1 -2.52 B1 -0.84 B2 0.84 A2 2.52 DL2 4.20} {
    fet MLN$n nfet_01v8 1.0 0.5 b $x $yLN
}
set dtrk [list DP $dDP DN $dDN OUTP $dOP OUTN $dON VREF $dVRc]
foreach {n l r g} {A1 OUTP DP OUTN B1 DN OUTN OUTP B2 OUTN DN OUTP A2 DP OUTP OUTN} {
    sd MLN$n l $l [dict get $dtrk $l]
    sd MLN$n r $r [dict get $dtrk $r]
    gt MLN$n $g [expr {$g eq "OUTP" ? $gOP : $gON}]
}
dummy MLNDL1 AVSS $gVSSc
dummy MLNDL2 AVSS $gVSSc

# cross-coupled PMOS, D A B B A D, with the reset devices outside
foreach {n x} {DP1 -5.45 A1 -3.27 B1 -1.09 B2 1.09 A2 3.27 DP2 5.45} {
    fet MLP$n pfet_01v8 1.0 1 t $x $yLP
}
foreach {n l r g} {A1 OUTP VREF OUTN B1 OUTN VREF OUTP B2 VREF OUTN OUTP A2 VREF OUTP OUTN} {
    sd MLP$n l $l [dict get $dtrk $l]
    sd MLP$n r $r [dict get $dtrk $r]
    gt MLP$n $g [expr {$g eq "OUTP" ? $uOP : $uON}]
}
dummy MLPDP1 VREF $yVREF 0
dummy MLPDP2 VREF $yVREF 0
foreach {n x l r} {RDP -8.535 VREF DP RP -7.205 VREF OUTP RN 7.205 OUTN VREF RDN 8.535 DN VREF} {
    fet M$n pfet_01v8 0.42 0.15 t $x $yLP
    sd M$n l $l [dict get $dtrk $l]
    sd M$n r $r [dict get $dtrk $r]
    gt M$n STB $uSTBa
}

# ---------------------------------------------------------------- metal3 runs
foreach side {-1 1} {
    set p [expr {$side < 0}]
    # switch side: threshold down to the bottom edge, plate A up to its cap
    m3 [expr {$p ? "REFP" : "REFN"}] [expr {$side*7.2}] 0 [expr {$c1(R)+0.2}] [list $c1(R)]
    m3 [expr {$p ? "AP" : "AN"}] [expr {$side*3.4}] [expr {$c1(A)-0.2}] [expr {$yCAP-2.5}] [list $c1(A)]
    set X [expr {$p ? "XP" : "XN"}]
    set gX [expr {$p ? $gXP : $gXN}]
    m3 $X [expr {$side*9.3}] [expr {$c1(X)-0.2}] [expr {$gX+0.2}] [list $c1(X) $gX]
    # latch
    m3 AVSS [expr {$side*10.1}] [expr {$yVSS1-0.2}] [expr {$gVSSc+0.2}] [list $tVSS $gVSSa $gVSSb $gVSSc]
    railup [expr {$side*10.1}] $yVSS1 [expr {-$side}]
    railup [expr {$side*10.1}] $yVSS2 [expr {-$side}]
    m3 TAIL [expr {$side*2.0}] [expr {$tTLa-0.2}] [expr {$tTLb+0.2}] [list $tTLa $tTLb]
    set Dn [expr {$p ? "DP" : "DN"}]
    m3 $Dn [expr {$side*5.0}] [expr {($p ? $tDP : $tDN)-0.2}] [expr {($p ? $dDP : $dDN)+0.2}] \
        [list [expr {$p ? $tDP : $tDN}] [expr {$p ? $dDP : $dDN}]]
    set O [expr {$p ? "OUTP" : "OUTN"}]
    m3 $O [expr {$side*6.6}] [expr {($p ? $gOP : $gON)-0.2}] $TOP \
        [list [expr {$p ? $gOP : $gON}] [expr {$p ? $dOP : $dON}] [expr {$p ? $uOP : $uON}]]
    m3 VREF [expr {$side*9.6}] [expr {$dVRa-0.2}] [expr {$yVREF+0.2}] [list $dVRa $dVRb $dVRc]
    railup [expr {$side*9.6}] $yVREF [expr {-$side}]
}
# Strobe up on metal4, away from the latch nodes: on metal3 beside the
# resets it coupled to DP's longer stub, and on the centre line to the
# inner half of the pair, for 0.5 mV to over 1 mV of offset at ss.
foreach x {-7.8 7.8} {
    rect metal4 [expr {$x-0.2}] [expr {$sSTB+0.25}] [expr {$x+0.2}] [expr {$uSTBb+0.65}]
    foreach y [list $sSTB $uSTBa $uSTBb] {
        rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.65}]
        v2 $x $y
        v3 $x [expr {$y+0.45}]
        tx STB $y $x
    }
}

paint_tracks
paint_vias

# ---------------------------------------------------------------- ports
proc pin {name layer x1 y1 x2 y2} {
    box [s $x1] [s $y1] [s $x2] [s $y2]
    label $name center $layer
    port make
}
set e [expr {-$HW}]
foreach {net y} [concat $C0 $C2 [list STB $sSTB]] {
    pin $net metal2 $e [expr {$y-0.16}] [expr {$e+0.5}] [expr {$y+0.16}]
}
foreach net {VCML INP INN} {
    pin $net metal2 $e [expr {$c1($net)-0.16}] [expr {$e+0.5}] [expr {$c1($net)+0.16}]
}
pin REFP metal3 -7.4 0 -7.0 0.4
pin REFN metal3 7.0 0 7.4 0.4
pin OUTP metal3 -6.8 [expr {$TOP-0.4}] -6.4 $TOP
pin OUTN metal3 6.4 [expr {$TOP-0.4}] 6.8 $TOP
pin AVDD metal1 $e [expr {$yAVDD-0.25}] [expr {$e+0.5}] [expr {$yAVDD+0.25}]
pin AVSS metal1 $e [expr {$yVSS1-0.25}] [expr {$e+0.5}] [expr {$yVSS1+0.25}]
pin VREF metal1 $e [expr {$yVREF-0.25}] [expr {$e+0.5}] [expr {$yVREF+0.25}]

select top cell
gds write saunify_comparator.gds
quit -noprompt
