* mag/leaf/ldo_mirn_w2l4.spice -- schematic of mag/leaf/ldo_mirn_w2l4.mag (scripts/leaf/mk_ldo_mirn_w2l4.tcl, ldo_lib.tcl)
.subckt ldo_mirn_w2l4 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 mult=1 m=1
.ends
