# lna_core: RF floorplan, p half on the left and n half on the right of x = 0

# sizes, um: MOS total width, length, fingers; rppd and cap_cmim width, length
set size {
    M1  {88 0.13 16}  M1c {72 0.13 16}  M3  {80 0.13 16}  M5   {64 0.13 16}  Mst {44 0.13 8}
    Mb  {16 4 4}      Mt1 {3.2 4 1}     Mt2 {1.6 4 1}     Ms   {2 0.13 1}    M1cr {4 0.13 1}
    M1r {5 0.13 1}    Mc1 {3 2 1}       Mc2 {1 0.13 4}
    Mp0 {192 2 8}     Mp1 {144 2 6}     Mp2 {192 2 8}     Mp3  {48 2 2}
    Cc  {16 16}       Ck  {18 18}       Co  {10.2 10.2}   Cd   {30 30}
    Rb  {0.5 19}      Rp  {1 6.6}       Rs  {1 1.2}       Rst  {1 0.7}       R1r {2 0.82}
}

# RF core: the stages place their halves at these x, p outside and n inside
set units {-14.7 p -4.9 n 4.9 n 14.7 p}

# passive parts of the core and Mst: cell, x, y, nets (caps top plate first, resistors top head first)
set parts {
    Cc1  Cc   11.0  -18.59 {g1_p rfin_n}    Cc2  Cc  -11.0  -18.59 {g1_n rfin_p}
    Co1  Co  -14.0   77.50 {o2_p rfout_p}   Co2  Co   14.0   77.50 {o2_n rfout_n}
    Ck1  Ck  -14.0   33.80 {o1_p g3_p}      Ck2  Ck   14.0   33.80 {o1_n g3_n}
    Rb1  Rb   27.0  -20.74 {g1_p vb_cg}     Rb2  Rb  -27.0  -20.74 {g1_n vb_cg}
    Rp1  Rp  -27.0   17.53 {vdd o1_p}       Rp2  Rp   27.0   20.53 {vdd o1_n}
    Rst1 Rst  -8.4   21.60 {st_p o1_p}      Rst2 Rst   8.4   21.60 {st_n o1_n}
    Rb3  Rb  -31.0   36.50 {g3_p vb_cs}     Rb4  Rb   31.0   36.50 {g3_n vb_cs}
    Cd1  Cd   57.0  -22.00 {vb_cg vss}      Cd3  Cd   57.0   10.20 {vb_c1 vss}
    Cd2  Cd   57.0   42.40 {vb_cs vss}
}
set mst {0.0 24.0}

# bias block in two rows on either side of its DC tracks: cell, fingers, x, nets (MOS drain gate
# source, resistors top head then bottom head); Db, Dr and Dp are dummies. The upper row leaves the
# core's links to the tracks a free path.
set bias_upper {
    R1r  R1r  1 -24.45 {s1r vss}           R3a  Rs   1 -19.55 {s3r r3a}
    R3b  Rs   1 -15.15 {r3a r3b}           R3c  Rs   1 -10.75 {r3b r3c}
    R3d  Rs   1  -6.35 {r3c vss}           Dp1  Mp3  1   0.24 {vdd vdd vdd}
    Mp0  Mp0  8  13.85 {pg pg vdd}         Mp1  Mp1  6  35.86 {vb_cg pg vdd}
    Mp2  Mp2  8  55.42 {vb_cs pg vdd}      Mp3  Mp3  2  70.22 {vb_c1 pg vdd}
    Dp2  Mp3  1  76.69 {vdd vdd vdd}
}
set bias_lower {
    Db1  Mb   1 -31.46 {vss vss vss}       Mb0  Mb   4 -17.61 {ibias ibias vss}
    Mb1  Mb   4   2.81 {pg ibias vss}      Db2  Mb   1  16.66 {vss vss vss}
    Mt1  Mt1  1  23.94 {t1 ibias vss}      Mt2  Mt2  1  31.22 {t2 ibias vss}
    Mt3  Mt2  1  38.50 {t3 ibias vss}      Ms1  Ms   1  43.84 {ib_det test_on t1}
    Ms2  Ms   1  47.25 {ib_off test_on t2} Ms3  Ms   1  50.66 {ib_cmp test_on t3}
    Dr1  M1cr 1  54.07 {vss vss vss}       M1cr M1cr 1  57.48 {vb_cg vb_c1 d1r}
    M1r  M1r  1  60.89 {d1r vb_cg s1r}     M5r  M1cr 1  64.30 {vb_cs vdd d3r}
    M3r  M1r  1  67.71 {d3r vb_cs s3r}     Dr2  M1cr 1  71.12 {vss vss vss}
    Mc1  Mc1  1  75.47 {vb_c1 vb_c1 sc1}   Mc2a Mc2  4  79.00 {sc1 vb_c1 sc2}
    Mc2b Mc2  4  82.48 {sc2 vb_c1 sc3}
}
# the lower two levels of the Mc2 array sit in the lower row, the upper two over them
set bias_stack {
    Mc2d Mc2  4  79.00 {vss vb_c1 sc4}     Mc2c Mc2  4  82.48 {sc4 vb_c1 sc3}
}
# DC tracks, top down: an upper set for the upper row and the core, a lower set for the lower row,
# and the nets of both joined at the right end
set tracks {
    upper {vss vdd vb_cg vb_cs vb_c1 pg s1r s3r r3a r3b r3c}
    lower {vss vdd vb_cg vb_cs vb_c1 pg s1r s3r ibias test_on t1 t2 t3 ib_det ib_off ib_cmp d1r d3r}
}

