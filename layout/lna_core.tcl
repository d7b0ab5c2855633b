# lna_core layout: devices from the kit's generators, wired by hand on a fixed track plan

# device sizes from the schematics, um (MOS: total width, length, fingers; rppd and cap_cmim: w, l)
set size {
    M1   {80 0.13 16}
    M1c  {64 0.13 16}
    M3   {80 0.13 16}
    M5   {64 0.13 16}
    Mst  {44 0.13 8}
    Mb   {16 4 4}
    Mt1  {3.2 4 1}
    Mt2  {1.6 4 1}
    Ms   {2 0.13 1}
    M1cr {4 0.13 1}
    M1r  {5 0.13 1}
    Mc1  {2 0.13 1}
    Mp0  {96 2 4}
    Mp1  {72 2 3}
    Mp2  {96 2 4}
    Mp3  {24 2 1}
    Cc   {16 16}
    Ck   {18 18}
    Co   {10.2 10.2}
    Cd   {30 30}
    Rb   {0.5 19}
    Rp   {1 6.6}
    Rs   {1 1.2}
    Rst  {1 0.7}
    R1r  {2 0.82}
    Rc1  {0.5 18}
}

# devices: kind, size, parts it is split into, nets
# MOS nets are drain gate source, resistors top head then bottom head, caps top plate then bottom plate.
# Dummies have every terminal on vss (vdd for pMOS), so LVS drops them.
set devices {
    Dn1  {nmos M1   16 {vss vss vss}}
    M1a  {nmos M1   2 {d1_p g1_p rfin_p}}
    M2a  {nmos M1   2 {d1_n g1_n rfin_n}}
    M2b  {nmos M1   2 {d1_n g1_n rfin_n}}
    M1b  {nmos M1   2 {d1_p g1_p rfin_p}}
    Dn2  {nmos M1   16 {vss vss vss}}
    M1c  {nmos M1c  1 {o1_p vb_c1 d1_p}}
    M2c  {nmos M1c  1 {o1_n vb_c1 d1_n}}
    Cc1  {cap  Cc   1 {g1_p rfin_n}}
    Cc2  {cap  Cc   1 {g1_n rfin_p}}
    Rb1  {res  Rb   1 {vb_cg g1_p}}
    Rb2  {res  Rb   1 {vb_cg g1_n}}
    Rp1  {res  Rp   1 {vdd o1_p}}
    Rp2  {res  Rp   1 {vdd o1_n}}
    Rst1 {res  Rst  1 {o1_p st_p}}
    Rst2 {res  Rst  1 {o1_n st_n}}
    Mst  {pmos Mst  1 {st_n step_b st_p}}
    Ck1  {cap  Ck   1 {o1_p g3_p}}
    Ck2  {cap  Ck   1 {o1_n g3_n}}
    Rb3  {res  Rb   1 {vb_cs g3_p}}
    Rb4  {res  Rb   1 {vb_cs g3_n}}
    Dn3  {nmos M3   16 {vss vss vss}}
    M3a  {nmos M3   2 {d3_p g3_p s3_p}}
    M4a  {nmos M3   2 {d3_n g3_n s3_n}}
    M4b  {nmos M3   2 {d3_n g3_n s3_n}}
    M3b  {nmos M3   2 {d3_p g3_p s3_p}}
    Dn4  {nmos M3   16 {vss vss vss}}
    M5   {nmos M5   1 {o2_p vdd d3_p}}
    M6   {nmos M5   1 {o2_n vdd d3_n}}
    Rs1a {res  Rs   1 {s3_p vss}}
    Rs1b {res  Rs   1 {s3_p vss}}
    Rs1c {res  Rs   1 {s3_p vss}}
    Rs1d {res  Rs   1 {s3_p vss}}
    Rs2a {res  Rs   1 {s3_n vss}}
    Rs2b {res  Rs   1 {s3_n vss}}
    Rs2c {res  Rs   1 {s3_n vss}}
    Rs2d {res  Rs   1 {s3_n vss}}
    Co1  {cap  Co   1 {o2_p rfout_p}}
    Co2  {cap  Co   1 {o2_n rfout_n}}
    Db1  {nmos Mb   4 {vss vss vss}}
    Db2  {nmos Mb   4 {vss vss vss}}
    Mb0  {nmos Mb   1 {ibias ibias vss}}
    Mb1  {nmos Mb   1 {pg ibias vss}}
    Mt1  {nmos Mt1  1 {t1 ibias vss}}
    Mt2  {nmos Mt2  1 {t2 ibias vss}}
    Mt3  {nmos Mt2  1 {t3 ibias vss}}
    Ms1  {nmos Ms   1 {ib_det test_on t1}}
    Ms2  {nmos Ms   1 {ib_off test_on t2}}
    Ms3  {nmos Ms   1 {ib_cmp test_on t3}}
    Dr1  {nmos M1cr 1 {vss vss vss}}
    Dr2  {nmos M1cr 1 {vss vss vss}}
    M1cr {nmos M1cr 1 {vb_cg vb_c1 d1r}}
    M1r  {nmos M1r  1 {d1r vb_cg s1r}}
    R1r  {res  R1r  1 {s1r vss}}
    M5r  {nmos M1cr 1 {vb_cs vdd d3r}}
    M3r  {nmos M1r  1 {d3r vb_cs s3r}}
    R3a  {res  Rs   1 {s3r r3a}}
    R3b  {res  Rs   1 {r3a r3b}}
    R3c  {res  Rs   1 {r3b r3c}}
    R3d  {res  Rs   1 {r3c vss}}
    Mc1  {nmos Mc1  1 {vb_c1 vb_c1 sc1}}
    Rc1  {res  Rc1  1 {sc1 vss}}
    Cd1  {cap  Cd   1 {vb_cg vss}}
    Cd2  {cap  Cd   1 {vb_cs vss}}
    Cd3  {cap  Cd   1 {vb_c1 vss}}
    Dp1  {pmos Mp3  1 {vdd vdd vdd}}
    Dp2  {pmos Mp3  1 {vdd vdd vdd}}
    Mp0  {pmos Mp0  1 {pg pg vdd}}
    Mp1  {pmos Mp1  1 {vb_cg pg vdd}}
    Mp2  {pmos Mp2  1 {vb_cs pg vdd}}
    Mp3  {pmos Mp3  1 {vb_c1 pg vdd}}
}

