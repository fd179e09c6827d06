# scripts/leaf/mk_hvnfet_w10l0p5.tcl -- draws mag/leaf/hvnfet_w10l0p5.mag once:
# one sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 from the kit's Magic device
# generator with its own p-tap guard (guard 1, met1 on the bottom guard side),
# flattened into the leaf, with met1 ports D S G B.
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]
set leaf hvnfet_w10l0p5
load ${leaf}_gen -force
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ${leaf}_dev w 10 l 0.5 nf 1 m 1 guard 1 viagb 100
flatten $leaf
load $leaf
cellname delete ${leaf}_gen
# ports on the generator's met1: S = left source strip, D = right drain
# strip, G = top gate pad, B = bottom guard strap (viagb). They are found from
# the mcon (viali) rectangles of the flattened cell, so nothing here depends
# on the generator's coordinates.
set scratch [file join $rung::root build leaf]
file mkdir $scratch
save [file join $scratch $leaf]
set cuts [rung::mag_rects [file join $scratch $leaf.mag] viali]
if {[llength $cuts] < 4} {error "$leaf: expected gate, source, drain and guard mcons, found [llength $cuts]"}
set tall {}; set flat {}
foreach r $cuts {
    lassign $r x0 y0 x1 y1
    if {$y1-$y0 > $x1-$x0} {lappend tall $r} else {lappend flat $r}
}
if {[llength $tall] != 2} {error "$leaf: expected 2 source/drain mcon strips, found [llength $tall]"}
set tall [lsort -real -index 0 $tall]
set flat [lsort -real -index 1 $flat]
proc ctr {r} { lassign $r x0 y0 x1 y1; list [rung::snap [expr {($x0+$x1)/2.0}]] [rung::snap [expr {($y0+$y1)/2.0}]] }
# bottom guard row: the widest rectangle of the lowest row
set ymin [lindex $flat 0 1]
set row [lsort -real -decreasing -command {apply {{a b} {expr {([lindex $a 2]-[lindex $a 0]) < ([lindex $b 2]-[lindex $b 0]) ? -1 : 1}}}} [lmap r $flat {if {abs([lindex $r 1]-$ymin) < 1e-6} {set r} else continue}]]
rung::label_port S metal1 {*}[ctr [lindex $tall 0]]
rung::label_port D metal1 {*}[ctr [lindex $tall 1]]
rung::label_port G metal1 {*}[ctr [lindex $flat end]]
rung::label_port B metal1 {*}[ctr [lindex $row end]]
select top cell
property LEAF_SOURCE "scripts/leaf/mk_${leaf}.tcl"
save [file join $rung::leafdir $leaf]
puts "wrote [file join $rung::leafdir $leaf].mag"
quit -noprompt
