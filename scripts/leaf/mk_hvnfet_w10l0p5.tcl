# scripts/leaf/mk_hvnfet_w10l0p5.tcl -- mag/leaf/hvnfet_w10l0p5.mag: nfet_g5v0d10v5
# W=10 L=0.5 from the kit's Magic device generator with its own p-tap guard = B,
# flattened, met1 ports D S G B (method in hvdev_lib.tcl).
source [file join [file dirname [file normalize [info script]]] hvdev_lib.tcl]
rung::draw_hvdev_leaf hvnfet_w10l0p5 nfet 10 0.5
quit -noprompt
