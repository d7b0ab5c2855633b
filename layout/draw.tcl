# drawing procedures shared by the layout scripts

set target lna_build
set cuts {}
set labels {}

# coordinates may be given as expressions; every box snaps to the 5 nm grid
proc q {v} { return [expr {round([expr $v] * 200) / 200.0}] }
proc corners {x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {expr $v}] x1 y1 x2 y2
    list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}
proc grow {box d} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]
}
proc setbox {args} { box values {*}[lmap v $args {string cat [q $v] um}] }
proc rect {layer args} { setbox {*}[corners {*}$args]; paint $layer }
proc record {args} { puts $::paths $args }
proc label_port {net layer x y} { lappend ::labels [list $net $layer $x $y] }

# metals lo to hi over one box, every via level between them inside it; path and tag record the cuts
proc stack {lo hi x1 y1 x2 y2 {path ""} {tag ""}} {
    set box [corners $x1 $y1 $x2 $y2]
    for {set i $lo} {$i <= $hi} {incr i} { rect m$i {*}$box }
    for {set i $lo} {$i < $hi} {incr i} {
        rect via$i {*}[grow $box -0.06]
        foreach name $path { record cut $name $tag$i via$i {*}[grow $box -0.06] }
    }
}
# TopVia1 area with the TopMetal1 margin that the kit wants around it
proc topvia {x1 y1 x2 y2 {path ""} {tag t5}} {
    set box [corners $x1 $y1 $x2 $y2]
    rect m5 {*}$box
    rect m6 {*}[grow $box 0.32]
    rect via5 {*}$box
    foreach name $path { record cut $name $tag via5 {*}$box }
}
# substrate or n-well tie
proc tie {type args} {
    set box [corners {*}$args]
    rect ${type}sd {*}$box
    rect ${type}sc {*}[grow $box -0.1]
    rect m1 {*}$box
}

# device cells, drawn once for each variant
proc cell {name kind params} {
    if {$name ni [cellname list allcells]} {
        load $name -silent
        box values 0 0 0 0
        set draw [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos res rppd cap cap_cmim} $kind]
        sg13g2::${draw}_draw [dict merge [sg13g2::${draw}_defaults] $params]
        save $name
    }
    return $name
}
proc put {cell x y {orient 0}} {
    load $::target -silent
    box position 0 0
    getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
}

# flatten the build cell into TOP, cut what cuts lists from Metal1, label the ports and write TOP.gds
proc finish {top} {
    load $::target -silent
    flatten $top
    load $top
    foreach box $::cuts { setbox {*}$box; erase m1 }
    foreach item $::labels {
        lassign $item net layer x y
        setbox $x $y $x $y
        label $net c $layer
        port make
    }
    select top cell
    puts "$top bbox [box values]"
    save $top
    gds write $top
}