drc off
undo disable
set paths [open lna_core_paths.txt w]
source [file join [file dirname [info script]] draw.tcl]

proc passive {key} {
    lassign [dict get $::size $key] w l
    if {$key in {Cc Ck Co Cd}} { return [cell cap_$key cap [list w $w l $l doports 0]] }
    return [cell res_$key res [list w $w l $l nx 1 guard 0 bar 0 doports 0]]
}

# listing records
# a path runs from its start (port, cap or rppd on its net, or DEVICE.terminal) to the device terminal
proc path {name net device terminal budget start} { record path $name $net $device $terminal $budget $start }
proc wire {name layer length width count} { record wire $name $layer [expr $length] [expr $width] $count }
proc main {name layer length width count} {
    wire $name $layer $length $width $count
    record main $name [expr $length] [expr $width]
}
# two branches in parallel, as one length
proc both {a b} { return [expr {$a * $b / ($a + $b)}] }
# two halves that each feed half the current into a common end, as one length
proc shared {a b} { return [expr {($a + $b) / 4.0}] }

# RF half: finger width, length, fingers, reach, ring top, side bar inner and outer x
proc rfsize {key} {
    lassign [dict get $::size $key] total l fingers
    set w [expr {double($total) / $fingers}]
    set nf [expr {$fingers / 2}]
    set reach [expr {$nf * ($l + 0.38) / 2.0}]
    set bi [expr {$reach + 0.42}]
    return [list $w $l $nf $reach [expr {$w / 2.0 + 0.14 + 1.0}] $bi [expr {$bi + 1.5}]]
}

# RF transistor half: gate contacted at both ends into a Metal1 ring, even strips leave down and
# odd strips up on Metal2. A path name adds the listing records of strips and gate.
proc rfmos {kind key x y ybot ytop {name ""} {down ""} {up ""} {gate ""}} {
    set geometry [rfsize $key]
    lassign $geometry w l nf reach yo bi bo
    put [cell rf_${kind}_$key $kind [list w $w l $l nf $nf guard 0 topc 1 botc 1 conn_gates 1 \
        gate_ring 0 viasrc -48 viadrn +48 viagate 0 doports 0]] $x $y
    set pitch [expr {$l + 0.38}]
    set yg [expr {$w / 2.0 + 0.14}]
    # a second poly contact on every finger end, under the ring
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x - $reach + ($k + 0.5) * $pitch}]
        foreach s {-1 1} {
            rect poly $xg-0.15 $y+$s*($w/2.0+0.2) $xg+0.15 $y+$s*($w/2.0+0.72)
            rect pc $xg-0.08 $y+$s*($w/2.0+0.48) $xg+0.08 $y+$s*($w/2.0+0.64)
        }
    }
    foreach s {-1 1} {
        rect m1 $x-$bo $y+$s*$yg $x+$bo $y+$s*$yo
        rect m1 $x+$s*$bi $y-$yo $x+$s*$bo $y+$yo
    }
    # Metal1 stays only on the half of each strip that holds its pads, so that drain and
    # source strips never run side by side; a cascode's own coupling made it unstable before.
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x - $reach + $k * $pitch}]
        if {$k % 2 == 0} {
            rect m2 $xk-0.1 $ybot $xk+0.1 $y-$w/2.0+0.3
            lappend ::cuts [corners $xk-0.2 $y+0.1 $xk+0.2 $y+$w/2.0+0.1]
        } else {
            rect m2 $xk-0.1 $y+$w/2.0-0.3 $xk+0.1 $ytop
            lappend ::cuts [corners $xk-0.2 $y-$w/2.0-0.1 $xk+0.2 $y-0.1]
        }
        if {$name eq ""} { continue }
        set box [corners $xk-0.12 $y-$w/2.0 $xk+0.12 $y+$w/2.0]
        record contact [expr {$k % 2 == 0 ? $down : $up}] ${name}_dc diff {*}$box
        record cut [expr {$k % 2 == 0 ? $down : $up}] ${name}_v via1 {*}$box
    }
    if {$name ne ""} {
        record gate $gate $w $l $nf
        foreach s {-1 1} {
            record contact $gate pc poly {*}[corners $x-$reach $y+$s*($w/2.0+0.12) $x+$reach $y+$s*($w/2.0+0.66)]
        }
    }
    return $geometry
}

