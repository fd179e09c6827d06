# scripts/leaf/mk_clk_p4w2.tcl -- draws mag/leaf/clk_p4w2.mag (+ .spice): pfet_01v8 W=2 L=0.15 nf=4 (clk_lib.tcl)
source [file join [file dirname [file normalize [info script]]] clk_lib.tcl]
rung::draw_clk_leaf clk_p4w2 p 2 4
quit -noprompt
