# lna_detector: left of lna_core with gd_p and gd_n on the east edge, det and rep south to the comparator

# pMOS unit finger, um; every finger of the array and of MB is drawn from it
set finger {9 0.25}
set pitch 0.63

# rppd as segments side by side (length, count), each total exactly the schematic's length.
# Every segment keeps its two heads (140 ohm), so RL and RLR get counts with the same share of
# head resistance, 1.3%, and rep still sits at the same ratio to det.
set segments {RGP {20 5} RL {18.75 8} RLR {10 2} RF {10.715 7}}

drc off
undo disable
source [file join [file dirname [info script]] draw.tcl]

# metals lo to hi and every via between them over one small box (0.26 by 0.36 um holds one cut)
proc vias {lo hi args} {
    set box [corners {*}$args]
    for {set i $lo} {$i <= $hi} {incr i} { rect m$i {*}$box }
    for {set i $lo} {$i < $hi} {incr i} { rect via$i {*}$box }
}

# One row of unit fingers with a gate net for each (vdd for a dummy). Gates face s (+1 up) and
# drop on their own stub to a Metal3 track; upward gates use Metal4 stubs, downward ones Metal2,
# so the two rows of an array cross in the channel. Drains and sources face away: drains on Metal2
# to their Metal3 bus, sources on Metal1 into an n-well tie that is the vdd rail.
proc row {name xc yc s gates drains tracks buses} {
    set xc [expr $xc]; set yc [expr $yc]
    lassign $::finger w l
    set nf [llength $gates]
    set contacts [expr {$s > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    put [cell ${name}_[expr {$s > 0 ? "up" : "down"}] pmos [concat [list w $w l $l nf $nf] $contacts \
        {guard 0 conn_gates 0 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0}]] $xc $yc+$s*0.095
    set spans {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$xc + ($i - ($nf - 1) / 2.0) * $::pitch}]
        set net [lindex $gates $i]
        if {$net eq "vdd"} {
            set xk [expr {$x + ($i == 0 ? -0.315 : 0.315)}]
            rect m1 $xk-0.13 $yc+$s*4.3 $xk+0.13 $yc+$s*4.8
            rect m1 $xk-0.13 $yc+$s*4.64 $x+0.13 $yc+$s*4.8
            continue
        }
        set y [dict get $tracks $net]
        set reach [expr {$s > 0 ? 5.5 : 5.3}]
        rect m1 $x-0.13 $yc+$s*4.64 $x+0.13 $yc+$s*$reach
        set stub [expr {$s > 0 ? 4 : 2}]
        rect m$stub $x-0.13 $yc+$s*4.94 $x+0.13 $y
        if {$s > 0} { vias 1 4 $x-0.13 $yc+4.94 $x+0.13 $yc+5.5; vias 3 4 $x-0.13 $y-0.18 $x+0.13 $y+0.18 } \
        else { vias 1 2 $x-0.13 $yc-4.94 $x+0.13 $yc-5.3; vias 2 3 $x-0.13 $y-0.18 $x+0.13 $y+0.18 }
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf / 2.0) * $::pitch}]
        if {![dict exists $drains $k]} {
            rect m1 $x-0.13 $yc-$s*4.3 $x+0.13 $yc-$s*5.3
            continue
        }
        set net [dict get $drains $k]
        set y [expr {$yc - $s * [dict get $buses $net]}]
        rect m2 $x-0.13 $yc-$s*4.07 $x+0.13 $y
        vias 1 2 $x-0.13 $yc-$s*4.07 $x+0.13 $yc-$s*4.43
        vias 2 3 $x-0.13 $y-0.18 $x+0.13 $y+0.18
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        set y [expr {$yc - $s * [dict get $buses $net]}]
        rect m3 [tcl::mathfunc::min {*}$xs]-0.3 $y-0.23 [tcl::mathfunc::max {*}$xs]+0.3 $y+0.23
    }
    set reach [expr {$nf / 2.0 * $::pitch + 0.3}]
    tie n $xc-$reach $yc-$s*5.0 $xc+$reach $yc-$s*5.6
}