# One stage: input halves in A B B A order between one-finger dummies, cascodes right above.
# Sources and drains leave into two bands each (p near, n far), the middle node is a plate. The
# side bars carry the RF gate up to TopMetal1 buses (p low, n high), the cascode gate to Metal4.
proc stage {ylo yhi lower upper names nets turn reach_bus} {
    lassign $nets in mid out gate bias
    lassign $names lo_p lo_n up_p up_n
    lassign [rfsize $lower] w l nf reach yl bi bo
    set yu [lindex [rfsize $upper] 4]
    set half [expr {$reach + 0.1}]
    set sp1 [expr {$ylo - $yl - 2.75}]; set sp2 [expr {$ylo - $yl - 0.75}]
    set mp1 [expr {$ylo + $yl + 0.25}]; set mp2 [expr {$yhi - $yu - 0.25}]
    set op1 [expr {$yhi + $yu + 0.75}]; set op2 [expr {$yhi + $yu + 2.15}]
    foreach {x side} $::units {
        set lo [set lo_$side]; set up [set up_$side]
        rfmos nmos $lower $x $ylo $sp1 $mp2 $lo ${in}_$side ${mid}_$side gate_$lo
        rfmos nmos $upper $x $yhi $mp1 $op2 $up ${mid}_$side ${out}_$side gate_$up

        # plates; n plates reach on into the far bands
        set far [expr {$side eq "n" ? 3.0 : 0.0}]
        foreach {y1 y2} [list $sp1-$far $sp2 $mp1 $mp2 $op1 $op2+$far] { rect m2 $x-$half $y1 $x+$half $y2 }
        stack 2 3 $x-$half $sp1-$far $x+$half [expr {$side eq "n" ? $sp1 - 0.6 : $sp2}] ${in}_$side b
        stack 2 4 $x-$half $op1+$far $x+$half $op2+$far ${out}_$side b
        set strap [expr {$side eq "p" ? $mp1 + 0.15 : $mp2 - 0.55}]
        stack 2 3 $x-$half $strap $x+$half $strap+0.4

        # gate rings: RF gate to TopMetal1, cascode gate to Metal4
        set t [expr {$side eq "p" ? -1 : 1}]
        foreach s {-1 1} {
            set x1 [expr {$x + $s * $bi}]; set x2 [expr {$x + $s * $bo}]
            stack 1 2 $x1 $ylo-$yl $x2 $ylo+$yl ${gate}_$side g
            stack 2 5 $x1 $ylo+$t*($yl-0.8) $x2 $ylo+$t*0.3 ${gate}_$side g
            topvia $x1 $ylo+$t*($yl-0.82) $x2 $ylo+$t*($yl-1.9) ${gate}_$side
            stack 1 2 $x1 $yhi-$yu $x2 $yhi+$yu ${bias}_$up g
            stack 2 4 $x1 $yhi-$yu+0.8 $x2 $yhi+$yu-0.8 ${bias}_$up g
        }
    }
    set edge [expr {[lindex $::units end-1] + $half}]
    set outer [expr {[lindex $::units end-1] + $bo + 0.1}]

    # Bands, the strap pair on the middle plates, the gate buses. The output bands are plain
    # metal, joined only over the halves and in the risers, because Magic takes a band covered in
    # cuts for a contact and prices it far above its metal.
    foreach {net y1 y2 from to} [list ${in}_p $sp1 $sp2 -21.5 $edge ${in}_n $sp1-3.0 $sp1-0.6 -$edge 21.5 \
            ${out}_p $op1 $op2 -27.5 $edge ${out}_n $op1+3.0 $op2+3.0 -$edge 27.5] {
        if {$net in [list ${out}_p ${out}_n]} {
            rect m3 $from $y1 $to $y2
            rect m4 $from $y1 $to $y2
        } else {
            stack 3 4 $from $y1 $to $y2
        }
        if {$net eq "rfin_n"} { stack 2 3 -$edge $y1 $edge $y2 }
        # Metal5 keeps 0.6 um from the wide Cc plates below
        if {$net in [list ${in}_p ${in}_n]} { stack 4 5 $from $y1+0.3 $to $y2 }
    }
    rect m3 -$edge $mp1+0.15 $edge $mp1+0.55
    rect m3 -$edge $mp2-0.55 $edge $mp2-0.15
    rect m6 -$turn*$outer $ylo-$yl+0.5 $turn*$reach_bus $ylo-$yl+2.22
    rect m6 -$turn*$reach_bus $ylo+$yl-2.22 $turn*$outer $ylo+$yl-0.5
    rect m4 -$outer $yhi+0.2 $outer $yhi+1.6

    # ties between the halves and along the bottom, vss shields where p faces n
    foreach x {-19.6 -9.8 0 9.8 19.6} {
        tie p $x-0.3 $sp1+0.3 $x+0.3 $yhi+$yu
        if {$x in {-9.8 9.8}} {
            stack 1 3 $x-0.3 $ylo-$yl $x+0.3 $ylo+$yl
            stack 1 3 $x-0.3 $yhi-$yu $x+0.3 $yhi+$yu
        }
    }
    tie p -21.8 $sp1+0.3 21.8 $sp1+0.9
    rect m1 -35.3 $sp1+0.3 35.3 $sp1+0.9
    foreach x {-35 35} { stack 1 3 $x-0.3 $sp1+0.3 $x+0.3 $sp1+0.9 }

    # one-finger dummies with every terminal on vss
    set dummy [cell rf_dummy_$lower nmos [list w $w l $l nf 1 guard 0 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0]]
    foreach s {-1 1} {
        put $dummy $s*21.0 $ylo
        rect m1 $s*19.3 $ylo-$w/2.0-0.35 $s*21.45 $ylo+$w/2.0+0.35
    }

    # listing: paths and their wires, the device lines
    foreach device $names net [list ${gate}_p ${gate}_n $bias $bias] { path gate_$device $net $device g 2 poly }
    foreach name [list ${gate}_p ${gate}_n ${bias}_$up_p ${bias}_$up_n] { wire $name m1 $reach/3.0 1.16 8 }
    foreach net [list ${mid}_p ${mid}_n ${out}_p ${out}_n] up [list $up_p $up_n $up_p $up_n] terminal {s s d d} \
            start [list $lo_p.d $lo_n.d cap cap] {
        path $net $net $up $terminal 2 $start
    }
    foreach side {p n} far {0 3.0} x {14.7 4.9} {
        main ${mid}_$side m2 $mp2-$mp1 2*$half 2
        wire ${out}_$side m2 $far+0.7 2*$half 2
    }
    foreach side {p n} { record device [set lo_$side] ${mid}_$side ${gate}_$side ${in}_$side }
    foreach side {p n} { record device [set up_$side] ${out}_$side $bias ${mid}_$side }
    return [list $sp1 $sp2 $op1 $op2]
}

