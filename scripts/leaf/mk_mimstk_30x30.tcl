# scripts/leaf/mk_mimstk_30x30.tcl -- mag/leaf/mimstk_30x30.mag (+ .spice): stacked MiM footprint 30x30 um (mim_lib.tcl)
source [file join [file dirname [file normalize [info script]]] mim_lib.tcl]
rung::draw_mimstk_leaf 30 30
quit -noprompt
