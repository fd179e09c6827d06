#!/usr/bin/env tclsh
# tests/run.tcl -- the unit tests: every tests/t_*.tcl in its own tclsh (each sources
# tests/lib.tcl and ends with one "TESTS <file>: P passed, F failed" line). A file that
# dies or prints no TESTS line counts as one failed check.
#   tclsh tests/run.tcl [-only t_spec]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
set o [rung::opts tests/run.tcl {only ""} $argv]
set files [lsort [glob [file join $root tests t_*.tcl]]]
set p 0; set f 0
foreach tf $files {
    set name [file rootname [file tail $tf]]
    if {[dict get $o only] ne "" && $name ne [dict get $o only]} continue
    set rc [catch {exec tclsh $tf 2>@1} out]
    set out [regsub {\nchild process exited abnormally$} $out {}]
    puts $out
    if {[regexp -line {^TESTS \S+: (\d+) passed, (\d+) failed$} $out -> a b]} {
        incr p $a; incr f $b
        if {$rc && !$b} { incr f; puts "FAIL $name: exit $rc with no failed check" }
    } else { incr f; puts "FAIL $name: no TESTS line (died?)" }
}
puts "CHECKS unit: $p passed, $f failed"
exit [expr {$f ? 1 : 0}]
