# scripts/leaf/mk_ldo_casn_w4l1.tcl -- mag/leaf/ldo_casn_w4l1.mag (+ .spice): LDO NMOS cascode, nfet_g5v0d10v5 W4/L1 (mc_w/mc_l) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_casn_w4l1 {{nfet 4 1}}
quit -noprompt