# Two rows about yc, the lower one the upper turned half round, in one n-well with a substrate
# ring; the n-well ties reach the vdd rails on Metal3
proc array {name yc upper drains tracks buses} {
    set nf [llength $upper]
    row $name 0 $yc+7.1 -1 $upper $drains $tracks $buses
    row $name 0 $yc-7.1 1 [lreverse $upper] $drains $tracks $buses
    set reach [expr {$nf / 2.0 * $::pitch}]
    rect nwell -$reach-0.66 $yc-13.1 $reach+0.66 $yc+13.1
    foreach s {-1 1} {
        tie p -$reach-1.5 $yc+$s*13.6 $reach+1.5 $yc+$s*14.2
        tie p $s*($reach+1.0) $yc-14.2 $s*($reach+1.5) $yc+14.2
        foreach t {-1 1} {
            vias 1 3 $t*($reach+0.3) $yc+$s*12.1 $t*($reach-0.3) $yc+$s*12.7
            rect m3 $t*($reach+0.3) $yc+$s*12.15 $t*22.6 $yc+$s*12.65
            stack 3 5 $t*21.6 $yc+$s*12.15 $t*22.6 $yc+$s*12.65
        }
        # ring to vss at its lower corners
        vias 1 4 $s*($reach+1.0) $yc-14.2 $s*($reach+1.5) $yc-13.6
        rect m4 $s*($reach+1.0) $yc-14.15 $s*22.9 $yc-13.65
    }
}

# rppd in segments joined head to head on Metal2, after even segments at the top (at the bottom
# with flip); ytop is the centre of the top heads. Returns the centres of the two free heads.
proc series {key x0 step ytop {flip 0}} {
    set x0 [expr $x0]; set step [expr $step]; set ytop [expr $ytop]
    lassign [dict get $::segments $key] l count
    set yh [expr {$l / 2.0 + 0.24}]
    set yc [expr {$ytop - $yh}]
    set xmid [expr {$x0 + ($count - 1) * $step / 2.0}]
    put [cell res_$key res [list w 0.5 l $l nx $count guard 0 bar 0 doports 0]] $xmid $yc
    set side [expr {$flip ? -1 : 1}]
    for {set j 0} {$j < $count - 1} {incr j} {
        set y [expr {$yc + ($j % 2 == 0 ? $side : -$side) * $yh}]
        rect m2 $x0+$j*$step-0.18 $y-0.185 $x0+($j+1)*$step+0.18 $y+0.185
    }
    set xl [expr {$x0 + ($count - 1) * $step}]
    set last [expr {$count % 2 ? $side : -$side}]
    return [list $x0 [expr {$yc - $side * $yh}] $xl [expr {$yc + $last * $yh}]]
}

proc capacitor {side {length {}}} {
    if {$length eq {}} { set length $side }
    set name cap_[string map {. p} $side]_[string map {. p} $length]
    if {$side > 2} { return [cell $name cap [list w $side l $length doports 0]] }
    # the kit's generator leaves the Vmim out of a 1.2 um cap, so it is painted here
    if {$name ni [cellname list allcells]} {
        cell $name cap [list w $side l $length doports 0]
        load $name -silent
        setbox -0.6 -0.6 0.6 0.6
        paint mimcc
        save $name
    }
    return $name
}

# signal pair and replica
set upper {vdd}
for {set i 1} {$i <= 16} {incr i} {
    lappend upper [expr {(($i - 1) / 2 + ($i - 1) % 2) % 2 ? "grn" : "grp"}]
}
lappend upper gp gn
foreach net [lreverse [lrange $upper 1 16]] { lappend upper $net }
lappend upper vdd
set drains {}
for {set k 2} {$k <= 34} {incr k 2} { dict set drains $k [expr {$k == 18 ? "dsum" : "rsum"}] }
array pair 0 $upper $drains {grp 1.005 gp 0.335 gn -0.335 grn -1.005} {rsum 6.1 dsum 6.77}

