# saunify_unitcaps: Cs1 and Cu1 of both sides on one common-centroid MIM grid

# inner array, top row first: S = Cs1 unit, k = Cu1 unit driven by latch k,
# X = dummy. N rows are P rows turned through 180 degrees about the centre,
# so a linear gradient cancels in every differential ratio. Rows alternate
# P and N, and no Cu1 unit sits in an outer row or at a row end, so each has
# Cs1 or Cu1 of its own side left and right and of the other side above,
# below and on the diagonals. The channel beside each X holds one latch
# track only. On each side the centroids of Cs1 and Cu1 are 0.07 um apart.
set side {P N P N P N P N}
set map {
    { S  S  S  S  S  S  S  S  S  S  X}
    { S  S  S  S  S  S  S  S  S  S  S}
    { S  6 12  2  S  9  4 10  0  S  S}
    { S  8  5 14  3  7  S 11  1 13  S}
    { S 13  1 11  S  7  3 14  5  8  S}
    { S  S  0 10  4  9  S  2 12  6  S}
    { S  S  S  S  S  S  S  S  S  S  S}
    { X  S  S  S  S  S  S  S  S  S  S}
}

# unit 4.07 um square as in the schematic; Cu/8 is 1.34 x 1.345 um, under the
# 2 um of Magic's generator but over capm.1 (1 um), so it is painted
set cu 4.07
set c8w 1.34
set c8l 1.345
# row gap: two 0.4 um met4 tracks, 0.4 um apart and 0.3 um clear of the plates
set gy 1.80
# column gap: seven met2 track slots, and unrelated met3 1.35 um from capm (capm.11)
set gx 4.70
# met2 track slots in a column channel: first at slot0 from the left unit, slotp apart
set slot0 0.4
set slotp 0.6
# bottom-plate stubs reach only the three slots of their own side, so each
# latch track lies under the stubs of its own side's rows and of no other
set stubl [expr {$slot0 + 2*$slotp + 0.35}]
set px [expr {$cu + $gx}]
set py [expr {$cu + $gy}]
set nr 10
set nc 13

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

load saunify_unitcaps -silent
snap internal
tech unlock *

# slot contents, full grid with the dummy ring: net of top and bottom plate
for {set r 0} {$r < $nr} {incr r} {
    for {set c 0} {$c < $nc} {incr c} {
        set top($r,$c) AVSS
        set bot($r,$c) AVSS
        set kind($r,$c) unit
    }
}
for {set i 0} {$i < 8} {incr i} {
    set r [expr {8 - $i}]
    set s [lindex $side $i]
    set row [lindex $map $i]
    set rside($r) $s
    for {set j 0} {$j < 11} {incr j} {
        set c [expr {$j + 1}]
        set t [lindex $row $j]
        if {$t eq "S"} {
            set top($r,$c) T$s
            set bot($r,$c) B$s
        } elseif {$t eq "X"} {
            # both plates on T: the latch tracks in the channel beside it
            # then pass a T plate, as beside any Cs1 unit (on AVSS those
            # elements read 0.01 % low)
            set top($r,$c) T$s
            set bot($r,$c) T$s
        } else {
            set top($r,$c) D$s
            set bot($r,$c) L$s$t
        }
    }
}
# Cu/8 in the ring corners, one a side, turned through 180 degrees
set top(9,0) TP;  set bot(9,0) BP;  set kind(9,0) eighth
set top(0,12) TN; set bot(0,12) BN; set kind(0,12) eighth

# met4 track in the channel below and above each inner row: P rows take T
# below and D above, N rows the reverse
proc ytrack {r which} {
    global cu py
    # lower or upper track of the channel above row r
    if {$which eq "lo"} {
        return [list [expr {$r*$py + $cu + 0.3}] [expr {$r*$py + $cu + 0.7}]]
    }
    return [list [expr {$r*$py + $cu + 1.1}] [expr {$r*$py + $cu + 1.5}]]
}
for {set r 1} {$r <= 8} {incr r} {
    if {$rside($r) eq "P"} {
        set below($r) TP; set above($r) DP
    } else {
        set below($r) DN; set above($r) TN
    }
}