# Mst in two halves, each in a cell turned a quarter one way and the other, so that st_p
# leaves left and st_n right and both nets get the outer strips of one half
set target lna_mst
lassign [rfmos pmos Mst 0 0 -5.54 5.54] w l nf reach yo bi bo
rect m2 -$reach-0.1 -5.54 $reach+0.1 -4.14
rect m2 -$reach-0.1 4.14 $reach+0.1 5.54
stack 1 3 -$bo 0.3 -$bi 1.3
save lna_mst
lassign $mst xm ym
set cuts [concat {*}[lmap item $cuts {
    lassign $item x1 y1 x2 y2
    list [list [expr {$xm + $y1}] [expr {$ym - $bo - $x2}] [expr {$xm + $y2}] [expr {$ym - $bo - $x1}]] \
        [list [expr {$xm - $y2}] [expr {$ym + $bo + $x1}] [expr {$xm - $y1}] [expr {$ym + $bo + $x2}]]
}]]

set target lna_build
put lna_mst $xm $ym-$bo 90
put lna_mst $xm $ym+$bo 270
foreach s {-1 1} { rect m2 $s*4.14 $ym-$bo-$reach-0.1 $s*5.54 $ym+$bo+$reach+0.1 }
set ytie [expr {$ym + 2 * $bo + 0.6}]
rect nwell -3.6 $ym-2*$bo-0.6 3.6 $ytie+1.5
tie n -2.0 $ytie 2.0 $ytie+1.0
stack 1 4 -2.0 $ytie 2.0 $ytie+1.0
rect m4 -2.0 $ytie 33.3 $ytie+1.0
stack 4 5 32.7 $ytie 33.3 $ytie+1.0

