# scripts/leaf/mk_bgr_r2.tcl -- mag/leaf/bgr_r2.mag (+ .spice): bandgap leaf, see rung::bgr_leaves in bgr_lib.tcl
source [file join [file dirname [file normalize [info script]]] bgr_lib.tcl]
rung::bgr_leaf bgr_r2
quit -noprompt
