#!/usr/bin/env tclsh
# tests/t_spec.tcl -- the spec checker (spec/check.tcl) against prepared result sets:
# it FAILS on a bad value, a missing/empty/errored result, an unknown row, a malformed table.
source [file join [file dirname [info script]] lib.tcl]
# spec checker against prepared result sets
proc chk {sub args} {
    global root cases
    set rc [catch {exec tclsh [file join $root spec check.tcl] -sim [file join $cases check $sub] \
        -tag t -points tt_27_1.8 -stamp /nonexistent {*}$args 2>@1} out]
    return "rc=$rc [join [lmap l [split $out \n] {expr {[regexp {PASS|FAIL|check.tcl:} $l] ? $l : [continue]}}] { / }]"
}
t check-pass    {chk good -rows "dropout iq"} "rc=0*PASS*PASS*"
t check-value   {chk bad -rows "dropout"} "rc=1*dropout*FAIL  (worst*"
t check-missing {chk good -rows "pm"} "rc=1*pm*FAIL (missing ldo_lg*"
t check-empty   {chk empty -rows "dropout"} "rc=1*FAIL (*dropout=*"
t check-simerr  {chk simerr -rows "dropout"} "rc=1*FAIL (*error simulator*"
t check-unknown {chk good -rows "bogus"} "rc=1*unknown row 'bogus'*"
t check-table   {chk good -table [file join $cases check bad_table.txt]} "rc=1*check.tcl:*"
tests::done