# stages
set s1 [stage 0 9.4 M1 M1c {M1 M2 M1c M2c} {rfin d1 o1 g1 vb_c1} 1 24.5]
set s2 [stage 53.4 62.8 M3 M5 {M3 M4 M5 M6} {s3 d3 o2 g3 vdd} -1 28.5]

# passive parts
foreach {name key x y nets} $parts {
    put [passive $key] $x $y
    if {$key in {Cc Co Ck}} { record device $name {*}$nets }
}
foreach x {-24.4 -23.0 -21.6 -20.2} { foreach s {1 -1} { put [passive Rs] $s*$x 44.96 } }

# TopMetal1 risers to the next caps, near input band stubs, output labels. A taller riser or a
# wider drain plate meets the budget of o1 and o2 but adds their tanks more capacitance than the
# resistance it saves is worth (note on the wider output risers).
foreach {stage cap top xn1 xn2 out} [list $s1 Ck 27.0 6 20 o1 $s2 Co 78.0 9.5 18.5 o2] {
    lassign $stage sp1 sp2 op1 op2
    foreach {x1 x2 y1 y2 net units} [list -27.3 -17.44 $op1 $op2 ${out}_p {-14.7 14.7} \
            $xn1 $xn2 [expr {$op1 + 3}] [expr {$op2 + 3}] ${out}_n {-4.9 4.9}] {
        # the halves' own stacks stand in for the riser's cuts where it passes over them
        set xs [list $x1]
        foreach u $units {
            if {$u + 2.44 > $x1 && $u - 2.44 < $x2} { lappend xs [expr {$u - 2.44}] [expr {$u + 2.44}] }
        }
        foreach {a b} [concat $xs $x2] {
            if {$b - $a > 1.0} { stack 3 5 $a $y1 $b $y2 $net d }
        }
        topvia $x1+0.4 $y1+0.06 $x2-0.4 $y2-0.06 $net
        rect m6 $x1 $y1 $x2 $top
        label_port $net m3 0 ($y1+$y2)/2
        set xr [expr {($x1 + $x2) / 2.0}]
        main $net m3 [shared {*}[lmap u $units {expr {abs($u - $xr)}}]] $y2-$y1 2
    }
    foreach m {m3 m4} { rect $m -21.5 $sp1-0.3 -17.44 $sp1 }
}

# rfin: Cc2 hangs off the near band's left end, Cc1 under the far band
lassign $s1 sp1 sp2 op1 op2
stack 3 5 -21.5 $sp1-4.2 -17.44 $sp1-0.3 rfin_p_Cc2 d
stack 4 5 3.0 $sp1-3.0 19.0 $sp2-3.0 rfin_n_Cc1 b
rect m5 3.0 -9.99 19.0 $sp1-3.0
# g1: from the bus ends straight down to the Cc top plates, and on to Rb1 and Rb2
foreach s {1 -1} {
    rect m6 $s*22.8 -12.5 $s*24.5 [expr {$s > 0 ? -1.67 : 3.39}]
    rect m6 $s*17.5 -12.5 $s*27.8 -9.9
    stack 2 5 $s*26.5 -11.5 $s*27.5 -10.5
    topvia $s*26.6 -11.4 $s*27.4 -10.6
}
# o1: Rp, Rst and Mst on the bands
foreach s {-1 1} y [list [expr {($op1 + $op2) / 2}] [expr {($op1 + $op2) / 2 + 3}]] {
    stack 2 3 $s*27.0-0.43 $y-0.5 $s*27.0+0.43 $y+0.5
    rect m2 $s*8.83 $y-0.5 $s*7.97 21.21
    stack 2 3 $s*8.83 $y-0.5 $s*7.97 $y+0.5
    rect m2 $s*8.83 22.0 $s*4.14 22.38
}
label_port step_b m3 $xm+0.8 $ym-0.75

