# scripts/leaf/mk_ldo_rb_0p35l38p54.tcl -- mag/leaf/ldo_rb_0p35l38p54.mag (+ .spice): LDO bias resistor unit, res_xhigh_po_0p35 L=38.54 (size_ldo Rb unit) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_rb_0p35l38p54 {{rx0p35 0.35 38.54}}
quit -noprompt
