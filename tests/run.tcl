#!/usr/bin/env tclsh
# tests/run.tcl -- the unit tests: every tests/t_*.tcl in its own tclsh (each sources
# tests/lib.tcl and ends with one "TESTS <file>: P passed, F failed" line). A file that
# dies or prints no TESTS line counts as one failed check. After each file, a progress line
# "unit k/N done: <file> ..." (tcl/rung/runs.tcl).
#   tclsh tests/run.tcl [-only t_spec]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung runs.tcl]
set o [rung::opts tests/run.tcl {only ""} $argv]
set files [lsort [glob [file join $root tests t_*.tcl]]]
if {[dict get $o only] ne ""} { set files [lmap tf $files {expr {[file rootname [file tail $tf]] eq [dict get $o only] ? $tf : [continue]}}] }
if {![llength $files]} { puts "FAIL run.tcl: no test file[expr {[dict get $o only] ne "" ? " named [dict get $o only]" : ""}]"; puts "CHECKS unit: 0 passed, 1 failed"; exit 1 }
set p 0; set f 0; set k 0
foreach tf $files {
    set name [file rootname [file tail $tf]]
    set t0 [clock seconds]
    set rc [catch {exec tclsh $tf 2>@1} out]
    set out [regsub {\nchild process exited abnormally$} $out {}]
    puts $out
    if {[regexp -line {^TESTS \S+: (\d+) passed, (\d+) failed$} $out -> a b]} {
        incr p $a; incr f $b
        if {$rc && !$b} { incr f; puts "FAIL $name: exit $rc with no failed check" }
    } else { incr f; puts "FAIL $name: no TESTS line (died?)" }
    rung::progress unit [incr k] [llength $files] "$name ([expr {[regexp -line {^TESTS \S+: (.*)$} $out -> r] ? $r : "no TESTS line"}], [expr {[clock seconds] - $t0}] s)"
}
puts "CHECKS unit: $p passed, $f failed"
exit [expr {$f ? 1 : 0}]
