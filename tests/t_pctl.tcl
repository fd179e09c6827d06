#!/usr/bin/env tclsh
# tests/t_pctl.tcl -- the linear pump regulator's sizing (rung::size_pumpctl) and its
# generator's checks before drawing (rung::pumpctl_check, tcl/rung/pumpctl_lay.tcl): each
# bad option or leaf/sizing mismatch is refused with what and where, the defaults pass.
source [file join [file dirname [info script]] lib.tcl]
namespace eval rung { variable root }
set rung::root $root
source [file join $root tcl rung place.tcl]
source [file join $root tcl rung pumpctl_lay.tcl]
# sizing: the units the layout draws, and the set point the divider leaves give
t size-units {
    set s [rung::size_pumpctl]
    list [dict get $s ms_m] [dict get $s cd_m] [dict get $s css_m] [dict get $s tail_m] [dict get $s ld_m]
} "40 6 4 8 2"
t size-badint  {rung::size_pumpctl -ms_m 0} "error: size_pumpctl: -ms_m '0' must be a positive integer"
t size-badval  {rung::size_pumpctl -rz -1} "error: size_pumpctl: -rz '-1' must be > 0"
t size-unknown {rung::size_pumpctl -hyst 30e-3} "error: size_pumpctl: unknown option '-hyst'*"
# the divider the Rt/Rb leaves draw sets vp = vref*(Rt+Rb)/Rb within 1 % of vp_set
t setpoint {
    set R {{n L} { set w 0.35; set weff [expr {$w - 0.001 - 0.0672*(0.69-$w)}]
                   expr {$n*(300.0*($L+0.247)/$weff + 345.8/($weff+0.1558))} }}
    set rt [apply $R 32 60.19]; set rb [apply $R 10 59.17]
    set vp [expr {[rung::dget vref_nom]*($rt+$rb)/$rb}]
    expr {abs($vp/[rung::dget vp_set] - 1) < 0.01 ? "ok" : "vp $vp"}
} ok
# generator checks (no Magic: nothing is drawn before them)
t check-ok       {dict get [rung::pumpctl_check pctl1] ms_row} 20
t check-name     {rung::pumpctl_check 1bad} "error: rung::pumpctl 1bad: bad cell name '1bad'"
t check-row      {rung::pumpctl_check p -ms_row 0} "error: rung::pumpctl p: -ms_row '0' must be a positive integer (units per row)"
t check-cdrow    {rung::pumpctl_check p -cd_row x} "error: rung::pumpctl p: -cd_row 'x' must be a positive integer (units per row)"
t check-unknown  {rung::pumpctl_check p -fingers 4} "error: rung::pumpctl p: unknown option '-fingers'*"
t check-outdir   {rung::pumpctl_check p -outdir [file join $root README.md]} "error: rung::pumpctl p: -outdir '*README.md' is not a directory"
# a leaf that no longer implements the sizing is named, with both values: one field of one
# map changed for the call, restored after it; the check's message
proc changed {map role field value} {
    upvar #0 rung::$map m
    set keep $m
    dict set m $role $field $value
    set rc [catch {rung::pumpctl_check p} msg]
    set m $keep
    return "rc=$rc $msg"
}
t check-leaf-w       {changed pctl_mosmap Ms W 4} "rc=1 rung::pumpctl p: size_pumpctl ms_w = 8 but leaf preg_p_w8l0p15 (Ms) has W = 4"
t check-res          {changed pctl_resmap Rz nseg 1} "rc=1 rung::pumpctl p: size_pumpctl rz_l = 28.33 but leaf preg_rz (Rz) is 1 x 14.165 = 14.165"
t check-cap          {changed pctl_capmap Cc W 38.58} "rc=1 rung::pumpctl p: size_pumpctl cc_w = 74.66 but leaf preg_cc (Cc) has W = 38.58"
t check-cap-l        {changed pctl_capmap Cc L 74.7} "rc=1 rung::pumpctl p: size_pumpctl cc_l = 60 but leaf preg_cc (Cc) has L = 74.7"
t check-leaf-missing {changed pctl_mosmap Cd leaf preg_nosuch} "rc=1 rung::pumpctl p: leaf mag/leaf/preg_nosuch.mag missing*"
t check-restored     {changed pctl_mosmap Ms W 8} "rc=0 *"
tests::done
