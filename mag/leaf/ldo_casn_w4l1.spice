* mag/leaf/ldo_casn_w4l1.spice -- schematic of mag/leaf/ldo_casn_w4l1.mag (scripts/leaf/mk_ldo_casn_w4l1.tcl, ldo_lib.tcl)
.subckt ldo_casn_w4l1 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 mult=1 m=1
.ends
