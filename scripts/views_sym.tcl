#!/usr/bin/env tclsh
# scripts/views_sym.tcl -- xschem symbol of a cell from its pin table (views/pins_<cell>.txt).
#   tclsh scripts/views_sym.tcl -cell lift [-out build/views/lift.sym]
# Pin boxes are written in pin-table order, which is the subckt port order, so the
# symbol's @pinlist netlists in the port order of build/spice/<cell>.spice (views_check.tcl holds it).
# Inputs on the left, outputs and inouts on the right; dir in/out/inout; the LEF use
# (power/ground/signal) is kept as the pin attribute 'use=' (xschem ignores it).
set here [file dirname [file normalize [info script]]]
source [file join $here views_lib.tcl]
set o [dict create cell lift out ""]
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $o $k]} {puts stderr "views_sym.tcl: unknown option -$k"; exit 2}
    dict set o $k $v
}
dict with o {}
if {$out eq ""} {set out [file join $views::root build views $cell.sym]}
if {[catch {views::pins $cell} pins]} {puts stderr "views_sym.tcl: $pins"; exit 2}
set left [lmap p $pins {expr {[lindex $p 1] eq "input" ? $p : [continue]}}]
set right [lmap p $pins {expr {[lindex $p 1] ne "input" ? $p : [continue]}}]
set n [expr {max([llength $left], [llength $right])}]
set h [expr {20*$n + 20}]
set y0 [expr {-$h/2}]
set s "v {xschem version=3.4.7 file_version=1.2}\n"
append s "G {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
append s "spice_sym_def=\"** $cell: .subckt $cell is in the netlist (build/spice/$cell.spice or build/spice_layout/$cell.spice)\"\n"
append s "V {}\nS {}\nE {}\n"
append s "L 4 -80 $y0 80 $y0 {}\nL 4 -80 [expr {-$y0}] 80 [expr {-$y0}] {}\n"
append s "L 4 -80 $y0 -80 [expr {-$y0}] {}\nL 4 80 $y0 80 [expr {-$y0}] {}\n"
set geo {}
foreach side {left right} sx {-1 1} {
    set i 0
    foreach p [set $side] {
        set y [expr {$y0 + 20 + 20*$i}]
        dict set geo [lindex $p 0] [list [expr {100*$sx}] $y $sx]
        incr i
    }
}
foreach p $pins {
    lassign $p name d u desc
    lassign [dict get $geo $name] x y sx
    append s "L 7 $x $y [expr {80*$sx}] $y {}\n"
}
foreach p $pins {
    lassign $p name d u desc
    lassign [dict get $geo $name] x y sx
    append s "B 5 [expr {$x-2.5}] [expr {$y-2.5}] [expr {$x+2.5}] [expr {$y+2.5}] {name=$name dir=[views::xdir $d] use=$u}\n"
}
foreach p $pins {
    lassign $p name d u desc
    lassign [dict get $geo $name] x y sx
    if {$sx < 0} {
        append s "T {$name} -75 [expr {$y-6}] 0 0 0.2 0.2 {}\n"
    } else {
        append s "T {$name} 75 [expr {$y-6}] 0 1 0.2 0.2 {}\n"
    }
}
append s "T {@symname} -30 [expr {$y0-20}] 0 0 0.3 0.3 {}\nT {@name} -30 [expr {-$y0+5}] 0 0 0.2 0.2 {}\n"
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $s; close $fh
puts "views_sym.tcl: wrote $out ([llength $pins] pins: [join [lmap p $pins {lindex $p 0}] { }])"