# left and right of the array, mirrored: AVSS met5 bar, T trunk (met3),
# D trunk (met4)
set xr [expr {($nc - 1)*$px + $cu}]
set m5l {-3.0 -1.4}
set m5r [list [expr {$xr + 1.4}] [expr {$xr + 3.0}]]
set trk(TP) {-5.0 -4.4}
set trk(DP) {-6.5 -5.9}
set trk(TN) [list [expr {$xr + 4.4}] [expr {$xr + 5.0}]]
set trk(DN) [list [expr {$xr + 5.9}] [expr {$xr + 6.5}]]

# bottom-plate stub side, +1 right, -1 left: P units into the channel on
# their right, N units into the one on their left, so that every N unit is
# routed as its P image turned through 180 degrees. Ring dummies go to the
# AVSS met4 beside them: outward in the ring columns, under the ring bar in
# the ring rows.
proc stubside {r c} {
    global kind bot rside
    if {$c == 0}  { return [expr {$kind($r,$c) eq "eighth" ? 1 : -1}] }
    if {$c == 12} { return [expr {$kind($r,$c) eq "eighth" ? -1 : 1}] }
    if {$r == 0} { return -1 }
    if {$r == 9} { return 1 }
    return [expr {$rside($r) eq "P" ? 1 : -1}]
}

# bottom-plate buses under the array, BP and BN between two AVSS buses so
# that both see the same neighbours; pins further down
set ybus(AVSS) {-2.0 -1.4}
set ybus(BP) {-3.0 -2.4}
set ybus(BN) {-4.0 -3.4}
set ybus(AVSS2) {-5.0 -4.4}
set ypin -6.5

# units
for {set r 0} {$r < $nr} {incr r} {
    for {set c 0} {$c < $nc} {incr c} {
        set x [expr {$c*$px}]
        set y [expr {$r*$py}]
        if {$kind($r,$c) eq "eighth"} {
            set x1 [expr {$x + ($cu - $c8w)/2}]
            set y1 [expr {$y + ($cu - $c8l)/2}]
            set x2 [expr {$x1 + $c8w}]
            set y2 [expr {$y1 + $c8l}]
        } else {
            set x1 $x; set y1 $y
            set x2 [expr {$x + $cu}]; set y2 [expr {$y + $cu}]
        }
        rect m3 [expr {$x1-0.2}] [expr {$y1-0.2}] [expr {$x2+0.2}] [expr {$y2+0.2}]
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
        rect m4 [expr {$x1+0.195}] [expr {$y1+0.195}] [expr {$x2-0.195}] [expr {$y2-0.195}]
        # bottom-plate stub, the same length for every active unit
        set yc [expr {$y + $cu/2}]
        set s [stubside $r $c]
        if {$bot($r,$c) eq $top($r,$c)} {
            # dummy: short stub, via3 up to the met4 of its top plate
            if {$s > 0} {
                set xa [expr {$x2+0.1}]; set xb [expr {$x2+1.1}]; set xv [expr {$xb-0.39}]
            } else {
                set xa [expr {$x1-1.1}]; set xb [expr {$x1-0.1}]; set xv [expr {$xa+0.07}]
            }
            rect m3 $xa [expr {$yc-0.3}] $xb [expr {$yc+0.3}]
            rect via3 $xv [expr {$yc-0.16}] [expr {$xv+0.32}] [expr {$yc+0.16}]
        } elseif {$s > 0} {
            rect m3 [expr {$x2+0.1}] [expr {$yc-0.3}] [expr {$x + $cu + $stubl}] [expr {$yc+0.3}]
        } else {
            rect m3 [expr {$x - $stubl}] [expr {$yc-0.3}] [expr {$x1-0.1}] [expr {$yc+0.3}]
        }
    }
}

# top-plate stubs of the inner units onto their near track
set xc0 [expr {$cu/2}]
for {set r 1} {$r <= 8} {incr r} {
    for {set c 1} {$c <= 11} {incr c} {
        set net $top($r,$c)
        if {$net eq "AVSS"} continue
        set x [expr {$c*$px + $xc0}]
        set y [expr {$r*$py}]
        if {$net eq $below($r)} {
            rect m4 [expr {$x-0.3}] [expr {$y-0.7}] [expr {$x+0.3}] [expr {$y+0.3}]
        } else {
            rect m4 [expr {$x-0.3}] [expr {$y+$cu-0.3}] [expr {$x+0.3}] [expr {$y+$cu+0.7}]
        }
    }
}

