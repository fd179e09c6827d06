# scripts/lef.tcl -- abstract (LEF) view of one layout cell, pins from its pin table.
#   cd build && CELL=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../scripts/lef.tcl
# Reads build/mag/<cell>.mag (subcells from build/mag/ and mag/leaf/, the paths the generator
# saved), sets each port's direction and use from views/pins_<cell>.txt, and writes
# build/views/<cell>.lef with `lef write -hide` (SIZE, PINs with DIRECTION/USE, one OBS
# cover per layer). Exit 0 ok; 1 if a table pin is not a port of the layout or a layout
# port is not in the table; 2 if the cell or the table is missing. Also writes
# build/views/<cell>.gds (picture fallback).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts views_lib.tcl]
proc fail {code msg} { puts stderr "lef.tcl: $msg"; exit $code }
if {![info exists ::env(CELL)] || $::env(CELL) eq ""} { fail 2 "set CELL=<cell name>" }
set cell $::env(CELL)
set magdir [file join $root build mag]
if {![file exists [file join $magdir $cell.mag]]} { fail 2 "no $magdir/$cell.mag (run make build)" }
if {[catch {views::pins $cell} pins]} { fail 2 $pins }
set out [file join $root build views]
file mkdir $out
addpath [file join $root mag leaf]
addpath $magdir
load [file join $magdir $cell]
if {[cellname list self] ne $cell} { fail 2 "loading $cell failed" }
select top cell

# ports of the layout
set lports {}
set i [port first]
while {$i ne "" && $i >= 0} {
    lappend lports [port $i name]
    set n [port $i next]
    if {$n eq $i} break
    set i $n
}
set tpins [lmap p $pins {lindex $p 0}]
set errs {}
foreach p $tpins { if {$p ni $lports} {lappend errs "pin $p of views/pins_$cell.txt is not a port of the layout"} }
foreach p $lports { if {$p ni $tpins} {lappend errs "layout port $p is not in views/pins_$cell.txt"} }
if {[llength $errs]} { fail 1 [join $errs "; "] }

set cls [dict create input input output output inout bidirectional]
foreach p $pins {
    lassign $p name dir use
    select clear
    box values 0 0 0 0
    findlabel $name
    select area label
    if {[port name] ne $name} { fail 1 "could not select the label of port $name" }
    port class [dict get $cls $dir]
    port use $use
}
select clear
property LEFclass BLOCK
cd $out
lef write $cell -hide
# GDS beside it, for the datasheet picture when build/drc/<cell>/<cell>.gds (make drc) is absent
gds write $cell
set f [file join $out $cell.lef]
if {![file exists $f]} { fail 1 "lef write produced no $f" }
puts "lef.tcl: wrote $f ([llength $pins] pins: [join $tpins { }])"
quit -noprompt
