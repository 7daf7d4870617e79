# saunify_string: a row of 16 res_xhigh_po_1p41 units of 7.6 um, RTOP and RBOT
# as two straight 53.39 um devices above it, taps to the bottom edge

# row order, left to right: dummy on VREF, R21 .. R8, dummy on AVSS. Current
# runs top to bottom in every unit; the m2 line in each gap joins the bottom
# head of a unit to the top head of the next, so every unit sees the same wire
# beside it. RTOP and RBOT are one device each: split into units, their inner
# heads were floating nodes, which ran away in transients.
set nu 16
set pitch 1.89
set w 1.41
set l 7.6
set lend 53.39

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
proc via {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

load saunify_string -silent
snap internal
tech unlock *

# row: kit generator, units and a substrate ring (the body, AVSS);
# its lower left corner lands on the origin
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 xr w $w l $l nx $nu guard 1
select clear

# unit centres and head metal from the generator's geometry
set wtot [expr {($nu - 1)*$pitch + 2*1.27}]
proc xu {i} {
    global pitch
    return [expr {1.27 + $i*$pitch}]
}
set htop 12.89

# ends: two devices side by side, turned to lie along the row. Their ring's
# bottom side lands on the row ring's top side; grc 0 (the bottom once turned)
# leaves its contacts to the row ring, whose contacts sit at another pitch.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 xe w $w l $lend nx 2 guard 1 grc 0
select cell xe
clockwise 90
select cell xe
move n ${htop}um
select clear

# end heads: left and right of RBOT (lower) and RTOP (upper)
set xel 1.27
set xer 57.03
set ybot [expr {$htop + 1.27}]
set yrtop [expr {$htop + 3.16}]
set yend [expr {$htop + 4.43}]

# gap lines: bottom head of unit i to top head of unit i+1; the first and
# the last have no via at the dummy
for {set i 0} {$i < $nu - 1} {incr i} {
    set xa [xu $i]
    set xb [xu [expr {$i + 1}]]
    set xg [expr {($xa + $xb)/2}]
    if {$i > 0} {
        rect via1 [expr {$xa+0.27}] 1.52 [expr {$xa+0.53}] 1.78
    }
    rect m2 [expr {$xa+0.25}] 1.45 [expr {$xg+0.1}] 1.85
    rect m2 [expr {$xg-0.1}] 1.45 [expr {$xg+0.1}] 11.45
    rect m2 [expr {$xg-0.1}] 11.05 [expr {$xb-0.25}] 11.45
    if {$i < $nu - 2} {
        rect via1 [expr {$xb-0.53}] 11.12 [expr {$xb-0.27}] 11.38
    }
}

# dummies: both heads joined on m1 over the body
foreach i [list 0 [expr {$nu-1}]] {
    rect m1 [expr {[xu $i]-0.2}] 2.0 [expr {[xu $i]+0.2}] 10.8
}

# taps T21 .. T7 at the bottom heads of units 0 .. 14, on m2 to the edge;
# T21 is the top head of R21, brought down by the first gap line
set yedge -1.6
for {set i 0} {$i < $nu - 1} {incr i} {
    set x [xu $i]
    rect m2 [expr {$x+0.25}] $yedge [expr {$x+0.55}] 1.85
    pin T[expr {21 - $i}] m2 [expr {$x+0.25}] $yedge [expr {$x+0.55}] [expr {$yedge+0.3}]
}

# T21 up the first gap line to the right head of RTOP
set xg [expr {([xu 0] + [xu 1])/2}]
rect m2 [expr {$xg-0.1}] 11.05 [expr {$xg+0.1}] [expr {$yrtop+0.2}]
rect m2 [expr {$xg-0.1}] [expr {$yrtop-0.2}] [expr {$xer+0.2}] [expr {$yrtop+0.2}]
via $xer $yrtop

# T7 up the last gap line to the right head of RBOT
set xg [expr {([xu [expr {$nu-2}]] + [xu [expr {$nu-1}]])/2}]
rect m2 [expr {$xg-0.1}] 11.05 [expr {$xg+0.1}] [expr {$ybot+0.2}]
rect m2 [expr {$xg-0.1}] [expr {$ybot-0.2}] [expr {$xer+0.2}] [expr {$ybot+0.2}]
via $xer $ybot

# VREF from the dummy's top head over RBOT to the left head of RTOP and the top edge
set x [xu 0]
via $x 11.25
via $xel $yrtop
rect m2 [expr {$x-0.2}] 11.05 [expr {$x+0.2}] [expr {$yend+1.6}]
pin VREF m2 [expr {$x-0.2}] [expr {$yend+1.3}] [expr {$x+0.2}] [expr {$yend+1.6}]

# left head of RBOT to the ring on li
rect li 0 [expr {$ybot-0.3}] 0.7 [expr {$ybot+0.3}]

# AVSS: contacts along the bottom of the substrate ring, down from the last heads
rect li 0.3 -0.25 [expr {$wtot-0.3}] 0.2
rect mcon 0.5 -0.1 [expr {$wtot-0.5}] 0.1
rect m1 0.4 -0.2 [expr {$wtot-0.4}] 0.2
set x [xu [expr {$nu-1}]]
rect m1 [expr {$x-0.3}] 0 [expr {$x+0.3}] 1.0
pin AVSS m1 0.4 -0.2 [expr {$wtot-0.4}] 0.2

select top cell
gds write saunify_string
quit -noprompt
