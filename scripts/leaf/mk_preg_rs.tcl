# scripts/leaf/mk_preg_rs.tcl -- mag/leaf/preg_rs.mag (+ .spice), pump regulator leaf (preg_lib.tcl: rung::preg_leaves)
source [file join [file dirname [file normalize [info script]]] preg_lib.tcl]
rung::draw_preg_leaf preg_rs
quit -noprompt
