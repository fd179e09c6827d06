# tcl/rung/runs.tcl -- progress of long steps: one line per finished run,
#   "<label> <k>/<n> done: <what> [<minutes> min]"  (rung::progress; grep ' [0-9]+/[0-9]+ done: ')
# and a parallel runner that prints it (rung::run_plan), used by ci-sim, pex-sim, the plot
# data of make views, faults/run.tcl, scripts/signoff.tcl and scripts/va_compare.tcl:
#   tclsh tcl/rung/runs.tcl -plan FILE [-jobs 3] [-label bench] CMD...
# runs CMD + each non-empty line of FILE (its words appended, as xargs -L 1 does) JOBS at a
# time; a run's <what> is the first line it printed (bench/run.tcl: bench, point, time, ok);
# its other lines follow. While runs go on with none finishing for a minute, a line
# "<label> <k>/<n> done, <m> running [<minutes> min]" says so.
# Exit 1 if a run failed, 2 on a missing or empty plan. Sourced inside Magic too
# (scripts/build.tcl sources tcl/rung/*.tcl), hence ::tcl::clock (TOOLS.md P5).
namespace eval rung { variable rp_t0 [::tcl::clock::milliseconds]; variable rp_last [::tcl::clock::milliseconds] }

proc rung::progress {label k n what {sep :}} {
    set m [expr {([::tcl::clock::milliseconds] - $::rung::rp_t0) / 60000.0}]
    puts "$label $k/$n done$sep $what \[[format %.1f $m] min\]"
    flush stdout
    set ::rung::rp_last [::tcl::clock::milliseconds]
}

# a plan of bench/run.tcl argument lines: written to the file pf (its folder made), then run
# $jobs at a time; returns the number of failed runs (scripts/va_compare.tcl, scripts/rail_compare.tcl)
proc rung::run_benches {plan pf jobs label} {
    file mkdir [file dirname $pf]
    rung::write_file $pf "[join $plan \n]\n"
    return [rung::run_plan $plan [list tclsh bench/run.tcl] $jobs $label]
}

# run {*}$cmd {*}$line for each line, $jobs at a time; returns the number of failed runs
proc rung::run_plan {lines cmd jobs label} {
    variable rp
    set rp(left) [lmap l $lines {expr {[string trim $l] eq "" ? [continue] : $l}}]
    set rp(n) [llength $rp(left)]; set rp(k) 0; set rp(fail) 0; set rp(busy) 0
    set rp(beat) [after 10000 [list rung::_rp_beat $label]]
    while {$rp(busy) || [llength $rp(left)]} {
        while {$rp(busy) < max(1, $jobs) && [llength $rp(left)]} {
            set rp(left) [lassign $rp(left) line]
            set ch [open |[list {*}$cmd {*}$line </dev/null 2>@1] r]
            fconfigure $ch -blocking 0
            set rp(out,$ch) ""
            fileevent $ch readable [list rung::_rp_read $ch $line $label]
            incr rp(busy)
        }
        vwait ::rung::rp(tick)
    }
    after cancel $rp(beat)
    return $rp(fail)
}
proc rung::_rp_beat {label} {
    variable rp
    if {[::tcl::clock::milliseconds] - $::rung::rp_last >= 60000} { rung::progress $label $rp(k) $rp(n) "$rp(busy) running" , }
    set rp(beat) [after 10000 [list rung::_rp_beat $label]]
}
proc rung::_rp_read {ch line label} {
    variable rp
    append rp(out,$ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set bad [catch {close $ch}]
    set out [split [string trim $rp(out,$ch)] \n]; unset rp(out,$ch)
    incr rp(k); incr rp(busy) -1
    if {$bad} { incr rp(fail) }
    set what [expr {[llength $out] ? [lindex $out 0] : "$line (no output)"}]
    if {$bad && ![string match *ERROR* $what]} { append what " (FAILED: $line)" }
    rung::progress $label $rp(k) $rp(n) [regsub -all {\s+} [string trim $what] " "]
    foreach l [lrange $out 1 end] { puts "  $l" }
    flush stdout
    set rp(tick) 1
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # the -name value pairs before CMD, over the defaults (rung::opts, tcl/rung/netlist.tcl)
    if {[info commands ::rung::opts] eq ""} { source [file join [file dirname [info script]] netlist.tcl] }
    set i 0
    while {[string match -* [lindex $argv $i]]} { incr i 2 }
    if {[catch {rung::opts runs.tcl {plan "" jobs 3 label run} [lrange $argv 0 [expr {$i - 1}]]} o]} { puts stderr $o; exit 2 }
    set argv [lrange $argv $i end]
    set plan [dict get $o plan]
    if {![string is integer -strict [dict get $o jobs]] || [dict get $o jobs] < 1} { puts stderr "runs.tcl: -jobs '[dict get $o jobs]' is not a whole number >= 1"; exit 2 }
    if {![llength $argv]} { puts stderr "runs.tcl: no command"; exit 2 }
    if {![file exists $plan]} { puts stderr "runs.tcl: no plan file '$plan'"; exit 2 }
    set fh [open $plan]; set lines [split [read $fh] \n]; close $fh
    set lines [lmap l $lines {expr {[string trim $l] eq "" ? [continue] : $l}}]
    if {![llength $lines]} { puts stderr "runs.tcl: plan $plan is empty"; exit 2 }
    fconfigure stdout -buffering line
    puts "[dict get $o label]: [llength $lines] runs planned on [dict get $o jobs] jobs ($plan)"
    set f [rung::run_plan $lines $argv [dict get $o jobs] [dict get $o label]]
    puts "[dict get $o label]: [expr {[llength $lines] - $f}] of [llength $lines] runs ok[expr {$f ? ", $f FAILED" : ""}]"
    exit [expr {$f ? 1 : 0}]
}
