# Coordinates in um, mirror-symmetric about x = 0. The A half (INP, NA, OUT)
# is drawn at x < 0, and the B half is its mirror image.

drc off
load saunify_levelshift -silent
select top cell

set HW 10.5
set VIAS {}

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
    if {$tc} {
        set D($name,gy1) [expr {$bb + $bh - $ge - 0.23}]
        set D($name,gy2) [expr {$bb + $bh - $ge}]
    } else {
        set D($name,gy1) [expr {$bb + $ge}]
        set D($name,gy2) [expr {$bb + $ge + 0.23}]
    }
}

# source strip on metal1 straight into a rail at height y
proc src {name side y} {
    global D
    set xc $D($name,s$side)
    if {$y > $D($name,yhi)} {
        rect metal1 [expr {$xc-0.115}] [expr {$D($name,yhi)-0.1}] [expr {$xc+0.115}] $y
    } else {
        rect metal1 [expr {$xc-0.115}] $y [expr {$xc+0.115}] [expr {$D($name,ylo)+0.1}]
    }
}

# drain strip: via1 on the strip, metal2 across to a metal3 riser at xr
proc drn {name side xr} {
    global D
    set xc $D($name,s$side)
    set y [expr {($D($name,ylo) + $D($name,yhi)) / 2.0}]
    v1 $xc $y
    v2 $xr $y
    rect metal2 [expr {min($xc,$xr)-0.16}] [expr {$y-0.16}] [expr {max($xc,$xr)+0.16}] [expr {$y+0.16}]
}

# gate contact to a via1 at height y
proc gt {name y} {
    global D
    set xc $D($name,cx)
    if {$y > $D($name,gy2)} {
        rect metal1 [expr {$xc-0.16}] $D($name,gy1) [expr {$xc+0.16}] $y
    } else {
        rect metal1 [expr {$xc-0.16}] $y [expr {$xc+0.16}] $D($name,gy2)
    }
    v1 $xc $y
}

# metal2 track from x1 to x2 at height y
proc trk {y x1 x2} {
    rect metal2 [expr {min($x1,$x2)-0.2}] [expr {$y-0.16}] [expr {max($x1,$x2)+0.2}] [expr {$y+0.16}]
}

# metal3 riser with via2 at each height in taps
proc m3 {x y1 y2 taps} {
    rect metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2
    foreach y $taps {v2 $x $y}
}

# tap rail: diffusion contact strip under a full-width metal1 rail
proc tap {diff cont y} {
    set x1 [expr {-$::HW}]; set x2 $::HW
    # the diffusion stops 0.35 um short of the edges: inside the n-well,
    # and its implant 0.45 um from the next copy's
    rect $diff [expr {$x1+0.35}] [expr {$y-0.3}] [expr {$x2-0.35}] [expr {$y+0.3}]
    rect locali [expr {$x1+0.5}] [expr {$y-0.17}] [expr {$x2-0.5}] [expr {$y+0.17}]
    rect $cont [expr {$x1+0.6}] [expr {$y-0.085}] [expr {$x2-0.6}] [expr {$y+0.085}]
    rect mcon [expr {$x1+0.6}] [expr {$y-0.085}] [expr {$x2-0.6}] [expr {$y+0.085}]
    rect metal1 $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
}

# ---------------------------------------------------------------- rows
# VREF well: tap, VREF inverter PMOS
set yVREF 0.5
set yP 1.62
set wVREF 2.15
# gate channel: INP to both inverter gates, NA to the pull-down gate
set yG 2.55
# AVSS row: inverter NMOS and pull-downs, tap
set yN 2.9
set yVSS 4.55
# AVDD well: cross-coupled gates, pull-ups, tap
set wAVDD 5.2
set yO 5.55
set yOB 6.1
set yQ 6.7
set yAVDD 7.75
set TOP 8.25

