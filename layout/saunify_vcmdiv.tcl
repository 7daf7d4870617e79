# saunify_vcmdiv: five res_xhigh_po_1p41 devices lying along x. RTOP and RBOT
# (10 units each) side by side below; R18, R15 and R14 (3, 1 and 4 units) in a
# line above them, each in its own ring; taps to the top edge on m2

# rows: RTOP (VREF left, T18 right) at y 1.27, RBOT (AVSS left, T10 right)
# at y 3.16, the line (T18 | R18 | T15 | R15 | VCM | R14 | T10) at y 5.70.
# Every head is a terminal of two devices or of a device and the ring, so no
# node of the divider is held by one resistor alone.
set w 1.41
set lend 76.29
set lmid {22.86 7.6 30.50}
set names {r18 r15 r14}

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

load saunify_vcmdiv -silent
snap internal
tech unlock *

# a turned device's ring is L + 5.29 long between ring centre lines, with the
# head centres 1.65 inside its ends; its lower left corner stays on the origin
# when turned
proc ring {l} {return [expr {$l + 5.29}]}

# RTOP and RBOT: one device pair, turned to lie along the row
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 xe w $w l $lend nx 2 guard 1
select cell xe
clockwise 90
select clear
set wp [ring $lend]
set ylo 1.27
set yhi 3.16
set ym 5.70
set htop 7.6

# the line: right end on the pair's right end, its ring bottom on the pair's
# ring top (grc 0, the bottom once turned); the rings of R15 and R14 share
# their left side with the device before (gbc 0, the left once turned)
set wm [expr {[ring [lindex $lmid 0]] + [ring [lindex $lmid 1]] + [ring [lindex $lmid 2]]}]
set x0 [expr {$wp - $wm}]
set x $x0
set heads {}
foreach l $lmid name $names {
    box 0 0 0 0
    if {$x == $x0} {
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $name w $w l $l nx 1 guard 1 grc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 $name w $w l $l nx 1 guard 1 grc 0 gbc 0
    }
    select cell $name
    clockwise 90
    select cell $name
    move e [format %.3fum $x]
    select cell $name
    move n [format %.3fum [expr {$yhi + 1.27}]]
    select clear
    lappend heads [expr {$x + 1.65}] [expr {$x + [ring $l] - 1.65}]
    set x [expr {$x + [ring $l]}]
}
lassign $heads x18l x18r x15l x15r x14l x14r
set xel 1.65
set xer [expr {$wp - 1.65}]

# T15 and VCM: m1 over the shared ring side, head to head
foreach {xa xb} [list $x18r $x15l $x15r $x14l] {
    rect m1 $xa [expr {$ym-0.3}] $xb [expr {$ym+0.3}]
}
# T10: right head of RBOT up to the right head of R14
rect m1 [expr {$xer-0.3}] $yhi [expr {$xer+0.3}] $ym

# taps T15, VCM and T10 up to the top edge, over the ring sides
foreach {net x} [list T15 [expr {($x18r + $x15l)/2}] T14 [expr {($x15r + $x14l)/2}] T10 $xer] {
    via $x $ym
    rect m2 [expr {$x-0.2}] [expr {$ym-0.3}] [expr {$x+0.2}] $htop
    pin $net m2 [expr {$x-0.2}] [expr {$htop-0.3}] [expr {$x+0.2}] $htop
}

# T18: right head of RTOP along its body to the left head of R18, and up
via $xer $ylo
via $x18l $ym
rect m2 [expr {$x18l-0.2}] [expr {$ylo-0.2}] [expr {$xer+0.3}] [expr {$ylo+0.2}]
rect m2 [expr {$x18l-0.2}] [expr {$ylo-0.2}] [expr {$x18l+0.2}] $htop
pin T18 m2 [expr {$x18l-0.2}] [expr {$htop-0.3}] [expr {$x18l+0.2}] $htop

# VREF: left head of RTOP out to the left edge
via $xel $ylo
rect m2 -0.8 [expr {$ylo-0.2}] [expr {$xel+0.3}] [expr {$ylo+0.2}]
pin VREF m2 -0.8 [expr {$ylo-0.2}] -0.4 [expr {$ylo+0.2}]

# left head of RBOT to the ring on li
rect li 0 [expr {$yhi-0.3}] 0.7 [expr {$yhi+0.3}]

# AVSS: contacts along the bottom of the ring, out to the left edge
rect li 0.3 -0.25 [expr {$wp-0.3}] 0.2
rect mcon 0.5 -0.1 [expr {$wp-0.5}] 0.1
rect m1 -0.8 -0.2 [expr {$wp-0.4}] 0.2
pin AVSS m1 -0.8 -0.2 -0.4 0.2

select top cell
gds write saunify_vcmdiv
quit -noprompt
