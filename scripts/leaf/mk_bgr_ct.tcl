# scripts/leaf/mk_bgr_ct.tcl -- mag/leaf/bgr_ct.mag (+ .spice): bandgap leaf, see rung::bgr_leaves in bgr_lib.tcl
source [file join [file dirname [file normalize [info script]]] bgr_lib.tcl]
rung::bgr_leaf bgr_ct
quit -noprompt
