# scripts/leaf/mk_preg_n_w10l10.tcl -- mag/leaf/preg_n_w10l10.mag (+ .spice), pump regulator leaf (preg_lib.tcl: rung::preg_leaves)
source [file join [file dirname [file normalize [info script]]] preg_lib.tcl]
rung::draw_preg_leaf preg_n_w10l10
quit -noprompt