# rsum and dsum leave downwards on Metal5 from their buses in both rows
foreach {net x y} {dsum 0 13.87 rsum 1.26 13.2} {
    foreach s {-1 1} { vias 3 5 $x-0.2 $s*$y-0.2 $x+0.2 $s*$y+0.2 }
    rect m5 $x-0.2 -39.8 $x+0.2 $y+0.18
}

# gate tracks, p side right and n side left; 0.38 um wide, under the 0.39 um that asks 0.24 um
# beside a line (M3.e), with 0.29 um between them
foreach s {1 -1} {
    rect m3 -$s*0.6 $s*0.335-0.19 $s*12.8 $s*0.335+0.19
    rect m3 -$s*11.0 $s*1.005-0.19 $s*21.0 $s*1.005+0.19
}

# divider: C1 of each side, its C2 and the replica's caps in a column outside it, mirrored.
# C1 is 24 um tall for the 16 fF that the drawn wiring puts on gp and gn.
foreach s {1 -1} gate {gp gn} replica {grp grn} {
    put [capacitor 14 24] $s*9.0 28.5
    put [capacitor 1.2] $s*19.0 30.0
    put [capacitor 1.2] $s*19.0 24.0
    put [capacitor 1.2] $s*19.0 18.0

    # gate spine from the channel to the C1 bottom plate
    rect m4 $s*12.4 $s*0.335-0.23 $s*12.8 15.5
    vias 3 4 $s*12.4 $s*0.335-0.18 $s*12.8 $s*0.335+0.18
    rect m5 $s*12.2 15.0 $s*13.0 16.0
    vias 4 5 $s*12.4 15.1 $s*12.8 15.5

    # C2: C1 bottom plate carried over it to a TopVia1, its own plate to vdd
    rect m5 $s*15.4 31.0 $s*16.6 33.2
    rect m5 $s*15.4 31.8 $s*20.2 33.2
    topvia $s*18.5 32.0 $s*19.5 33.0
    rect m6 $s*18.18 29.18 $s*19.82 33.32
    rect m5 $s*20.2 29.5 $s*21.6 30.5
    rect m5 $s*20.2 17.5 $s*21.6 18.5

    # replica caps: C1R has vdd on top, C2R has the gate on top
    topvia $s*21.6 23.5 $s*22.6 24.5
    rect m6 $s*18.18 23.18 $s*22.92 24.82
    rect m5 $s*17.8 19.8 $s*20.2 22.9
    rect m5 $s*17.8 19.8 $s*21.0 21.0
    topvia $s*18.0 19.9 $s*19.0 20.9
    rect m6 $s*18.18 17.18 $s*19.82 21.12

    # replica gate spine
    rect m4 $s*20.6 $s*1.005-0.2 $s*21.0 20.6
    vias 3 4 $s*20.6 $s*1.005-0.18 $s*21.0 $s*1.005+0.18
    vias 4 5 $s*20.6 20.2 $s*21.0 20.6

    # gate resistors beside the array; the gate end is the last segment, next to the spine
    lassign [series RGP $s*18.02 -$s*0.98 10.315] xb yb xt yt
    rect m2 $s*12.4 $yt-0.185 $xt $yt+0.185
    vias 2 4 $s*12.4 $yt-0.18 $s*12.8 $yt+0.18
    rect m2 $xb-0.18 $yb $xb+0.18 -15.0
    vias 2 3 $xb-0.18 -15.18 $xb+0.18 -14.82
    put [cell res_RGR res {w 0.5 l 12.5 nx 1 guard 0 bar 0 doports 0}] $s*19.0 0
    rect m2 $s*18.82 6.305 $s*21.0 6.675
    vias 2 4 $s*20.6 6.31 $s*21.0 6.67
    rect m2 $s*18.82 -6.675 $s*19.18 -15.8
    vias 2 3 $s*18.82 -15.98 $s*19.18 -15.62
    tie p $s*19.8 -10.8 $s*20.3 10.8
    vias 1 4 $s*19.8 -11.4 $s*20.3 -10.8
    rect m4 $s*19.8 -11.35 $s*22.9 -10.85
}

