# scripts/leaf/mk_preg_rz.tcl -- mag/leaf/preg_rz.mag (+ .spice), pump regulator leaf (preg_lib.tcl: rung::preg_leaves)
source [file join [file dirname [file normalize [info script]]] preg_lib.tcl]
rung::draw_preg_leaf preg_rz
quit -noprompt
