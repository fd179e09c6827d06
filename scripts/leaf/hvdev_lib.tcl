# scripts/leaf/hvdev_lib.tcl -- one HV device leaf from the kit's Magic device
# generator (guard 1, viagb 100), flattened, with met1 ports D S G B found from
# the mcon (viali) rectangles: S = left source strip, D = right drain strip,
# G = top gate pad, B = bottom guard strap.
source [file join [file dirname [file normalize [info script]]] leaf_lib.tcl]

proc rung::draw_hvdev_leaf {leaf dev w l} {
    if {$dev ni {nfet pfet}} {error "draw_hvdev_leaf $leaf: dev '$dev' must be nfet or pfet"}
    foreach {n v} [list w $w l $l] { if {![string is double -strict $v] || $v <= 0} {error "draw_hvdev_leaf $leaf: -$n '$v' must be > 0"} }
    load ${leaf}_gen -force
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${dev}_g5v0d10v5 ${leaf}_dev w $w l $l nf 1 m 1 guard 1 viagb 100
    set cuts [rung::mag_rects [rung::leaf_flat $leaf ${leaf}_gen] viali]
    set tall {}; set flat {}
    foreach r $cuts {
        lassign $r x0 y0 x1 y1
        if {$y1-$y0 > $x1-$x0} {lappend tall $r} else {lappend flat $r}
    }
    if {[llength $tall] != 2} {error "draw_hvdev_leaf $leaf: expected 2 source/drain mcon strips, found [llength $tall]"}
    set tall [lsort -real -index 0 $tall]
    set flat [lsort -real -index 1 $flat]
    set ymin [lindex $flat 0 1]
    set row [lmap r $flat {if {abs([lindex $r 1]-$ymin) < 1e-6} {set r} else continue}]
    set row [lsort -real -decreasing -command {apply {{a b} {expr {([lindex $a 2]-[lindex $a 0]) < ([lindex $b 2]-[lindex $b 0]) ? -1 : 1}}}} $row]
    rung::label_port S metal1 {*}[rung::leaf_ctr [lindex $tall 0]]
    rung::label_port D metal1 {*}[rung::leaf_ctr [lindex $tall 1]]
    rung::label_port G metal1 {*}[rung::leaf_ctr [lindex $flat end]]
    rung::label_port B metal1 {*}[rung::leaf_ctr [lindex $row end]]
    rung::leaf_write $leaf hvdev_lib.tcl {} {}
}
