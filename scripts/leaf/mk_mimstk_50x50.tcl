# scripts/leaf/mk_mimstk_50x50.tcl -- mag/leaf/mimstk_50x50.mag (+ .spice): stacked MiM footprint 50x50 um, the LDO output-cap unit (size_ldo co_um) (mim_lib.tcl)
source [file join [file dirname [file normalize [info script]]] mim_lib.tcl]
rung::draw_mimstk_leaf 50 50
quit -noprompt
