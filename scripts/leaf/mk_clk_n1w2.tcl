# scripts/leaf/mk_clk_n1w2.tcl -- draws mag/leaf/clk_n1w2.mag (+ .spice): nfet_01v8 W=2 L=0.15 nf=1 (clk_lib.tcl)
source [file join [file dirname [file normalize [info script]]] clk_lib.tcl]
rung::draw_clk_leaf clk_n1w2 n 2 1
quit -noprompt
