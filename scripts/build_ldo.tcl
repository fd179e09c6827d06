# scripts/build_ldo.tcl -- builds the LDO layout alone (merged into scripts/build.tcl by the lead):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_ldo.tcl
# Env LDO_ARGS="NAME -opt v ..." overrides the call (used by the sweep / make ldo-*).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build]
cd [file join $root build]
source [file join $root tcl rung place.tcl]
source [file join $root tcl rung ldo.tcl]
set call {ldo45 -pass_fingers 16 -cc_um 20x20}
if {[info exists ::env(LDO_ARGS)] && $::env(LDO_ARGS) ne ""} { set call $::env(LDO_ARGS) }
set rc 0
if {[catch {rung::ldo {*}$call} err]} { puts stderr "build_ldo.tcl: $err"; set rc 1 }
exit $rc
