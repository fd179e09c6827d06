* mag/leaf/preg_p_w1l1.spice -- schematic of mag/leaf/preg_p_w1l1.mag (scripts/leaf/mk_preg_p_w1l1.tcl, preg_lib.tcl)
.subckt preg_p_w1l1 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 mult=1 m=1
.ends
