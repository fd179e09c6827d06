# scripts/leaf/mk_mimstk_20x20.tcl -- mag/leaf/mimstk_20x20.mag (+ .spice): stacked MiM footprint 20x20 um (mim_lib.tcl)
source [file join [file dirname [file normalize [info script]]] mim_lib.tcl]
rung::draw_mimstk_leaf 20 20
quit -noprompt
