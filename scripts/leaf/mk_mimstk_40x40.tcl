# scripts/leaf/mk_mimstk_40x40.tcl -- mag/leaf/mimstk_40x40.mag (+ .spice): stacked MiM footprint 40x40 um (mim_lib.tcl)
source [file join [file dirname [file normalize [info script]]] mim_lib.tcl]
rung::draw_mimstk_leaf 40 40
quit -noprompt
