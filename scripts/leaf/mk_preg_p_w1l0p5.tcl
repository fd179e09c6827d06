# scripts/leaf/mk_preg_p_w1l0p5.tcl -- mag/leaf/preg_p_w1l0p5.mag (+ .spice), pump regulator leaf (preg_lib.tcl: rung::preg_leaves)
source [file join [file dirname [file normalize [info script]]] preg_lib.tcl]
rung::draw_preg_leaf preg_p_w1l0p5
quit -noprompt
