# tests/lib.tcl -- the harness every tests/t_*.tcl sources: `t name script pattern`
# runs script at global level and compares "result" or "error: msg" with a string match
# pattern; `tests::done` prints "TESTS <file>: P passed, F failed" and exits 0/1.
# tests/run.tcl runs each t_*.tcl in its own tclsh and sums those lines.
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
namespace eval tests { variable n 0 fails 0 }
proc t {name script expect} {
    incr tests::n
    set rc [catch {uplevel #0 $script} res]
    set got [expr {$rc ? "error: $res" : $res}]
    if {![string match $expect $got]} {
        incr tests::fails
        puts "FAIL $name: got '[string range $got 0 400]' want '$expect'"
    } else { puts "ok   $name" }
}
# a scratch folder under build/tests/<name>, emptied first
proc tests::scratch {name} {
    set d [file join $::root build tests $name]
    file delete -force $d; file mkdir $d
    return $d
}
proc tests::done {} {
    set me [file rootname [file tail $::argv0]]
    puts "TESTS $me: [expr {$tests::n - $tests::fails}] passed, $tests::fails failed"
    exit [expr {$tests::fails || !$tests::n ? 1 : 0}]
}