# row tracks, P nets to the left, N nets to the right
# both reach over every inner channel, so each met2 track crosses them all
set xin1 [expr {$cu + 0.3}]
set xin2 [expr {11*$px + $cu + $gx - 0.3}]
for {set r 1} {$r <= 8} {incr r} {
    foreach {net yy} [list $below($r) [ytrack [expr {$r-1}] hi] $above($r) [ytrack $r lo]] {
        lassign $yy y1 y2
        lassign $trk($net) t1 t2
        if {[string index $net 1] eq "P"} {
            rect m4 $t1 $y1 $xin2 $y2
            if {$net eq "TP"} {
                rect via3 [expr {$t1+0.14}] [expr {$y1+0.04}] [expr {$t1+0.46}] [expr {$y1+0.36}]
            }
        } else {
            rect m4 $xin1 $y1 $t2 $y2
            if {$net eq "TN"} {
                rect via3 [expr {$t1+0.14}] [expr {$y1+0.04}] [expr {$t1+0.46}] [expr {$y1+0.36}]
            }
        }
        lappend ys($net) $y1 $y2
    }
}

# Cu/8 top plates to the T trunks, clear of their own bottom-plate stub
foreach {r c net dir} {9 0 TP -1 0 12 TN 1} {
    set x [expr {$c*$px + $xc0}]
    set yc [expr {$r*$py + $cu/2}]
    set ya [expr {$yc + 1.0}]
    set yb [expr {$yc + 1.6}]
    rect m4 [expr {$x-0.3}] [expr {$yc-0.3}] [expr {$x+0.3}] $yb
    lassign $trk($net) t1 t2
    if {$dir < 0} {
        rect m4 $t1 $ya $x $yb
    } else {
        rect m4 $x $ya $t2 $yb
    }
    rect via3 [expr {$t1+0.14}] [expr {$ya+0.14}] [expr {$t1+0.46}] [expr {$ya+0.46}]
    lappend ys($net) $ya $yb
}

# trunks
foreach net {TP DP TN DN} layer {m3 m4 m3 m4} {
    lassign $trk($net) t1 t2
    set y1 [tcl::mathfunc::min {*}$ys($net)]
    set y2 [tcl::mathfunc::max {*}$ys($net)]
    rect $layer $t1 $y1 $t2 $y2
    pin $net $layer $t1 $y1 $t2 $y2
}

# dummy top plates: ring rows as one met4 bar each, which also fills the
# outer track position of the first and last channel; ring columns to met5
set y0 [ytrack 0 lo]
rect m4 0.195 0.195 [expr {11*$px + $cu - 0.195}] [lindex $y0 1]
set y9 [ytrack 8 hi]
rect m4 [expr {$px + 0.195}] [lindex $y9 0] [expr {12*$px + $cu - 0.195}] [expr {9*$py + $cu - 0.195}]
proc via4pad {x y} {
    rect m4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}
set xm5l [expr {([lindex $m5l 0] + [lindex $m5l 1])/2}]
set xm5r [expr {([lindex $m5r 0] + [lindex $m5r 1])/2}]
for {set r 0} {$r < $nr} {incr r} {
    set yc [expr {$r*$py + $cu/2}]
    if {$r <= 8} {
        rect m4 $xm5l [expr {$yc-0.3}] 0.5 [expr {$yc+0.3}]
        via4pad $xm5l $yc
    }
    if {$r >= 1} {
        rect m4 [expr {12*$px + $cu - 0.5}] [expr {$yc-0.3}] $xm5r [expr {$yc+0.3}]
        via4pad $xm5r $yc
    }
}
# inner dummies: top-plate met4 out over the via3 on their bottom-plate stub
foreach {r c} {1 1 8 11} {
    set yc [expr {$r*$py + $cu/2}]
    set x [expr {$c*$px}]
    if {[stubside $r $c] > 0} {
        rect m4 [expr {$x + $cu - 0.5}] [expr {$yc-0.3}] [expr {$x + $cu + 1.1}] [expr {$yc+0.3}]
    } else {
        rect m4 [expr {$x - 1.1}] [expr {$yc-0.3}] [expr {$x + 0.5}] [expr {$yc+0.3}]
    }
}

