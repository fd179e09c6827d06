# scripts/leaf/mk_ldo_rd_hpw1l61p8.tcl -- mag/leaf/ldo_rd_hpw1l61p8.mag (+ .spice): LDO divider resistor segment, res_high_po W=1 L=61.8: 2 in series = one size_ldo Rd unit (W 1 L 123.6) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_rd_hpw1l61p8 {{rpw 1 61.8}}
quit -noprompt
