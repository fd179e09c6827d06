# scripts/leaf/mk_ldo_mirp_w2l4.tcl -- mag/leaf/ldo_mirp_w2l4.mag (+ .spice): LDO PMOS mirror unit, pfet_g5v0d10v5 W2/L4 (mp_w/mp_l = ml_w/ml_l) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_mirp_w2l4 {{pfet 2 4}}
quit -noprompt
