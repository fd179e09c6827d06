# scripts/leaf/mk_bgr_n20l20.tcl -- mag/leaf/bgr_n20l20.mag (+ .spice): bandgap leaf, see rung::bgr_leaves in bgr_lib.tcl
source [file join [file dirname [file normalize [info script]]] bgr_lib.tcl]
rung::bgr_leaf bgr_n20l20
quit -noprompt
