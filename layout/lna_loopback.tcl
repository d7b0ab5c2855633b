# lna_loopback: left of the core beside rfin_p, tone on the macro's edge to the west, rfin_p and
# rfin_n east towards the core, loop_on and loop_off south towards lna_ctrl

# sizes, um: MOS finger width, length, fingers; rppd width, length
set size {
    Msw {5 0.13 4}    Msh {4 0.13 1}
    Rterm {10 1.65}   Rinj {4 1.25}
}

# columns: Rterm, Rinj pair, Msh, Msw; the halves mirror about y = 0, p below and n above
set xt 1.8
set xr 5.8
set xh 8.9
set xs 11.1
set ys 4.0
set yr 3.2
set east 14.2
set west -0.8
set edge 8.8

drc off
undo disable
source [file join [file dirname [info script]] draw.tcl]

proc device {name kind key params} {
    lassign [dict get $::size $key] w l nf
    set base [list w $w l $l guard 0 doports 0]
    if {$kind eq "res"} { return [cell $name res [concat $base {nx 1 bar 0}]] }
    return [cell $name nmos [concat $base [list nf $nf topc 1 botc 1 conn_gates 1 viagate 0] $params]]
}
# even strips take vias at the inner end, odd strips at the outer end
set sw [device lb_sw nmos Msw {viadrn +48 viasrc -48}]
set sh [device lb_sh nmos Msh {viadrn 0 viasrc +48}]
set rinj [device lb_rinj res Rinj {}]
set rterm [device lb_rterm res Rterm {}]

# termination, tone head west and vss head east
put $rterm $xt 0 90
rect m1 $xt+0.92 -4.9 3.6 4.9

# one half: s = 1 draws the n half above the axis, s = -1 the p half below it
proc half {s side gate} {
    global xr xh xs ys yr east
    set flip [expr {$s > 0 ? 0 : "v"}]
    put $::rinj $xr $s*$yr 90
    put $::sh $xh $s*$ys $flip
    put $::sw $xs $s*$ys $flip

    # injector bar near the axis: Rinj head, Msh drain, Msw sources
    rect m2 $xr+0.68 $s*0.45 $xs+1.12 $s*0.95
    rect m2 $xr+0.68 $s*0.45 $xr+1.05 $s*($yr-1.5)
    rect m2 $xh+0.155 $s*0.45 $xh+0.355 $s*($ys-1.0)
    foreach k {-1.02 0 1.02} { rect m2 $xs+$k-0.1 $s*0.45 $xs+$k+0.1 $s*($ys-1.0) }

    # Msh source to the tie on its west; its inner gate bar is too small alone
    rect m1 $xh-0.255 $s*($ys-2.4) $xh+0.255 $s*($ys-2.14)
    rect m1 $xh-0.385 $s*($ys-0.2) 8.0 $s*($ys+0.2)

    # rfin bar away from the axis, east to the port
    set y1 [expr {$ys + 3.1}]; set y2 [expr {$ys + 3.7}]
    foreach k {-0.51 0.51} { rect m2 $xs+$k-0.1 $s*($ys+1.0) $xs+$k+0.1 $s*$y2 }
    rect m2 $xs-0.61 $s*$y1 $east $s*$y2
    stack 2 3 $east-0.6 $s*$y1 $east $s*$y2
    label_port rfin_$side m3 $east-0.3 $s*($y1+$y2)/2

    # Msw gate from its outer bar, west of the rfin bar
    rect m1 $xs-1.02 $s*($ys+2.64) $xs+1.02 $s*($ys+2.8)
    rect m1 9.4 $s*($ys+2.64) $xs-1.02 $s*($ys+2.8)
    rect m1 9.4 $s*($ys+2.64) 9.7 $s*7.9
    if {$gate eq "vss"} {
        rect m1 9.4 $s*7.9 9.7 $s*8.2
    } else {
        stack 1 2 9.35 $s*7.5 9.75 $s*7.95
        rect m2 9.4 $s*7.5 9.7 $s*$::edge
        label_port $gate m2 9.55 $s*($::edge-0.1)
    }

    # Msh gate up to the loop_off spine
    rect m1 $xh-0.255 $s*($ys+2.14) $xh+0.255 $s*($ys+3.0)
    stack 1 3 $xh-0.255 $s*($ys+2.5) $xh+0.255 $s*($ys+3.0)
}
half 1 n vss
half -1 p loop_on

# tone: Rterm head to the spine on the Rinj heads, on Metal3 along the axis
rect m2 $xr-1.05 -5.13 $xr-0.68 5.13
rect m3 $west -0.4 $xr-0.68 0.4
stack 2 3 $xt-1.25 -0.4 $xt-0.88 0.4
stack 2 3 $xr-1.05 -0.4 $xr-0.68 0.4
label_port tone m3 $west+0.2 0

# loop_off spine over both Msh
rect m3 $xh-0.25 -$edge $xh+0.25 $ys+3.0
label_port loop_off m3 $xh -$edge+0.1

# ties: a ring, the axis, and columns between the groups
tie p $west -$edge 13.4 -$edge+0.6
tie p $west $edge-0.6 13.4 $edge
tie p $west -$edge $west+0.5 $edge
tie p 12.9 -$edge 13.4 $edge
tie p 3.6 -$edge 4.1 $edge
tie p 7.5 -$edge 8.0 $edge
tie p 3.6 -0.3 13.4 0.3
stack 1 3 $west -$edge $west+0.5 -$edge+0.6
label_port vss m3 $west+0.25 -$edge+0.3

finish lna_loopback
quit -noprompt
