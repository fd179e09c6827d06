# scripts/build_preg.tcl -- builds the pump regulator layout alone (scripts/build.tcl builds every block):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_preg.tcl
# Env PREG_GEN = pumpctl (the linear regulator, the only generator since issue 16 removed the
# burst comparator pumpreg); env PREG_ARGS="NAME -opt v ..." overrides the call (make pctl-*).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build]
cd [file join $root build]
source [file join $root tcl rung place.tcl]
set gen [expr {[info exists ::env(PREG_GEN)] && $::env(PREG_GEN) ne "" ? $::env(PREG_GEN) : "pumpctl"}]
set first [dict create pumpctl pctl1]
if {![dict exists $first $gen]} { puts stderr "build_preg.tcl: PREG_GEN '$gen' is not one of [dict keys $first]"; exit 1 }
source [file join $root tcl rung ${gen}_lay.tcl]
set call [dict get $first $gen]
if {[info exists ::env(PREG_ARGS)] && $::env(PREG_ARGS) ne ""} { set call $::env(PREG_ARGS) }
set rc 0
if {[catch {rung::$gen {*}$call} err]} { puts stderr "build_preg.tcl: $err"; set rc 1 }
exit $rc
