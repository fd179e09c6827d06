# scripts/leaf/mk_bgr_p0p42l2.tcl -- mag/leaf/bgr_p0p42l2.mag (+ .spice): bandgap leaf, see rung::bgr_leaves in bgr_lib.tcl
source [file join [file dirname [file normalize [info script]]] bgr_lib.tcl]
rung::bgr_leaf bgr_p0p42l2
quit -noprompt
