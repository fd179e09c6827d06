# scripts/drc.tcl -- Magic full DRC of one cell, and its GDS for KLayout.
#   CELL=<name> [MAGDIR=<dir>] magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/drc.tcl
# The cell is looked up in $MAGDIR (if set), build/mag/, then mag/leaf/.
# Writes build/reports/drc_<cell>_magic.txt (stamp line, total, count per
# rule) and build/drc/<cell>/<cell>.gds. Error tiles are counted from
# `drc listall why` in style drc(full). Exit 0 if 0 errors, 1 if errors,
# 2 if the cell or the tools are missing.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung place.tcl]
set t0 [::tcl::clock::milliseconds]

proc fail {code msg} { puts stderr "drc.tcl: $msg"; exit $code }
if {![info exists ::env(CELL)] || $::env(CELL) eq ""} { fail 2 "set CELL=<cell name>" }
set cell $::env(CELL)
set dirs {}
if {[info exists ::env(MAGDIR)] && $::env(MAGDIR) ne ""} { lappend dirs [file normalize $::env(MAGDIR)] }
lappend dirs [file join $root build mag] [file join $root mag leaf]
set found ""
foreach d $dirs { if {[file exists [file join $d $cell.mag]]} { set found $d; break } }
if {$found eq ""} { fail 2 "no $cell.mag in [join $dirs {, }]" }
foreach d [lreverse $dirs] { if {[file isdirectory $d]} { addpath $d } }
if {[catch {rung::mag_tree_check [file join $found $cell.mag] $dirs} err]} { fail 2 $err }

set out [file join $root build drc $cell]
set rep [file join $root build reports]
file mkdir $out $rep
cd $out
load [file join $found $cell]
if {[cellname list self] ne $cell} { fail 2 "loading $cell from $found failed" }
select top cell
lassign [rung::box_um] bx0 by0 bx1 by1

drc style drc(full)
drc on
drc euclidean on
box values [rung::_um $bx0] [rung::_um $by0] [rung::_um $bx1] [rung::_um $by1]
drc check
drc catchup
set t1 [::tcl::clock::milliseconds]
# {why {tiles ...} why {tiles ...}} of the whole hierarchy, from the top cell
select top cell
set why [drc listall why]
set total 0
set per {}
foreach {rule tiles} $why {
    dict incr per $rule [llength $tiles]
    incr total [llength $tiles]
}
gds write [file join $out $cell.gds]
set t2 [::tcl::clock::milliseconds]

set stamp [exec tclsh [file join $root tcl rung stamp.tcl]]
set fh [open [file join $rep drc_${cell}_magic.txt] w]
puts $fh "# Magic DRC drc(full) of $cell ([file join $found $cell.mag]), bbox um $bx0 $by0 $bx1 $by1"
puts $fh "# $stamp"
puts $fh "# drc [expr {($t1-$t0)/1000.0}] s, gds write [expr {($t2-$t1)/1000.0}] s"
puts $fh "total $total"
dict for {rule n} $per { puts $fh [format "%6d  %s" $n $rule] }
close $fh
puts "DRC magic $cell: $total error tiles ([dict size $per] rules) -> build/reports/drc_${cell}_magic.txt"
dict for {rule n} $per { puts [format "  %6d  %s" $n $rule] }
exit [expr {$total > 0 ? 1 : 0}]
