#!/usr/bin/env tclsh
# bench/plan.tcl -- list the bench runs (one run.tcl argument line each) for a set of
# PVT points; the Makefile feeds them to run.tcl in parallel (tcl/rung/runs.tcl).
#   tclsh bench/plan.tcl -points "tt_27_1.8 ..." [-set all|ldo|spec] [-tag sch] [-netlists DIR] [-mc_runs 20]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
set o [rung::opts plan.tcl {points "tt_27_1.8 ss_125_1.62 ff_-40_1.98" set all tag sch
        netlists build/spice mc_runs 20 mc_point tt_27_1.8} $argv]
dict with o {}

# bench -> loads (A). Spec benches first; 'info' benches report figures beside the table.
set spec_benches {
    lift_tran  {0 100e-6}
    ldo_dc     {0 100e-6}
    ldo_noise  {0 100e-6}
    ldo_psrr   {0 100e-6}
    ldo_lg     {0 1e-6 10e-6 100e-6}
    ldo_step   {5e-6}
}
set info_benches {
    pump_load_xcoupled {0 50e-6 130e-6}
    pump_load_dickson  {0 130e-6}
    bgr                {0}
    pumpctl            {0}
}
switch -- $set {
    all  { set benches [concat $spec_benches $info_benches] }
    spec { set benches $spec_benches }
    default { set benches [dict filter [concat $spec_benches $info_benches] key $set*] }
}
if {![dict size $benches]} {puts stderr "plan.tcl: -set '$set' selects no bench"; exit 1}
foreach pt $points {
    if {![regexp {^(tt|ss|ff|sf|fs)_(-?[0-9]+)_([0-9.]+)$} $pt -> c t v]} {
        puts stderr "plan.tcl: point '$pt' is not corner_temp_vin (e.g. ss_125_1.62)"; exit 1
    }
    dict for {b loads} $benches {
        foreach l $loads { puts "-bench $b -corner $c -temp $t -vin $v -load $l -tag $tag -netlists $netlists" }
    }
}
if {$set in {all spec} && $mc_runs > 0} {
    lassign [split $mc_point _] c t v
    puts "-bench vout_mc -corner ${c}_mm -temp $t -vin $v -load 0 -tag $tag -netlists $netlists -params runs=$mc_runs"
}
