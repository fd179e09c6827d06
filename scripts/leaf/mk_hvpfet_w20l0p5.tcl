# scripts/leaf/mk_hvpfet_w20l0p5.tcl -- mag/leaf/hvpfet_w20l0p5.mag: pfet_g5v0d10v5
# W=20 L=0.5 (pump stage transfer pfet, size_pump pw/pl), own n-tap guard = B.
source [file join [file dirname [file normalize [info script]]] hvdev_lib.tcl]
rung::draw_hvdev_leaf hvpfet_w20l0p5 pfet 20 0.5
quit -noprompt
