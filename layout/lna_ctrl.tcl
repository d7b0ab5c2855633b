# lna_ctrl: at the bottom beside the sequencer, inputs on the south edge towards it and the
# outputs on the north edge towards the analog blocks

# columns west to east: pMOS, nMOS (finger width, fingers), gate net, output net, and the side of
# the gate link; a link on the east takes its gate from the column to the east
set columns {
    M1  {2 1}   M2  {1 1}     loop_d    loop_b    west
    M3  {2 3}   M4  {1.5 2}   loop_b    loop_on   west
    M5  {2 3}   M6  {1.5 2}   loop_on   loop_off  west
    M13 {2 1}   M14 {1 1}     level_d   level_b   west
    M15 {2.5 4} M16 {2.5 2}   level_b   level     west
    M17 {2 1}   M18 {1 1}     pass_d    pass_b    west
    M19 {2.5 4} M20 {2.5 2}   pass_b    pass      west
    M21 {2 1}   M22 {1 1}     done_d    done_b    west
    M23 {2.5 4} M24 {2.5 2}   done_b    done      west
    M25 {2 1}   M26 {1 1}     gain_step gs_b      west
    M27 {2 1}   M28 {1 1}     gs_b      gs        west
    M29 {2 2}   M31 {2 2}     gs        step_b    west
    M30 {2 2}   M32 {2 2}     test_off  step_b    east
    M11 {2 3}   M12 {1.5 2}   test_on   test_off  east
    M9  {2 3}   M10 {1.5 2}   test_b    test_on   east
    M7  {2 1}   M8  {1 1}     test_en   test_b    east
}
set inputs {loop_d level_d pass_d done_d gain_step test_en}
set outputs {loop_on loop_off level pass done step_b test_off test_on}

# rows: nMOS diffusion tops at yn, pMOS bottoms at yp, outputs and gate links between them on
# track y1 to y2, step_mid under the NAND on ylow
set yn 3.8
set yp 5.6
set y1 4.45
set y2 4.95
set ylow {1.0 1.4}
set top 9.2
set pitch 0.51

drc off
undo disable
source [file join [file dirname [info script]] draw.tcl]

# Output strips (odd) take vias on the side towards the track; the generator sets a device with
# one row of gate contacts 0.095 um away from that row.
proc device {kind w nf {vias ""}} {
    set contacts [expr {$kind eq "pmos" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    if {$vias eq ""} { set vias [expr {$kind eq "pmos" ? {viasrc +48 viadrn 0} : {viasrc -48 viadrn 0}}] }
    set name ctrl_${kind}_[string map {. _} $w]_${nf}_[string map {+ u - d} [join $vias ""]]
    cell $name $kind [concat [list w $w l 0.13 nf $nf guard 0 conn_gates 1 viagate 0 doports 0] $contacts $vias]
}
proc strip {xc nf k} { expr {$xc + ($k - $nf / 2.0) * $::pitch} }

# NAND series pair: step_mid leaves M31 and M32 downwards
set special {M31 {viasrc +48 viadrn 0} M32 {viasrc -48 viadrn +48}}

set x 1.6
set links {}
set stubs {}
foreach {pname psize nname nsize gate out side} $columns {
    lassign $psize wp nfp
    lassign $nsize wn nfn
    set half [expr {max($nfp, $nfn) * $pitch / 2.0 + 0.15}]
    if {$side eq "west"} {
        set link $x
        set xc [expr {$x + 0.65 + $half}]
        set x [expr {$xc + $half + 0.45}]
    } else {
        set xc [expr {$x + $half}]
        set link [expr {$xc + $half + 0.35}]
        set x [expr {$link + 0.75}]
    }
    put [device pmos $wp $nfp] $xc $yp+$wp/2.0-0.095
    put [device nmos $wn $nfn [expr {[dict exists $special $nname] ? [dict get $special $nname] : ""}]] \
        $xc $yn-$wn/2.0+0.095

    # gate bars out to the link and the link across the track
    foreach {nf y} [list $nfp $yp-0.3 $nfn $yn+0.14] {
        rect m1 $link+0.15 $y [strip $xc $nf 0] $y+0.16
        rect m1 $link+0.15 $y [strip $xc $nf $nf] $y+0.16
    }
    rect m1 $link $yn+0.14 $link+0.3 $yp-0.14
    stack 1 2 $link-0.1 $y1 $link+0.4 $y2
    dict set links $gate [list $link $side]

    # supply strips to the rails, output strips to the track
    for {set k 0} {$k <= $nfp} {incr k} {
        set xk [strip $xc $nfp $k]
        if {$k % 2 == 0} { rect m1 $xk-0.13 $yp+$wp-0.2 $xk+0.13 $top-0.6 } \
        else { rect m2 $xk-0.1 $y1 $xk+0.1 $yp+0.4; dict lappend stubs $out $xk }
    }
    for {set k 0} {$k <= $nfn} {incr k} {
        set xk [strip $xc $nfn $k]
        if {$nname eq "M32" && $k % 2 == 0} {
            rect m2 $xk-0.1 [lindex $ylow 0] $xk+0.1 $yn-$wn+0.4
        } elseif {$nname eq "M31" && $k == 1} {
            rect m2 $xk-0.1 [lindex $ylow 0] $xk+0.1 $yn-$wn+0.4
        } elseif {$k % 2 == 0} {
            rect m1 $xk-0.13 0.6 $xk+0.13 $yn-$wn+0.2
        } else {
            rect m2 $xk-0.1 $yn-0.4 $xk+0.1 $y2; dict lappend stubs $out $xk
        }
        if {$nname in {M31 M32} && ($k % 2 == 0) == ($nname eq "M32")} { lappend low $xk }
    }
}
set east [expr {$x + 0.6}]

# step_mid between the NAND's nMOS
rect m2 [tcl::mathfunc::min {*}$low]-0.1 [lindex $ylow 0] [tcl::mathfunc::max {*}$low]+0.1 [lindex $ylow 1]

# output tracks: each joins its stubs and runs on to the links that it drives
dict for {net xs} $stubs {
    set ends $xs
    if {[dict exists $links $net]} {
        lassign [dict get $links $net] link side
        lappend ends [expr {$side eq "west" ? $link + 0.3 : $link}]
    }
    rect m2 [tcl::mathfunc::min {*}$ends]-0.1 $y1 [tcl::mathfunc::max {*}$ends]+0.1 $y2
    if {$net in $outputs} {
        set xo [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        stack 2 3 $xo-0.25 $y1 $xo+0.25 $y2
        rect m3 $xo-0.25 $y1 $xo+0.25 $top
        label_port $net m3 $xo $top-0.3
    }
}

# inputs down from their links
foreach net $inputs {
    set link [lindex [dict get $links $net] 0]
    stack 2 3 $link-0.1 $y1 $link+0.4 $y2
    rect m3 $link-0.1 0 $link+0.4 $y2
    label_port $net m3 $link+0.15 0.3
}

# rails with their ties, ties at both ends of each row, the well over the pMOS row
tie p 0.4 0 $east 0.6
tie n 0.4 $top-0.6 $east $top
foreach xe [list 0.4 $east-0.6] {
    tie p $xe 0 $xe+0.6 $yn+0.3
    tie n $xe $yp-0.3 $xe+0.6 $top
}
rect nwell 0 $yp-0.8 $east+0.4 $top+0.4
label_port vss m1 1.0 0.3
label_port vdd m1 1.0 $top-0.3

finish lna_ctrl
quit -noprompt
