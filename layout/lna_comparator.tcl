# lna_comparator: the macro places it under the detector, left of the core, with lna_ctrl below

drc off
undo disable
source [file join [file dirname [info script]] draw.tcl]

# Device cell with its active area centred at y, gate contact on top (side 1) or below (-1).
# Returns the strips' x, the strips' y span and the gate bar's, as the generator draws them.
proc mos {kind w l nf x y side} {
    set x [expr $x]; set y [expr $y]
    set name [string map {. p} ${kind}_${w}_${l}_${nf}_[expr {$side > 0 ? "t" : "b"}]]
    cell $name $kind [list w $w l $l nf $nf guard 0 topc [expr {$side > 0}] botc [expr {$side < 0}] \
        conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    put $name $x $y+$side*0.095
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$x - $nf * $pitch / 2.0 + $k * $pitch}] }
    set bar [expr {$y + $side * ($w / 2.0 + 0.22)}]
    return [list $strips [expr {$y - $w / 2.0 + 0.07}] [expr {$y + $w / 2.0 - 0.07}] \
        [expr {$bar - 0.08}] [expr {$bar + 0.08}]]
}

# strip extension, pad, drop onto a track
proc strip {x y1 y2} { rect m1 $x-0.13 $y1 $x+0.13 $y2 }
proc pad {x1 y1 x2 y2} { stack 1 2 $x1 $y1 $x2 $y2 }
proc drop {x y1 y2} {
    rect m2 $x-0.15 $y1 $x+0.15 $y2
    stack 2 3 $x-0.2 $y2-0.25 $x+0.2 $y2+0.25
}

# input pair: A B B A (A is MP2 on det, B is MP3 on rep), dummies at the pair's size at both ends
set yp -0.095
set tail_strips {}
foreach {role x} {dummy -7.0 A -4.2 B -1.4 B 1.4 A 4.2 dummy 7.0} {
    lassign [mos pmos 2 1.5 1 $x $yp 1] strips s1 s2 g1 g2
    lassign $strips left right
    set inner [expr {$x < 0 ? $right : $left}]
    set outer [expr {$x < 0 ? $left : $right}]
    if {$role eq "dummy"} {
        rect m1 $outer-0.13 $s2-0.1 $outer+0.13 $g2
        lappend tail_strips $left $right
        continue
    }
    lappend tail_strips $outer
    # gates up to the det and rep lines, drains down to the na and nb bars, 0.75 um apart
    set yg [expr {$role eq "A" ? 3.05 : 2.15}]
    rect m1 $x-0.25 $g1 $x+0.25 $yg+0.25
    pad $x-0.25 $yg-0.25 $x+0.25 $yg+0.25
    set yd [expr {$role eq "A" ? -1.55 : -2.8}]
    strip $inner $yd $s1
    pad $inner-0.25 $yd-0.25 $inner+0.25 $yd+0.25
}
foreach y {3.05 2.15 -1.55 -2.8} { rect m2 -4.45 $y-0.25 4.45 $y+0.25 }
foreach x $tail_strips { strip $x -3.4 -1.0 }

# tail: the bar under the pair is the well's own tie, with ties up both sides
rect nwell -9.5 -4.3 9.5 1.6
tie n -9.1 -3.9 9.1 -3.3
foreach s {-1 1} { tie n $s*8.6 -3.9 $s*9.1 1.2 }

# na and nb: mirror-image Metal4 drops from the bars to the loads, 4 um apart and clear of the
# tail strap, because nb is the first stage's slow node
foreach x {-2.0 2.0} ybar {-1.55 -2.8} {
    stack 2 4 $x-0.25 $ybar-0.25 $x+0.25 $ybar+0.25
    rect m4 $x-0.25 -19.2 $x+0.25 $ybar+0.25
    stack 3 4 $x-0.25 -19.2 $x+0.25 -18.7
}

# substrate tie between the wells, and down the left side to the vss rail
tie p -10.5 -5.5 11.2 -4.9
tie p -10.5 -25.1 -9.9 -4.9

# pMOS row, tops level under the vdd tie
set yt -7.8
rect nwell -8.0 -12.5 10.6 -6.2
tie n -7.6 -7.2 10.2 -6.6
foreach x {-7.6 9.6} { tie n $x -11.8 $x+0.6 -6.6 }
set track {ib_cmp -13.15 en -14.05 o1 -14.95 cmp -15.85 enb -16.75}

# pMOS devices, sources up to the tie
foreach {device w l nf x} {MPS0 1 0.13 1 -6.0 MP0 4 1 1 -3.6 MP1 8 1 2 0.0 MP4 8 1 2 4.0 MPS1 1 0.13 1 6.6 MP5 2 0.13 1 8.6} {
    set finger [expr {double($w) / $nf}]
    lassign [mos pmos $finger $l $nf $x $yt-$finger/2.0 -1] strips s1 s2 g1 g2
    set $device [list $strips $s1 $s2 $g1 $g2]
    foreach k [expr {$nf == 2 ? {0 2} : {0}}] { strip [lindex $strips $k] $s2-0.1 -7.2 }
}

