# scripts/leaf/mk_guard_ptap_corner.tcl -- draws mag/leaf/guard_ptap_corner.mag once.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/leaf/mk_guard_ptap_corner.tcl
source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
rung::draw_guard_leaf p corner
quit -noprompt
