# scripts/leaf/mk_preg_p_w8l0p15.tcl -- mag/leaf/preg_p_w8l0p15.mag (+ .spice), pump regulator leaf (preg_lib.tcl: rung::preg_leaves)
source [file join [file dirname [file normalize [info script]]] preg_lib.tcl]
rung::draw_preg_leaf preg_p_w8l0p15
quit -noprompt