# short devices: drain pad beside the right strip, gate pad left of centre under the bar
foreach {device gate drain} {MPS0 en ib_cmp MPS1 en o1 MP5 o1 cmp} {
    lassign [set $device] strips s1 s2 g1 g2
    set xd [lindex $strips 1]
    pad $xd-0.13 $s1+0.13 $xd+0.27 $s1+0.53
    drop $xd+0.07 $s1+0.33 [dict get $track $drain]
    set xg [expr {[lindex $strips 0] - 0.05}]
    pad $xg-0.2 $g1-0.34 $xg+0.2 $g2-0.06
    drop $xg $g1-0.14 [dict get $track $gate]
}
# long devices; MP0's drain joins its gate bar
lassign $MP0 strips s1 s2 g1 g2
rect m1 [lindex $strips 1]-0.13 $g1 [lindex $strips 1]+0.13 $s1+0.1
foreach {device xg} {MP0 -3.6 MP1 0.0 MP4 3.2} {
    lassign [set $device] strips s1 s2 g1 g2
    pad $xg-0.2 $g1-0.35 $xg+0.2 $g2-0.06
    drop $xg $g1-0.15 [dict get $track ib_cmp]
}
# tail strap from MP1's middle strip
lassign $MP1 strips s1 s2
pad -0.4 $s2-0.8 0.4 $s2
rect m2 -0.4 $s2-0.8 0.4 -3.3
pad -0.4 -3.9 0.4 -3.3
lassign $MP4 strips s1 s2
pad 3.8 $s1+0.13 4.2 $s1+0.53
drop 4.0 $s1+0.33 [dict get $track o1]

# nMOS row, bottoms level over the vss rail
set yb -23.9
tie p -10.5 -25.1 17.2 -24.5
foreach x {9.6 16.6} { tie p $x -24.5 $x+0.6 -21.5 }

# nMOS devices, MN1 and MN2 side by side between dummies, sources down to the rail.
# The dummies are 5.6 by 1 um: the loads' width, shorter to save area.
foreach {device w l nf x sources} {Dl 5.6 1 1 -8.1 {0 1} MN1 5.6 5.6 1 -3.5 0 MN2 5.6 5.6 1 3.5 1
        Dr 5.6 1 1 8.1 {0 1} MNS1 1 0.13 1 11.2 0 MN3 1 0.5 2 13.4 {0 2} MN5 1 0.13 1 15.6 0} {
    lassign [mos nmos $w $l $nf $x $yb+$w/2.0 1] strips s1 s2 g1 g2
    set $device [list $strips $s1 $s2 $g1 $g2]
    foreach k $sources { strip [lindex $strips $k] -24.5 $s1+0.1 }
    if {[string match D* $device]} {
        set outer [lindex $strips [expr {$x < 0 ? 0 : 1}]]
        rect m1 $outer-0.13 $s2-0.1 $outer+0.13 $g2
    }
}

# mirror, with the na and nb landings
lassign $MN1 strips s1 s2 g1 g2
rect m1 [lindex $strips 1]-0.13 $s2-0.1 [lindex $strips 1]+0.13 $g2
rect m1 -0.51 $g1 0.51 $g2
foreach x {-0.51 0.51} { stack 1 3 $x-0.25 -19.2 $x+0.25 -18.7 }
# na across to its drop; nb on to its drop, MNS1 and MN3
rect m3 -2.25 -19.2 -0.26 -18.7
rect m3 0.26 -19.2 12.9 -18.7

lassign $MNS1 strips s1 s2 g1 g2
set xd [lindex $strips 1]
pad $xd-0.13 $s1+0.13 $xd+0.27 $s1+0.53
rect m2 $xd-0.08 $s1+0.33 $xd+0.22 -18.95
stack 2 3 $xd-0.13 -19.2 $xd+0.27 -18.7
set xg [expr {[lindex $strips 0] - 0.05}]
pad $xg-0.2 $g1 $xg+0.2 $g2+0.24
drop $xg $g2+0.04 [dict get $track enb]

lassign $MN3 strips s1 s2 g1 g2
pad 12.5 $g1 12.9 $g2+0.24
rect m2 12.55 $g1 12.85 -18.95
stack 2 3 12.5 -19.2 12.9 -18.7
pad 13.2 $s1+0.13 13.6 $s1+0.53
drop 13.4 $s1+0.33 [dict get $track o1]

lassign $MN5 strips s1 s2 g1 g2
set xd [lindex $strips 1]
pad $xd-0.13 $s1+0.13 $xd+0.27 $s1+0.53
drop $xd+0.07 $s1+0.33 [dict get $track cmp]
set xg [expr {[lindex $strips 0] - 0.05}]
pad $xg-0.2 $g1 $xg+0.2 $g2+0.24
drop $xg $g2+0.04 [dict get $track o1]

# tracks, with en, enb and cmp turned down to the bottom edge
foreach {net x1 x2} {ib_cmp -6.0 20.0 en -6.6 18.8 o1 3.8 15.5 cmp 8.7 18.0 enb 10.6 19.6} {
    set y [dict get $track $net]
    rect m3 $x1 $y-0.25 $x2 $y+0.25
}
foreach {net x} {cmp 17.8 en 18.6 enb 19.4} {
    set y [dict get $track $net]
    stack 2 3 $x-0.2 $y-0.25 $x+0.2 $y+0.25
    rect m2 $x-0.15 -25.1 $x+0.15 $y
    label_port $net m2 $x -24.9
}

# ports
label_port det m2 0 3.05
label_port rep m2 0 2.15
label_port ib_cmp m3 19.8 [dict get $track ib_cmp]
label_port vdd m1 -6.255 -7.5
label_port vss m1 -6.49 -24.2

finish lna_comparator
quit -noprompt
