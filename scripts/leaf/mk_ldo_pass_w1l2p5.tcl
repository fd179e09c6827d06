# scripts/leaf/mk_ldo_pass_w1l2p5.tcl -- mag/leaf/ldo_pass_w1l2p5.mag (+ .spice): LDO pass-device finger, pfet_g5v0d10v5 W1/L2.5 (size_ldo pass_w/pass_l) (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_pass_w1l2p5 {{pfet 1 2.5}}
quit -noprompt
