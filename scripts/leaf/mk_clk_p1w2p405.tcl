# scripts/leaf/mk_clk_p1w2p405.tcl -- draws mag/leaf/clk_p1w2p405.mag (+ .spice): pfet_01v8 W=2.405 L=0.15 nf=1 (clk_lib.tcl)
source [file join [file dirname [file normalize [info script]]] clk_lib.tcl]
rung::draw_clk_leaf clk_p1w2p405 p 2.405 1
quit -noprompt