# rows of groups, top to bottom; a group shares one tie rail (p: substrate, n: n-well)
set rows {
    {{p Cd1 Rb1 Cc1 Dn1 M1a M2a M2b M1b Dn2 Cc2 Rb2 Cd3 Cd2}}
    {{p M1c Rp1 Co1 M5 Rs1a Rs1b Rs1c Rs1d Rb3 Ck1 Dn3 M3a M4a Rst1} {n Mst} {p Rst2 M4b M3b Dn4 Ck2 Rb4 Rs2d Rs2c Rs2b Rs2a M6 Co2 Rp2 M2c}}
    {{p Db1 Mb0 Mb1 Mt1 Mt2 Mt3 Db2 Ms1 Ms2 Ms3 Dr1 M1cr M1r M5r M3r Mc1 Dr2 R1r R3a R3b R3c R3d Rc1} {n Dp1 Mp0 Mp1 Mp2 Mp3 Dp2}}
}

# track order in every channel and wire width, um; RF current paths are wide
set nets {
    vss 2 rfin_p 1.5 rfin_n 1.5 g1_p 0.5 g1_n 0.5 d1_p 1 d1_n 1 vb_c1 0.5 o1_p 1 o1_n 1
    st_p 0.5 st_n 0.5 step_b 0.5 vdd 2 g3_p 0.5 g3_n 0.5 vb_cs 0.5 d3_p 1 d3_n 1 s3_p 1 s3_n 1
    o2_p 1 o2_n 1 rfout_p 0.5 rfout_n 0.5 vb_cg 0.5 ibias 0.5 pg 0.5 test_on 0.5
    t1 0.5 t2 0.5 t3 0.5 ib_det 0.5 ib_off 0.5 ib_cmp 0.5 d1r 0.5 s1r 0.5
    d3r 0.5 s3r 0.5 r3a 0.5 r3b 0.5 r3c 0.5 sc1 0.5
}
set rf {rfin_p rfin_n g1_p g1_n d1_p d1_n o1_p o1_n st_p st_n g3_p g3_n d3_p d3_n s3_p s3_n o2_p o2_n rfout_p rfout_n}
# Cc2 is wired as the mirror image of Cc1, and the two gate tracks are drawn to equal length
set mirrored {Cc2}
set balanced {g1_p g1_n}
set ports {rfin_p rfin_n rfout_p rfout_n o1_p o1_n o2_p o2_n ibias test_on step_b vb_cg ib_det ib_off ib_cmp vdd vss}

