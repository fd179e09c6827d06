# scripts/lrc.tcl -- layout rule check: a closed guard ring around a block.
#   tclsh scripts/lrc.tcl -cell <cell> -block <instance glob> ?-name <text>? ?-kind p|n? ?-magdir <dir>?
# The cell is looked up in -magdir, build/mag/, mag/leaf/ (as drc/lvs).
# Method: tcl/rung/lrc.tcl (tap paint of the guard-leaf instances, flood fill).
# Prints and writes build/reports/lrc_<cell>.txt; exit 0 closed ring,
# 1 'missing guard ring around <block>' or 'guard ring around <block> open at (x,y)',
# 2 bad input.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung lrc.tcl]
proc die {msg} { puts stderr "lrc.tcl: $msg"; exit 2 }
if {[catch {rung::opts lrc.tcl {cell "" block "" name "" kind p magdir ""} {*}$argv} o]} { die $o }
set cell [dict get $o cell]
if {$cell eq ""} { die "give -cell <name>" }
if {[dict get $o block] eq ""} { die "give -block <instance glob>" }
set dirs {}
if {[dict get $o magdir] ne ""} { lappend dirs [file normalize [dict get $o magdir]] }
lappend dirs [file join $root build mag] [file join $root mag leaf]
set f ""
foreach d $dirs { if {[file exists [file join $d $cell.mag]]} { set f [file join $d $cell.mag]; break } }
if {$f eq ""} { die "no $cell.mag in [join $dirs {, }]" }
set t0 [clock milliseconds]
if {[catch {rung::lrc_guard $f -block [dict get $o block] -name [dict get $o name] -kind [dict get $o kind] -dirs $dirs} res]} { die $res }
set ms [expr {[clock milliseconds]-$t0}]
lassign $res verdict msg
set stamp [exec tclsh [file join $root tcl rung stamp.tcl]]
file mkdir [file join $root build reports]
set fh [open [file join $root build reports lrc_$cell.txt] w]
puts $fh "# LRC guard ring of $cell ($f), block '[dict get $o block]', kind [dict get $o kind], $ms ms"
puts $fh "# $stamp"
puts $fh "[string toupper $verdict]: $msg"
close $fh
if {$verdict eq "ok"} { puts "LRC $cell: PASS: $msg"; exit 0 }
puts "LRC $cell: FAIL: $msg"
exit 1