# g3: bus ends down to tabs on the Ck bottom plates, Rb3 and Rb4 on the drops
foreach s {-1 1} net {g3_p g3_n} {
    rect m6 $s*26.8 36.0 $s*28.5 [expr {$s < 0 ? 51.98 : 56.54}]
    rect m5 $s*23.6 36.0 $s*28.5 43.6
    topvia $s*25.7 36.4 $s*28.2 43.2 $net k5
    rect m6 $s*26.0 45.2 $s*31.8 47.3
    stack 2 5 $s*30.5 45.74 $s*31.5 46.74
    topvia $s*30.6 45.84 $s*31.4 46.64
}
# s3: near band down to the Rs1 bank, far band over the Rs2 bank
lassign $s2 sp1 sp2 op1 op2
# both reach over every head, so that no head feeds its bank sideways through the via-covered plate
stack 3 4 -25.4 45.5 -17.44 $sp2 s3_p s
stack 4 5 -25.4 $sp1+0.3 -21.5 $sp2
stack 3 4 17.44 $sp1-3.0 25.4 47.05
stack 4 5 21.5 $sp1-2.7 25.4 $sp1-0.6
# the Rs heads take a Metal1 plate of their own, so that their small head vias carry no current
foreach s {-1 1} net {s3_p s3_n} { stack 1 3 $s*29.5 45.4 $s*17.44 47.05 $net r }
foreach s {-1 1} { rect m2 $s*35.3 43.92 $s*19.7 44.32 }
# rfout on tabs of the Co bottom plates
foreach s {-1 1} net {rfout_p rfout_n} {
    rect m5 $s*25.0 79.0 $s*19.0 82.5
    label_port $net m5 $s*24.5 80.75
}

# supplies: vdd on Metal5 and vss on Metal3 up both edges
foreach s {-1 1} {
    rect m5 $s*32.7 -40 $s*33.3 74
    rect m3 $s*34.7 -40 $s*35.3 74
    set y [expr {$s < 0 ? 20.87 : 23.87}]
    rect m2 $s*26.5 $y $s*33.3 $y+0.4
    stack 2 5 $s*32.7 $y $s*33.3 $y+0.4
    rect m4 $s*18.7 63.0 $s*33.3 64.4
    stack 4 5 $s*32.0 62.8 $s*33.3 65.0 [list vdd_M5 vdd_M6] s
    stack 2 3 $s*34.7 43.92 $s*35.3 44.32
}

# vb_cs spines from Rb3 and Rb4, Cd2 on the right one
foreach s {-1 1} {
    rect m3 $s*31.3 -40 $s*30.7 [expr {$s > 0 ? 42.7 : 27.0}]
    stack 2 3 $s*31.3 26.5 $s*30.7 27.0
}
rect m4 31.0 41.9 39.5 42.7
stack 3 4 30.7 41.9 31.3 42.7

# bias capacitors: top plates through TopVia1 left of the Metal5 plate, bottom plates to vss
rect m4 18.7 9.6 39.5 11.0
foreach {y net} {-22.0 vb_cg 10.2 vb_c1 42.4 vb_cs} {
    set y1 [expr {$y > 0 && $y < 20 ? 9.4 : $y - 1.2}]
    set y2 [expr {$y1 + 2.6}]
    set path [expr {$net eq "vb_c1" ? {vb_c1_M1c vb_c1_M2c} : ""}]
    stack 4 5 37.5 $y1 39.5 $y2 $path c
    topvia 37.6 $y1+0.35 39.4 $y2-0.35 $path
    rect m6 37.28 $y1+0.03 43.0 $y2-0.03
    stack 3 5 35.0 $y-10.0 38.0 $y-8.0
    rect m5 35.0 $y-10.0 41.8 $y-8.0
}