# supplies: vdd on Metal5 and vss on Metal4 down both edges
foreach s {1 -1} {
    rect m5 $s*21.6 -62.5 $s*22.6 50.0
    rect m4 $s*22.9 -62.5 $s*23.9 50.0
}

# gain-stage drains on TopMetal1 to the C1 top plates, the same turns on both sides
rect m6 2.2 45.0 24.2 46.64
rect m6 2.2 40.0 3.84 46.64
rect m6 -3.84 48.3 24.2 49.94
rect m6 -3.84 40.0 -2.2 49.94

# bias lines between the array and MB, out to the east edge
rect m3 -18.2 -15.2 24.2 -14.8
rect m3 -19.18 -16.0 24.2 -15.6

# MB: two rows of 32 unit fingers about ym, gate bars meeting in the channel, drains up to them
set ym -26.72
lassign $finger unit_w unit_l
foreach s {1 -1} {
    set yc [expr {$ym + $s * 4.72}]
    set name [cell mb_[expr {$s > 0 ? "upper" : "lower"}] pmos [list w $unit_w l $unit_l nf 32 \
        topc [expr {$s < 0}] botc [expr {$s > 0}] guard 0 conn_gates 1 gate_ring 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]]
    put $name 0 $yc-$s*0.095
    for {set k 0} {$k <= 32} {incr k} {
        set x [expr {($k - 16) * $pitch}]
        if {$k % 2} {
            rect m1 $x-0.13 $ym $x+0.13 $yc-$s*4.3
        } else {
            rect m1 $x-0.13 $yc+$s*4.3 $x+0.13 $yc+$s*5.3
        }
    }
    tie n -10.38 $yc+$s*5.0 13.2 $yc+$s*5.6
    vias 1 3 -10.38 $yc+$s*5.1 -9.98 $yc+$s*5.5
    rect m3 -22.6 $yc+$s*5.1 -9.98 $yc+$s*5.5
    stack 3 5 -22.6 $yc+$s*5.1 -21.6 $yc+$s*5.5
}
rect nwell -10.74 -37.44 13.8 -16.0

# ib_det: the gate bar on to MS's drain, and up on Metal4 to its line
rect m1 -10.9 $ym-0.08 12.475 $ym+0.08
vias 1 4 -10.9 $ym-0.2 -10.5 $ym+0.2
rect m4 -10.9 $ym-0.2 -10.5 -14.8
vias 3 4 -10.9 -15.2 -10.5 -14.8

# MS, its drain on the left strip; en leaves east on Metal3
set y0 [expr {$ym + 1.3}]
put [cell ms pmos {w 2 l 0.13 nf 1 topc 1 botc 0 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0}] 12.6 $y0+0.095
rect m1 12.215 $ym 12.475 $y0-0.8
rect m1 12.725 [expr {$ym - 4.72 - 5.3}] 12.985 $y0-0.8
rect m1 12.2 $y0+1.14 13.0 $y0+1.6
vias 1 3 12.4 $y0+1.2 12.8 $y0+1.6
rect m3 12.4 $y0+1.2 24.2 $y0+1.6

# substrate ring round MB, to vss at its lower corner
tie p -11.8 -38.25 14.61 -37.75
tie p -11.8 -38.25 -11.3 -13.6
tie p 14.11 -38.25 14.61 -13.6
tie p 12.35 -14.2 14.61 -13.6
vias 1 4 -11.8 -38.25 -11.3 -37.75
rect m4 -23.9 -38.2 -11.3 -37.8

# ROFF right of MB: ib_det at the top head, ib_off at the bottom one
put [cell roff res {w 2 l 1 nx 1 guard 0 bar 0 doports 0}] 17.5 -18.5
rect m2 16.9 -17.76 17.3 -15.0
vias 2 3 16.9 -15.2 17.3 -14.8
vias 2 3 17.7 -19.44 18.1 -19.04
rect m3 17.7 -19.44 18.1 -15.6