drc off
undo disable

set space 0.8
set trackspace 0.6
set rfspace 2.4
set rowspace 4.0
set drop 4.0

proc q {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

# via stack from a layer to metal4, as the contact types that join each pair
proc stack {from x y width height} {
    set order {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
    set start [lsearch $order $from]
    set stop [lsearch $order m4]
    set step [expr {$start < $stop ? 1 : -1}]
    for {set i [expr {$start + $step}]} {($i - $stop) * $step < 0} {incr i [expr {2 * $step}]} {
        rect [lindex $order $i] [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

proc width_of {net} { return [dict get $::nets $net] }

# RF tracks keep a wider space to their neighbours
proc gap {above below} {
    if {$above in $::rf || $below in $::rf} { return $::rfspace }
    return $::trackspace
}

# device cells
proc draw_cell {name kind params} {
    load $name -silent
    box values 0 0 0 0
    switch $kind {
        nmos { sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $params] }
        pmos { sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $params] }
        res  { sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] $params] }
        cap  { sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] $params] }
    }
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

proc device_params {kind key parts} {
    set values [dict get $::size $key]
    switch $kind {
        nmos - pmos {
            lassign $values total length fingers
            set fingers [expr {$fingers / $parts}]
            set width [expr {double($total) / $parts / $fingers}]
            if {$fingers > 1 && $width < 2.8} {
                error "$key: fingers under 2.8 um leave too little room for the source vias"
            }
            return [list w $width l $length nf $fingers guard 0 topc 0 botc 1 conn_gates 1 \
                viasrc +30 viadrn 0 viagate 0 doports 0]
        }
        res {
            lassign $values width length
            return [list w $width l $length nx 1 guard 0 bar 0 doports 0]
        }
        cap {
            lassign $values width length
            return [list w $width l $length doports 0]
        }
    }
}

# terminals: net, layer of the via stack, x, y, stack width and height
set terminals {}
proc terminal {net layer x y height} {
    lappend ::terminals [list $net $layer $x $y [width_of $net] [expr {max($height, 0.6)}]]
}

# wiring painted after the devices are flattened into lna_core
set wiring {}
proc wire {layer x1 y1 x2 y2} { lappend ::wiring [list $layer $x1 $y1 $x2 $y2] }
set cuts {}
proc cut {layer x1 y1 x2 y2} { lappend ::cuts [list $layer $x1 $y1 $x2 $y2] }