# bias row: drains on a Metal1 comb above, sources on a Metal2 comb below, gate stub below;
# every terminal drops on Metal4 to its Metal3 track
set y -76.0
dict for {row nets} $tracks {
    foreach net $nets { dict set track $row,$net $y; set y [expr {$y - 1.2}] }
}
set spans {}
proc drop {net lo x y} {
    set x [expr $x]; set y [expr $y]
    set yt [dict get $::track $::row,$net]
    stack [expr {min($lo, 4)}] [expr {max($lo, 4)}] $x-0.25 $y-0.25 $x+0.25 $y+0.25
    rect m4 $x-0.25 $yt $x+0.25 $y
    stack 3 4 $x-0.25 $yt-0.3 $x+0.25 $yt+0.3
    dict lappend ::spans $::row,$net $x
}
foreach {row list base} {upper bias_upper -70.0 lower bias_lower -121.0 lower bias_stack -117.0} {
    foreach {name key nf x nets} [set $list] {
        if {[string match R* $name]} {
            lassign [dict get $size $key] w l
            set y0 [expr {$base + $l / 2.0 + 0.5}]
            put [passive $key] $x $y0
            foreach net $nets side {1 -1} {
                set xt [expr {$x - $side * ($w / 2.0 + 0.3)}]
                set yh [expr {$y0 + $side * ($l / 2.0 + 0.24)}]
                rect m2 $xt $yh-0.185 $x $yh+0.185
                drop $net 2 $xt $yh
            }
            continue
        }
        lassign [dict get $size $key] total l fingers
        set w [expr {double($total) / $fingers}]
        set kind [expr {[string match Mp* $key] ? "pmos" : "nmos"}]
        set y0 [expr {$base + $w / 2.0 + 0.5}]
        put [cell bias_${key}_$nf $kind [list w $w l $l nf $nf guard 0 topc 0 botc 1 conn_gates 1 \
            viasrc +30 viadrn 0 viagate 0 doports 0]] $x $y0
        lassign $nets drain gate source
        # the generator spaces minimum-length fingers wider once there are several
        set pitch [expr {$nf > 1 && $l < 0.2 ? 0.57 : $l + 0.38}]
        set reach [expr {$nf * $pitch / 2.0}]
        set yb [expr {$y0 + $w / 2.0 + 0.6}]
        set ys [expr {$y0 - $w / 2.0 - 0.7}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x - $reach + $k * $pitch}]
            if {$k % 2 == 0} { rect m1 $xk-0.13 $y0+max($w/2.0-0.2,0.05) $xk+0.13 $yb+0.5 } \
            else { rect m2 $xk-0.1 $ys-0.5 $xk+0.1 $y0-$w/2.0+0.4 }
            # a narrow source strip is too small for Metal1 alone
            if {$k % 2 == 1 && $w < 1} { rect m1 $xk-0.13 $y0 $xk+0.13 $y0+$w/2.0+0.2 }
        }
        rect m1 $x-0.15 $y0-$w/2.0-0.3 $x+0.15 $y0-$w/2.0-0.14
        rect m1 $x-$reach-0.85 $yb $x-$reach+2*($nf/2)*$pitch+0.13 $yb+0.5
        rect m2 $x-$reach+$pitch-0.1 $ys-0.5 $x+$reach+0.85 $ys
        rect m1 $x-0.15 $y0-$w/2.0-0.3 $x+0.15 $ys-1.0
        drop $gate 1 $x $ys-1.25
        if {[dict exists $track $row,$source]} { drop $source 2 $x+$reach+0.6 $ys-0.25 }
        if {[dict exists $track $row,$drain]} { drop $drain 1 $x-$reach-0.6 $yb+0.25; continue }

        # a net off the tracks joins the source comb of the device on the left
        rect m2 $x-$reach-0.75 $ys-0.5 $x-$reach-0.45 $yb+0.5
        stack 1 2 $x-$reach-0.85 $yb $x-$reach-0.35 $yb+0.5
    }
}
# sc3 from the lower to the upper half of the Mc2 array
rect m2 84.07 -121.5 84.37 -117.5

# bias ties: a substrate rail over the lower row, n-well ties above and below the pMOS
tie p -35.3 -113.0 81.0 -112.4
drop vss 1 -35.0 -112.7
set row upper
rect nwell -1.8 -74.0 81.7 -42.0
foreach yn {-73.5 -43.5} {
    tie n -0.8 $yn 80.7 $yn+1.0
    drop vdd 1 80.3 $yn+0.5
}

