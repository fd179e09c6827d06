#!/usr/bin/env tclsh
# bench/area_layout.tcl -- the area row from the LAYOUT: the bounding box of the top cell
# (build/mag/<cell>.mag) computed in tclsh from its own paint rectangles and the boxes of its
# instances after their transforms (Magic writes each `use` with `transform a b c d e f` and
# `box x0 y0 x1 y1` in the child's coordinates). Writes <out>/<tag>/area_layout/<pt>_0.res
# for each point (the bbox does not depend on PVT): the spec's area row in every table.
#   tclsh bench/area_layout.tcl [-cell lift] [-mag build/mag] [-tag pex] [-out build/sim] -points "..."
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
set o [rung::opts area_layout.tcl {cell lift mag build/mag tag pex out build/sim points "tt_27_1.8"} $argv]
dict with o {}
set f [file join $root $mag $cell.mag]
if {![file readable $f]} { puts stderr "area_layout.tcl: no $f (make build)"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
# magscale: internal units per lambda; lambda = 0.005 um * (2 / scale denominator)
set num 1; set den 1
regexp -line {^magscale (\d+) (\d+)} $t -> num den
set um [expr {0.01 * $num / $den}]
set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
proc grow {a b c d} {
    upvar x0 x0 y0 y0 x1 x1 y1 y1
    set x0 [expr {min($x0,$a,$c)}]; set x1 [expr {max($x1,$a,$c)}]
    set y0 [expr {min($y0,$b,$d)}]; set y1 [expr {max($y1,$b,$d)}]
}
set layer ""; set tr {}; set n 0
foreach l [split $t \n] {
    if {[regexp {^<< (\S+) >>} $l -> layer]} continue
    if {[regexp {^use } $l]} { set layer use; continue }
    if {$layer eq "use" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> a b c d e g]} { set tr [list $a $b $c $d $e $g]; continue }
    if {$layer eq "use" && [regexp {^box (\S+) (\S+) (\S+) (\S+)} $l -> bx0 by0 bx1 by1]} {
        lassign $tr a b c d e g
        foreach {px py} [list $bx0 $by0 $bx1 $by1] {
            lappend xs [expr {$a*$px + $b*$py + $c}]; lappend ys [expr {$d*$px + $e*$py + $g}]
        }
        grow [lindex $xs end-1] [lindex $ys end-1] [lindex $xs end] [lindex $ys end]
        incr n; continue
    }
    if {$layer ni {"" use checkpaint labels properties end} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $l -> a b c d]} { grow $a $b $c $d; incr n }
}
if {!$n} { puts stderr "area_layout.tcl: no geometry in $f"; exit 1 }
set w [expr {($x1-$x0)*$um}]; set h [expr {($y1-$y0)*$um}]
set a [expr {$w*$h*1e-6}]
foreach pt $points {
    set d [file join $root $out $tag area_layout]; file mkdir $d
    set r [open [file join $d ${pt}_0.res] w]
    puts $r "# layout bounding box of $cell ($f): [format %.2f $w] x [format %.2f $h] um"
    puts $r "area_mm2 [format %.5f $a]"
    puts $r "status ok"
    close $r
}
puts "area_layout: $cell [format %.2f $w] x [format %.2f $h] um = [format %.4f $a] mm2"
