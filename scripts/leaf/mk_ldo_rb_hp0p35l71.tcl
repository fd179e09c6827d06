# scripts/leaf/mk_ldo_rb_hp0p35l71.tcl -- mag/leaf/ldo_rb_hp0p35l71.mag (+ .spice): LDO bias resistor segment, res_high_po_0p35 L=71: 4 in series = one size_ldo Rb unit (W 0.35 L 284) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_rb_hp0p35l71 {{rp0p35 0.35 71}}
quit -noprompt
