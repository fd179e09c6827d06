# scripts/leaf/mk_preg_pl_w2l1.tcl -- mag/leaf/preg_pl_w2l1.mag (+ .spice), pump regulator leaf (preg_lib.tcl: rung::preg_leaves)
source [file join [file dirname [file normalize [info script]]] preg_lib.tcl]
rung::draw_preg_leaf preg_pl_w2l1
quit -noprompt
