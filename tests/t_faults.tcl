#!/usr/bin/env tclsh
# tests/t_faults.tcl -- the fault harness (faults/run.tcl) on the cases of tests/cases/faults/:
# a fault that changes nothing, or that breaks the bench instead of moving the row's value,
# must be reported MISSED with exit 1; a real fault in the same cheap setting must be CAUGHT.
# Cheap: one point (tt_27_1.8), one bench (ldo_dc at 0 uA, row iq, ~5 s of ngspice);
# it renders its own schematic netlists into build/tests/faults/spice.
source [file join [file dirname [info script]] lib.tcl]
set fd [file join $cases faults]
set d [tests::scratch faults]
set nl [file join $d spice]
exec tclsh [file join $root scripts netlist.tcl] -out $nl
# run the harness on one case; returns "rc=<exit> <its CAUGHT/MISSED line>"
proc harness {case {sim ""}} {
    global root fd d nl
    if {$sim eq ""} {set sim [file join $d sim]}
    set rc [catch {exec tclsh [file join $root faults run.tcl] -files [file join $fd $case.tcl] \
        -points tt_27_1.8 -jobs 1 -sim $sim -work [file join $d work] -netlists $nl 2>@1} out]
    set v [lsearch -inline -regexp [split $out \n] {^(CAUGHT|MISSED) }]
    return "rc=$rc $v"
}
proc put {f txt} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $txt; close $fh }
# the null faults
t null-comment {harness null_comment} "rc=1 MISSED null_comment: row iq did not fail on its value: iq *PASS  (worst:*"
t null-noop    {harness null_noop}    "rc=1 MISSED null_noop: planted nothing*"
# a row failing for another reason than its value: simulator error, and a missing result
# with a stale failing result of an earlier run of the same fault left in place
t broken-error {harness broken_error} "rc=1 MISSED broken_error: row iq did not fail on its value: iq *ERROR  ldo_dc/tt_27_1.8_0.res: error *unknown subckt*"
t broken-stale {
    put [file join $d sim fault_broken_stale ldo_dc tt_27_1.8_0.res] "vout 4.5\niq 1e-3\ndropout 0.19\nstatus ok\n"
    harness broken_stale
} "rc=1 MISSED broken_stale: row iq did not fail on its value: iq *ERROR  missing ldo_dc at tt_27_1.8 load 0*"
# positive control: a real fault, same setting, is CAUGHT
t bleed {harness bleed} "rc=0 CAUGHT bleed: spec iq fails on its value (margin -*uA, worst at tt_27_1.8*"
# the same fault when the unplanted design fails the row (its result made to fail): MISSED
t bleed-base-fails {
    set s2 [file join $d sim2]
    put [file join $s2 sch ldo_dc tt_27_1.8_0.res] "vout 4.5\niq 1e-3\ndropout 0.19\nstatus ok\n"
    harness bleed $s2
} "rc=1 MISSED bleed: the unplanted design does not pass row iq*FAIL  (worst:*"
tests::done