# links from the core and the bias capacitors down to the tracks, from Metal lo
foreach {net lo x y} {vss 3 -35 -40 vss 3 35 -40 vdd 5 -33 -40 vdd 5 33 -40 vb_cs 3 -31 -40 vb_cs 3 31 -40
                      vb_cg 2 -27 -30.48 vb_cg 2 27 -30.48 vb_c1 4 34.0 9.4 vb_cg 4 39.0 -20.6} {
    drop $net $lo $x $y
}
set x 83.0
foreach net [dict get $tracks upper] {
    if {$net ni [dict get $tracks lower]} { continue }
    rect m4 $x-0.25 [dict get $track lower,$net] $x+0.25 [dict get $track upper,$net]
    foreach row {upper lower} {
        set y [dict get $track $row,$net]
        stack 3 4 $x-0.25 $y-0.3 $x+0.25 $y+0.3
        dict lappend spans $row,$net $x
    }
    set x [expr {$x + 1.0}]
}
dict for {key xs} $spans {
    set y [dict get $track $key]
    rect m3 [tcl::mathfunc::min {*}$xs]-0.25 $y-0.3 [tcl::mathfunc::max {*}$xs]+0.25 $y+0.3
}

# ports
lassign $s1 sp1 sp2
label_port rfin_p m3 -21.0 ($sp1+$sp2)/2
label_port rfin_n m3 21.0 ($sp1+$sp2)/2-3
label_port vdd m5 33.0 73.0
label_port vss m3 35.0 73.0
foreach net {ibias test_on vb_cg ib_det ib_off ib_cmp} {
    label_port $net m3 [tcl::mathfunc::max {*}[dict get $spans lower,$net]] [dict get $track lower,$net]
}

# listing: the rest of each path's wire
foreach {name net device terminal budget start layer length width count} [list \
    rfin_p rfin_p M1 s 1 port m3 [both 6.8 35.7] 1.9 3 \
    rfin_n rfin_n M2 s 1 port m3 [both 16.1 25.9] 2.3 4 \
    rfin_p_Cc2 rfin_p Cc2 b 1 port m5 4.2 4.06 1 \
    rfin_n_Cc1 rfin_n Cc1 b 1 port m3 10.0 2.0 2 \
    g1_p g1_p M1 g 2 cap m6 [both 8.55 37.95] 1.72 1 \
    g1_n g1_n M2 g 2 cap m6 [both 18.35 28.15] 1.72 1 \
    vb_c1_M1c vb_c1 M1c g 5 cap m4 [both 24.8 54.2] 1.4 1 \
    vb_c1_M2c vb_c1 M2c g 5 cap m4 [both 34.6 44.4] 1.4 1 \
    g3_p g3_p M3 g 2 cap m6 [both 12.55 42.05] 1.72 1 \
    g3_n g3_n M4 g 2 cap m6 [both 22.35 32.15] 1.72 1 \
    s3_p s3_p M3 s 2 rppd m3 [both 5.5 34.9] 1.9 3 \
    s3_n s3_n M4 s 2 rppd m3 [both 15.3 25.1] 2.3 3 \
    vdd_M5 vdd M5 g 5 port m4 [expr {1.0 / (2 / 18.3 + 2 / 47.7)}] 1.4 1 \
    vdd_M6 vdd M6 g 5 port m4 [expr {1.0 / (2 / 28.1 + 2 / 37.9)}] 1.4 1 \
    rfout_p rfout_p Co1 b 1 port m5 10.5 3.5 1 \
    rfout_n rfout_n Co2 b 1 port m5 10.5 3.5 1] {
    path $name $net $device $terminal $budget $start
    main $name $layer $length $width $count
}
foreach {name layer length width count} {g1_p m6 8.9 1.7 1 g1_n m6 8.9 1.7 1 g1_p m6 5.0 2.6 1 g1_n m6 5.0 2.6 1
        g3_p m6 13.0 2.5 1 g3_n m6 17.5 2.5 1 rfin_p_Cc2 m3 1.0 4.06 1 rfin_n_Cc1 m5 0.6 16.0 1 rfin_n m2 3.7 4.28 2 s3_n m2 3.7 4.28 2} {
    wire $name $layer $length $width $count
}
close $paths

finish lna_core
quit -noprompt
