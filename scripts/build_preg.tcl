# scripts/build_preg.tcl -- builds the pump regulator layout alone (merged into scripts/build.tcl by the lead):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_preg.tcl
# Env PREG_ARGS="NAME -opt v ..." overrides the call (make preg-*).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build]
cd [file join $root build]
source [file join $root tcl rung place.tcl]
source [file join $root tcl rung pumpreg_lay.tcl]
set call {preg1}
if {[info exists ::env(PREG_ARGS)] && $::env(PREG_ARGS) ne ""} { set call $::env(PREG_ARGS) }
set rc 0
if {[catch {rung::pumpreg {*}$call} err]} { puts stderr "build_preg.tcl: $err"; set rc 1 }
exit $rc
