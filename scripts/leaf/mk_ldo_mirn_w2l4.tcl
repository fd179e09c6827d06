# scripts/leaf/mk_ldo_mirn_w2l4.tcl -- mag/leaf/ldo_mirn_w2l4.mag (+ .spice): LDO NMOS mirror/tail unit, nfet_g5v0d10v5 W2/L4 (mt_w/mt_l) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_mirn_w2l4 {{nfet 2 4}}
quit -noprompt