# place one device with its lower bbox edge on the row's baseline; returns the next free x
proc place {name cursor baseline} {
    global space
    lassign [dict get $::devices $name] kind key parts nets
    set params [device_params $kind $key $parts]
    set cell "dev_$name"
    lassign [dict get $::bboxes $name] bx1 by1 bx2 by2
    set y0 [expr {$baseline - $by1}]

    switch $kind {
        nmos - pmos {
            lassign $nets drain gate source
            set w [dict get $params w]
            set l [dict get $params l]
            set nf [dict get $params nf]
            # Drains leave on Metal1 above the device and sources on Metal2 below it, so no strap of
            # one terminal runs over the fingers of the other. With viasrc +30 the generator puts the
            # source vias in the lower 30% of each source finger and none on the drains.
            set pitch [expr {$l + 0.38}]
            set first [expr {-$nf * $pitch / 2.0}]
            set wd [width_of $drain]
            set ws [width_of $source]

            set half [expr {max($bx2, [width_of $gate] / 2.0 + 0.2)}]
            set xd [expr {$cursor + $wd / 2.0}]
            set x0 [expr {$xd + $wd / 2.0 + $space + $half}]
            set xs [expr {$x0 + $half + $space + $ws / 2.0}]

            # Metal1 is taken off the lower half of each drain strip and the upper half of each
            # source strip. Two full strips side by side couple about 0.15 fF per um, which is
            # enough across a cascode to turn its output conductance negative.
            set ym [expr {$y0 + 0.095}]
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$x0 + $first + $k * $pitch}]
                if {$k % 2 == 0} {
                    cut m1 [expr {$x - 0.2}] [expr {$y0 - $w / 2.0 + 0.05}] [expr {$x + 0.2}] [expr {$ym - 0.1}]
                } else {
                    cut m1 [expr {$x - 0.2}] [expr {$ym + 0.1}] [expr {$x + 0.2}] [expr {$y0 + $w / 2.0 + 0.1}]
                }
            }

            # drain comb
            set yd1 [expr {$y0 + $w / 2.0 + 0.6}]
            set yd2 [expr {$yd1 + $wd}]
            for {set k 0} {$k <= $nf} {incr k 2} {
                set x [expr {$x0 + $first + $k * $pitch}]
                wire m1 [expr {$x - 0.13}] [expr {$y0 + $w / 2.0 - 0.2}] [expr {$x + 0.13}] $yd2
            }
            wire m1 [expr {$xd - $wd / 2.0}] $yd1 [expr {$x0 + $first + 2 * ($nf / 2) * $pitch + 0.13}] $yd2
            terminal $drain m1 $xd [expr {($yd1 + $yd2) / 2.0}] $wd

            # source comb
            set ys2 [expr {$baseline - 0.3}]
            set ys1 [expr {$ys2 - $ws}]
            for {set k 1} {$k <= $nf} {incr k 2} {
                set x [expr {$x0 + $first + $k * $pitch}]
                wire m2 [expr {$x - 0.1}] $ys1 [expr {$x + 0.1}] [expr {$y0 - $w / 2.0 + 0.4}]
            }
            wire m2 [expr {$x0 + $first + $pitch - 0.1}] $ys1 [expr {$xs + $ws / 2.0}] $ys2
            terminal $source m2 $xs [expr {($ys1 + $ys2) / 2.0}] $ws

            # gate, below the source comb
            set yg [expr {$y0 - $w / 2.0 - 0.125}]
            set ys [expr {$ys1 - 0.6}]
            wire m1 [expr {$x0 - 0.15}] $yg [expr {$x0 + 0.15}] $ys
            terminal $gate m1 $x0 $ys 0.6
            set next [expr {$xs + [width_of $source] / 2.0 + $space}]
        }
        res {
            lassign $nets top bottom
            set w [dict get $params w]
            set l [dict get $params l]
            set xt [expr {$cursor + [width_of $top] / 2.0}]
            set x0 [expr {$xt + [width_of $top] / 2.0 + $space - $bx1}]
            set xb [expr {$x0 + $bx2 + $space + [width_of $bottom] / 2.0}]
            set pad [expr {$w / 2.0 - 0.07}]
            set yt [expr {$y0 + $l / 2.0 + 0.24}]
            set yb [expr {$y0 - $l / 2.0 - 0.24}]
            wire m2 [expr {$xt - [width_of $top] / 2.0}] [expr {$yt - 0.185}] [expr {$x0 + $pad}] [expr {$yt + 0.185}]
            terminal $top m2 $xt $yt 0.37
            wire m2 [expr {$x0 - $pad}] [expr {$yb - 0.185}] [expr {$xb + [width_of $bottom] / 2.0}] [expr {$yb + 0.185}]
            terminal $bottom m2 $xb $yb 0.37
            set next [expr {$xb + [width_of $bottom] / 2.0 + $space}]
        }
        cap {
            lassign $nets top bottom
            set w [dict get $params w]
            set x0 [expr {$cursor - $bx1}]
            set ys [expr {$baseline - 1.8}]
            set side [expr {$name in $::mirrored ? -1 : 1}]
            set xt [expr {$x0 + $side * $w / 4.0}]
            set xb [expr {$x0 - $side * $w / 4.0}]
            wire m6 [expr {$xt - 1.0}] [expr {$y0 - $w / 2.0 + 1.0}] [expr {$xt + 1.0}] [expr {$ys - 1.0}]
            wire via5 [expr {$xt - 0.5}] [expr {$ys - 0.5}] [expr {$xt + 0.5}] [expr {$ys + 0.5}]
            terminal $top m5 $xt $ys 2.0
            wire m5 [expr {$xb - 1.0}] [expr {$y0 + $by1 + 0.5}] [expr {$xb + 1.0}] [expr {$ys - 1.0}]
            terminal $bottom m5 $xb $ys 2.0
            set next [expr {$x0 + $bx2 + $space}]
        }
    }
    puts "placed $name at [q $x0] [q $y0]"
    box position 0 0
    load lna_core_devices -silent
    getcell $cell child 0 0 parent [q $x0]um [q $y0]um
    return $next
}

