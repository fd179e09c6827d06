# scripts/build_bgr.tcl -- builds the bandgap layout alone (to be merged into scripts/build.tcl by the lead):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_bgr.tcl
# Env BGR_ARGS="NAME -opt v ..." overrides the call (used by make bgr-*).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build]
cd [file join $root build]
source [file join $root tcl rung place.tcl]
source [file join $root tcl rung bgr_lay.tcl]
set call {bgr1}
if {[info exists ::env(BGR_ARGS)] && $::env(BGR_ARGS) ne ""} { set call $::env(BGR_ARGS) }
set rc 0
if {[catch {rung::bgr {*}$call} err]} { puts stderr "build_bgr.tcl: $err"; set rc 1 }
exit $rc
