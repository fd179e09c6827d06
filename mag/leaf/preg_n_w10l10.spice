* mag/leaf/preg_n_w10l10.spice -- schematic of mag/leaf/preg_n_w10l10.mag (scripts/leaf/mk_preg_n_w10l10.tcl, preg_lib.tcl)
.subckt preg_n_w10l10 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 mult=1 m=1
.ends