# tie rail above a group, a column in every gap, and the rail's drop at the group's left end
proc ties {well x1 x2 gaps baseline top} {
    if {$well eq "p"} {
        set diff psd; set cut psc; set net vss; set half 0.3
    } else {
        # n-well ties are 1 um wide, which the kit's NBL.a rule wants
        set diff nsd; set cut nsc; set net vdd; set half 0.5
    }
    set yr [expr {$top + 2.6 + $half}]
    set rail $x1
    wire m1 $x1 [expr {$yr - $half}] $x2 [expr {$yr + $half}]
    if {$well eq "n"} {
        wire nwell [expr {$x1 - 1.0}] [expr {$baseline - 0.3}] [expr {$x2 + 1.0}] [expr {$yr + $half + 0.5}]
    }
    set x1 [expr {$x1 + [width_of $net] + 0.3}]
    wire $diff $x1 [expr {$yr - $half}] $x2 [expr {$yr + $half}]
    wire $cut [expr {$x1 + 0.1}] [expr {$yr - $half + 0.1}] [expr {$x2 - 0.1}] [expr {$yr + $half - 0.1}]
    foreach x $gaps {
        wire $diff [expr {$x - $half}] [expr {$baseline + 0.5}] [expr {$x + $half}] $yr
        wire $cut [expr {$x - $half + 0.1}] [expr {$baseline + 0.6}] [expr {$x + $half - 0.1}] $yr
    }
    terminal $net m1 [expr {$rail + [width_of $net] / 2.0}] $yr [expr {2 * $half}]
    return [expr {$yr + $half}]
}

# devices
set bboxes {}
set heights {}
foreach row $rows {
    set height 0.0
    foreach group $row {
        foreach name [lrange $group 1 end] {
            lassign [dict get $devices $name] kind key parts
            set bbox [draw_cell dev_$name $kind [device_params $kind $key $parts]]
            dict set bboxes $name $bbox
            lassign $bbox bx1 by1 bx2 by2
            set height [expr {max($height, $by2 - $by1)}]
        }
    }
    lappend heights $height
}

