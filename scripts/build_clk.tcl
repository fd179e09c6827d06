# scripts/build_clk.tcl -- builds the pump clock driver layout alone (to be merged into scripts/build.tcl by the lead):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_clk.tcl
# Env CLK_ARGS="NAME -opt v ..." overrides the call (default: clk1).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build]
cd [file join $root build]
source [file join $root tcl rung place.tcl]
source [file join $root tcl rung clkdrv_lay.tcl]
set call {clk1}
if {[info exists ::env(CLK_ARGS)] && $::env(CLK_ARGS) ne ""} { set call $::env(CLK_ARGS) }
set rc 0
if {[catch {rung::clkdrv {*}$call} err]} { puts stderr "build_clk.tcl: $err"; puts stderr $::errorInfo; set rc 1 }
exit $rc
