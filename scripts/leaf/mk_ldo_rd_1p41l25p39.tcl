# scripts/leaf/mk_ldo_rd_1p41l25p39.tcl -- mag/leaf/ldo_rd_1p41l25p39.mag (+ .spice): LDO divider resistor unit, res_xhigh_po_1p41 L=25.39 (size_ldo Rd unit) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_rd_1p41l25p39 {{rx1p41 1.41 25.39}}
quit -noprompt
