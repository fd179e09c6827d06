# scripts/leaf/mk_dkstage_m3.tcl -- mag/leaf/dkstage_m3.mag (+ .spice): Dickson diode group, 3 nfets (size_pump dm at the defaults) (stage_lib.tcl)
source [file join [file dirname [file normalize [info script]]] stage_lib.tcl]
rung::draw_stage_leaf dkstage_m3 dickson 3
quit -noprompt
