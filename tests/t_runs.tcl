#!/usr/bin/env tclsh
# tests/t_runs.tcl -- the parallel runner (tcl/rung/runs.tcl) that ci-sim, pex-sim, the
# faults and the plot data go through: a failed run fails the step, every run gets its
# progress line, and a bad call (no plan, empty plan, unknown option, bad -jobs, no
# command) is refused with exit 2.
source [file join [file dirname [info script]] lib.tcl]
set d [tests::scratch runs]
set job [list tclsh [file join $cases runner job.tcl]]
proc plan {name lines} { set f [file join $::d $name.txt]; set fh [open $f w]; puts $fh [join $lines \n]; close $fh; return $f }
proc runs {args} {
    set rc [catch {exec tclsh [file join $::root tcl rung runs.tcl] {*}$args 2>@1} out opt]
    # the exit status itself (1: a run failed, 2: a bad call)
    if {$rc && [lindex [dict get $opt -errorcode] 0] eq "CHILDSTATUS"} { set rc [lindex [dict get $opt -errorcode] 2] }
    return "rc=$rc [regsub {\nchild process exited abnormally$} $out {}]"
}
set ok3 [plan ok3 {a "" b c}]
t all-ok      {runs -plan $ok3 -jobs 2 -label tj {*}$job} "rc=0 tj: 3 runs planned on 2 jobs*tj 3/3 done: job *tj: 3 of 3 runs ok"
t every-line  {llength [regexp -all -inline {tj \d/3 done: job [abc]} [runs -plan $ok3 -jobs 3 -label tj {*}$job]]} 3
t second-line {string match "*\n  second line of a*" [runs -plan $ok3 -jobs 1 -label tj {*}$job]} 1
set one_bad [plan one_bad {a fail_b c}]
t one-failed  {runs -plan $one_bad -jobs 2 -label tj {*}$job} "rc=1 *job fail_b (FAILED: fail_b)*tj: 2 of 3 runs ok, 1 FAILED"
t no-plan     {runs -plan [file join $d none.txt] {*}$job} "rc=2 runs.tcl: no plan file*"
t empty-plan  {runs -plan [plan empty {"" "  "}] {*}$job} "rc=2 runs.tcl: plan * is empty"
t bad-option  {runs -plans $ok3 {*}$job} "rc=2 runs.tcl: unknown option '-plans'*"
t bad-jobs    {runs -plan $ok3 -jobs 0 {*}$job} "rc=2 runs.tcl: -jobs '0' is not a whole number >= 1"
t no-command  {runs -plan $ok3} "rc=2 runs.tcl: no command"
tests::done