# loads and filters. RL and RLR have both free heads at the top, vss outermost;
# RF and RFR are mirrored, dsum and rsum at the top, det and rep at the bottom.
set ytop -39.6
lassign [series RL -20.9 0.98 $ytop 1] vss_x vss_y load_x load_y
lassign [series RLR 20.9 -0.98 $ytop 1] vss_r vss_ry rload_x rload_y
foreach s {-1 1} key {RF RF} {
    lassign [series $key $s*7.86 -$s*0.98 $ytop] out_x out_y sum_x sum_y
    dict set filter $s [list $out_x $out_y $sum_x $sum_y]
}

# dsum and rsum lines over the heads
rect m3 $load_x-0.18 $ytop-0.2 0.2 $ytop+0.2
rect m3 1.06 $ytop-0.2 $rload_x+0.18 $ytop+0.2
foreach x [list $load_x $rload_x [lindex [dict get $filter -1] 2] [lindex [dict get $filter 1] 2]] {
    vias 2 3 $x-0.18 $ytop-0.2 $x+0.18 $ytop+0.2
}
foreach x {0 1.26} { vias 3 5 $x-0.2 $ytop-0.2 $x+0.2 $ytop+0.2 }
foreach x [list $vss_x $vss_r] s {-1 1} {
    stack 2 4 $x-0.18 $ytop-0.2 $x+0.18 $ytop+0.2
    rect m4 $x $ytop-0.2 $s*22.9 $ytop+0.2
}

# filter caps under RF and RFR, det and rep spines outside them, MD and MDR beside
set ycap -56.25
put [capacitor 7.5] -4.92 $ycap
put [capacitor 7.5] 4.92 $ycap
rect m4 -23.9 -61.0 23.9 -60.4
foreach s {-1 1} net {det rep} {
    lassign [dict get $filter $s] out_x out_y
    stack 4 5 $s*9.0 -61.0 $s*0.84 -60.4

    # RF end up to TopMetal1 and down onto the cap's top plate
    topvia $s*7.36 $out_y-0.5 $s*8.36 $out_y+0.5
    stack 2 5 $out_x-0.2 $out_y-0.2 $out_x+0.2 $out_y+0.2
    rect m6 $s*7.04 $ycap $s*8.68 $out_y+0.82
    rect m2 $s*9.75 $out_y-0.185 $out_x $out_y+0.185
    rect m2 $s*9.75 -62.5 $s*10.05 $out_y+0.185

    # MD: drain to the spine, source to the tie, gate down to enb
    set yd -53.5
    put [cell md nmos {w 0.5 l 0.13 nf 1 topc 0 botc 1 guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0}] $s*11.3 $yd-0.095
    rect m1 $s*11.045-0.13 $yd-0.1 $s*11.045+0.13 $yd+0.5
    rect m1 $s*11.045-0.13 $yd+0.1 $s*9.7 $yd+0.5
    vias 1 2 $s*9.7 $yd+0.1 $s*10.1 $yd+0.5
    rect m1 $s*11.555 $yd-0.18 $s*12.1 $yd+0.18
    tie p $s*12.1 -60.9 $s*12.6 -45.0
    vias 1 4 $s*12.1 -60.9 $s*12.6 -60.4
    rect m1 $s*11.1 $yd-0.9 $s*11.5 $yd-0.39
    vias 1 3 $s*11.1 $yd-1.1 $s*11.5 $yd-0.7
    rect m3 $s*11.1 -62.2 $s*11.5 $yd-0.7
}
rect m3 -11.5 -62.2 11.5 -61.8

# ports
label_port gd_p m6 23.9 45.82
label_port gd_n m6 23.9 49.12
label_port en m3 23.9 $y0+1.4
label_port ib_det m3 23.9 -15.0
label_port ib_off m3 23.9 -15.8
label_port enb m3 0 -62.0
label_port det m2 -9.9 -62.3
label_port rep m2 9.9 -62.3
label_port vdd m5 22.1 0
label_port vss m4 23.4 0

finish lna_detector
quit -noprompt
