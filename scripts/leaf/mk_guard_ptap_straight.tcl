# scripts/leaf/mk_guard_ptap_straight.tcl -- draws mag/leaf/guard_ptap_straight.mag once.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/leaf/mk_guard_ptap_straight.tcl
source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
rung::draw_guard_leaf p straight
quit -noprompt
