* mag/leaf/preg_n_w2l4.spice -- schematic of mag/leaf/preg_n_w2l4.mag (scripts/leaf/mk_preg_n_w2l4.tcl, preg_lib.tcl)
.subckt preg_n_w2l4 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 mult=1 m=1
.ends