# bottom-plate tracks on met2, seven slots a channel: 0 to 2 take the P nets
# of the column on the left, 6 to 4 the N nets of the column on the right in
# mirror order, and the middle slot stays empty. The LNk track is then the LPk
# track turned through 180 degrees, with the same neighbours, so both outputs
# of a latch see the same load. Every track runs the full height and down to
# the pins, so all cross the same met4 and buses.
set ytop [expr {($nr-1)*$py + $cu + 0.2}]
for {set k 0} {$k < $nc - 1} {incr k} {
    foreach g {P N} {
        if {$g eq "P"} {
            set c $k; set dir 1; set rows {9 8 7 6 5 4 3 2 1 0}
        } else {
            set c [expr {$k+1}]; set dir -1; set rows {0 1 2 3 4 5 6 7 8 9}
        }
        # latch nets in row order, the B net between them
        set nets {}
        set bnet ""
        foreach r $rows {
            set n $bot($r,$c)
            if {$n eq $top($r,$c) || [stubside $r $c] != $dir} continue
            if {[lsearch $nets $n] >= 0} continue
            if {[string index $n 0] eq "B"} {
                set bnet $n
            } else {
                lappend nets $n
            }
        }
        if {[llength $nets] > 2} { error "channel $k: more than two $g latch nets" }
        # slots L B L, or L B, or B alone
        set nets [linsert $nets 1 $bnet]
        foreach n $nets sl {0 1 2} {
            if {$n eq ""} continue
            if {$g eq "N"} { set sl [expr {6 - $sl}] }
            set x1 [expr {$k*$px + $cu + $slot0 + $slotp*$sl}]
            set xm [expr {$x1 + 0.15}]
            rect m2 $x1 $ypin [expr {$x1+0.3}] $ytop
            foreach r $rows {
                if {$bot($r,$c) ne $n || [stubside $r $c] != $dir} continue
                set yc [expr {$r*$py + $cu/2}]
                rect via2 [expr {$xm-0.14}] [expr {$yc-0.14}] [expr {$xm+0.14}] [expr {$yc+0.14}]
            }
            if {[info exists ybus($n)]} {
                lassign $ybus($n) b1 b2
                rect via2 [expr {$xm-0.14}] [expr {$b1+0.16}] [expr {$xm+0.14}] [expr {$b1+0.44}]
            } else {
                pin $n m2 $x1 $ypin [expr {$x1+0.3}] [expr {$ypin+0.3}]
            }
        }
    }
}

# buses across every channel, so each latch track crosses all four; both
# AVSS buses reach both met5 bars
set xbus(BP) [list [expr {$cu + $slot0 - 0.1}] [expr {11*$px + $cu + $slot0 + 6*$slotp + 0.4}]]
set xbus(BN) $xbus(BP)
set xbus(AVSS) [list [expr {[lindex $m5l 0] - 0.1}] [expr {[lindex $m5r 1] + 0.1}]]
set xbus(AVSS2) $xbus(AVSS)
foreach {n label} {AVSS AVSS BP BP BN BN AVSS2 AVSS} {
    lassign $ybus($n) b1 b2
    lassign $xbus($n) x1 x2
    rect m3 $x1 $b1 $x2 $b2
    pin $label m3 $x1 $b1 $x2 $b2
}
foreach n {AVSS AVSS2} {
    lassign $ybus($n) b1 b2
    foreach xm [list $xm5l $xm5r] {
        via4pad $xm [expr {($b1+$b2)/2}]
        rect via3 [expr {$xm-0.5}] [expr {$b1+0.14}] [expr {$xm-0.18}] [expr {$b1+0.46}]
        rect via3 [expr {$xm+0.18}] [expr {$b1+0.14}] [expr {$xm+0.5}] [expr {$b1+0.46}]
    }
}
set ym5a [expr {($b1+$b2)/2 - 0.8}]
set ym5b [expr {9*$py + $cu/2 + 0.8}]
rect m5 [lindex $m5l 0] $ym5a [lindex $m5l 1] [expr {8*$py + $cu/2 + 0.8}]
rect m5 [lindex $m5r 0] $ym5a [lindex $m5r 1] $ym5b

select top cell
gds write saunify_unitcaps
quit -noprompt