# Where a p device sits beside an n device, the source drop of one runs beside the drain drop
# of the other, so a vss strip on Metal4 goes down the gap between them.
proc half_of {name} {
    lassign [dict get $::devices $name] kind key parts nets
    if {$kind ni {nmos pmos}} { return "" }
    foreach net $nets {
        if {[string match *_p $net]} { return p }
        if {[string match *_n $net]} { return n }
    }
    return ""
}
proc facing {left right} {
    set a [half_of $left]
    set b [half_of $right]
    return [expr {$a ne "" && $b ne "" && $a ne $b}]
}
set shields {}

set x_start 0.0
set baseline 0.0
set channels {}
foreach row $rows {
    set first [llength $terminals]
    set cursor $x_start
    foreach group $row {
        set well [lindex $group 0]
        set x1 $cursor
        set cursor [expr {$cursor + [width_of [expr {$well eq "p" ? "vss" : "vdd"}]] + $space}]
        set gaps {}
        set pending {}
        set previous ""
        foreach name [lrange $group 1 end] {
            if {$previous ne "" && [facing $previous $name]} {
                lappend pending [list [lindex $gaps end] $previous $name]
            }
            set cursor [place $name $cursor $baseline]
            lappend gaps [expr {$cursor + 0.5}]
            set cursor [expr {$cursor + 1.0 + $space}]
            set previous $name
        }
        set gaps [lrange $gaps 0 end-1]
        set top 0.0
        foreach name [lrange $group 1 end] {
            lassign [dict get $bboxes $name] bx1 by1 bx2 by2
            set top [expr {max($top, $by2 - $by1)}]
        }
        ties $well $x1 $cursor $gaps $baseline [expr {$baseline + $top}]
        foreach item $pending {
            lassign $item x left right
            set source [lindex [dict get $devices $left] 3 2]
            set drain [lindex [dict get $devices $right] 3 0]
            lappend shields [list [llength $channels] $x [expr {$baseline + $top + 2.0}] $source $drain]
        }
        set cursor [expr {$cursor + 4.0}]
    }
    lappend channels [list $first [llength $terminals] [expr {$baseline - $drop}]]
    set used {}
    foreach terminal [lrange $terminals $first end] { dict set used [lindex $terminal 0] 1 }
    set depth 0.0
    set above ""
    foreach {net width} $nets {
        if {![dict exists $used $net]} { continue }
        if {$above ne ""} { set depth [expr {$depth + [gap $above $net]}] }
        set depth [expr {$depth + $width}]
        set above $net
    }
    set next [lindex $heights [llength $channels]]
    if {$next eq ""} { set next 0.0 }
    set baseline [expr {$baseline - $drop - $depth - $rowspace - $next - 4.2}]
}

load lna_core_devices
flatten lna_core
load lna_core
foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    erase $layer
}
foreach item $wiring { rect {*}$item }

