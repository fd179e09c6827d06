# scripts/leaf/mk_ccvd_stage.tcl -- mag/leaf/ccvd_stage.mag (+ .spice): one cross-coupled pump stage (stage_lib.tcl)
source [file join [file dirname [file normalize [info script]]] stage_lib.tcl]
rung::draw_stage_leaf ccvd_stage xcoupled
quit -noprompt