rect nwell -$HW 0 $HW $wVREF
tap nsubdiff nsubdiffcont $yVREF
tap psubdiff psubdiffcont $yVSS
rect nwell -$HW $wAVDD $HW $TOP
tap nsubdiff nsubdiffcont $yAVDD

# columns of the A half; the B half is at -x
set xMP -7.5
set xIN -6.6
set xMN -5.7
set xNA -4.8
set xMQ -3.5
set xOUT -2.3

# s: the side of a device's source strip in the A half, o: the other
foreach {h sx s o} {A -1 l r B 1 r l} {
    set in [expr {$h eq "A" ? "INP" : "INN"}]
    # VREF inverter
    fet MP$h pfet_01v8 0.42 0.5 t [expr {$sx*-$xMP}] $yP
    fet MN$h nfet_01v8 0.42 0.5 b [expr {$sx*-$xMN}] $yN
    src MP$h $s $yVREF
    src MN$h $s $yVSS
    # pull-down and cross-coupled pull-up
    fet MNQ$h nfet_01v8 1 0.5 b [expr {$sx*-$xMQ}] $yN
    fet MPQ$h pfet_01v8 0.42 1 b [expr {$sx*-$xMQ}] $yQ
    src MNQ$h $s $yVSS
    src MPQ$h $s $yAVDD

    # input up from the bottom edge to both inverter gates
    set xi [expr {$sx*-$xIN}]
    m3 $xi 0 [expr {$yG+0.2}] [list $yG]
    gt MP$h $yG
    gt MN$h $yG
    trk $yG [expr {$sx*-$xMP}] [expr {$sx*-$xMN}]

    # inverter output to the pull-down gate
    set xn [expr {$sx*-$xNA}]
    drn MP$h $o $xn
    drn MN$h $o $xn
    gt MNQ$h $yG
    trk $yG $xn [expr {$sx*-$xMQ}]
    set ylo [expr {($D(MP$h,ylo) + $D(MP$h,yhi)) / 2.0 - 0.2}]
    set yhi [expr {($D(MN$h,ylo) + $D(MN$h,yhi)) / 2.0 + 0.2}]
    m3 $xn $ylo $yhi [list $yG]

    # output up to the top edge; its twin's gate track crosses the centre
    set xo [expr {$sx*-$xOUT}]
    drn MNQ$h $o $xo
    drn MPQ$h $o $xo
    set yt [expr {$h eq "A" ? $yO : $yOB}]
    set ylo [expr {($D(MNQ$h,ylo) + $D(MNQ$h,yhi)) / 2.0 - 0.2}]
    m3 $xo $ylo $TOP [list $yt]
    trk $yt $xo [expr {$sx*$xMQ}]
}
gt MPQB $yO
gt MPQA $yOB

paint_vias

# ---------------------------------------------------------------- ports
proc pin {name layer x1 y1 x2 y2} {
    box [s $x1] [s $y1] [s $x2] [s $y2]
    label $name center $layer
    port make
}
set e [expr {-$HW}]
pin INP metal3 [expr {$xIN-0.2}] 0 [expr {$xIN+0.2}] 0.4
pin INN metal3 [expr {-$xIN-0.2}] 0 [expr {-$xIN+0.2}] 0.4
pin OUT metal3 [expr {$xOUT-0.2}] [expr {$TOP-0.4}] [expr {$xOUT+0.2}] $TOP
pin OUTB metal3 [expr {-$xOUT-0.2}] [expr {$TOP-0.4}] [expr {-$xOUT+0.2}] $TOP
pin VREF metal1 $e [expr {$yVREF-0.25}] [expr {$e+0.5}] [expr {$yVREF+0.25}]
pin AVDD metal1 $e [expr {$yAVDD-0.25}] [expr {$e+0.5}] [expr {$yAVDD+0.25}]
pin AVSS metal1 $e [expr {$yVSS-0.25}] [expr {$e+0.5}] [expr {$yVSS+0.25}]

select top cell
gds write saunify_levelshift.gds
quit -noprompt