# channels below each row, one track for each net that the row uses
set spans {}
set links {}
set index 0
foreach channel $channels {
    lassign $channel first last ytop
    set row_terminals [lrange $terminals $first [expr {$last - 1}]]
    set used {}
    foreach terminal $row_terminals {
        lassign $terminal net layer x
        if {[dict exists $used $net]} {
            lassign [dict get $used $net] lo hi
            dict set used $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set used $net [list $x $x]
        }
    }
    foreach {plus minus} $balanced {
        if {![dict exists $used $plus] || ![dict exists $used $minus]} { continue }
        lassign [dict get $used $plus] lo1 hi1
        lassign [dict get $used $minus] lo2 hi2
        set axis [expr {(min($lo1, $lo2) + max($hi1, $hi2)) / 2.0}]
        dict set used $plus [list [expr {min($lo1, 2 * $axis - $hi2)}] [expr {max($hi1, 2 * $axis - $lo2)}]]
        dict set used $minus [list [expr {min($lo2, 2 * $axis - $hi1)}] [expr {max($hi2, 2 * $axis - $lo1)}]]
    }

    set y $ytop
    set tracks {}
    set above ""
    foreach {net width} $nets {
        if {![dict exists $used $net]} { continue }
        if {$above ne ""} { set y [expr {$y - [gap $above $net]}] }
        set yc [expr {$y - $width / 2.0}]
        dict set tracks $net $yc
        dict lappend links $net [list $index $yc]
        set y [expr {$y - $width}]
        set above $net
    }
    foreach terminal $row_terminals {
        lassign $terminal net layer x yt width height
        stack $layer $x $yt $width $height
        set yc [dict get $tracks $net]
        rect m4 [expr {$x - $width / 2.0}] [expr {$yt}] [expr {$x + $width / 2.0}] [expr {$yc - $width / 2.0}]
        rect via3 [expr {$x - $width / 2.0}] [expr {$yc - $width / 2.0}] [expr {$x + $width / 2.0}] [expr {$yc + $width / 2.0}]
    }
    foreach shield $shields {
        lassign $shield row x ytop source drain
        if {$row != $index} { continue }
        set yv [dict get $tracks vss]
        set ylow [expr {max([dict get $tracks $source], [dict get $tracks $drain]) + 1.0}]
        rect m4 [expr {$x - 0.3}] $ytop [expr {$x + 0.3}] [expr {min($ylow, $yv - 0.3)}]
        rect via3 [expr {$x - 0.3}] [expr {$yv - 0.3}] [expr {$x + 0.3}] [expr {$yv + 0.3}]
        lassign [dict get $used vss] lo hi
        dict set used vss [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }

    dict for {net span} $used {
        lassign $span lo hi
        dict set spans $net,$index [list $lo $hi [dict get $tracks $net]]
    }
    incr index
}

# nets on more than one row meet on a vertical link beside the rows, on the side nearer their devices
set x_end 0.0
foreach terminal $terminals { set x_end [expr {max($x_end, [lindex $terminal 2] + [lindex $terminal 4] / 2.0)}] }
set link_x(left) [expr {$x_start - 2.0}]
set link_x(right) [expr {$x_end + 2.0}]
foreach {net width} $nets {
    if {![dict exists $links $net] || [llength [dict get $links $net]] < 2} { continue }
    set sum 0.0
    set count 0
    foreach terminal $terminals {
        if {[lindex $terminal 0] eq $net} { set sum [expr {$sum + [lindex $terminal 2]}]; incr count }
    }
    if {$sum / $count < ($x_start + $x_end) / 2.0} {
        set side left
        set x [expr {$link_x(left) - $width / 2.0}]
        set link_x(left) [expr {$link_x(left) - $width - $space}]
    } else {
        set side right
        set x [expr {$link_x(right) + $width / 2.0}]
        set link_x(right) [expr {$link_x(right) + $width + $space}]
    }
    set ys {}
    foreach place [dict get $links $net] {
        lassign $place index yc
        lappend ys $yc
        lassign [dict get $spans $net,$index] lo hi
        dict set spans $net,$index [list [expr {min($lo, $x)}] [expr {max($hi, $x)}] $yc]
        rect via3 [expr {$x - $width / 2.0}] [expr {$yc - $width / 2.0}] [expr {$x + $width / 2.0}] [expr {$yc + $width / 2.0}]
    }
    rect m4 [expr {$x - $width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $width / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $width / 2.0}]
}

dict for {key span} $spans {
    lassign $span lo hi yc
    set net [lindex [split $key ,] 0]
    set width [width_of $net]
    rect m3 [expr {$lo - $width / 2.0}] [expr {$yc - $width / 2.0}] [expr {$hi + $width / 2.0}] [expr {$yc + $width / 2.0}]
}

# port labels on the first track of each port
foreach net $ports {
    set key [lindex [lsort [lsearch -all -inline [dict keys $spans] $net,*]] 0]
    lassign [dict get $spans $key] lo hi yc
    box values [q $lo]um [q $yc]um [q $lo]um [q $yc]um
    label $net c m3
    port make
}

select top cell
puts "lna_core bbox [box values]"
save lna_core
gds write lna_core
quit -noprompt
