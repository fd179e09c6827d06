* mag/leaf/ldo_pass_w1l2p5.spice -- schematic of mag/leaf/ldo_pass_w1l2p5.mag (scripts/leaf/mk_ldo_pass_w1l2p5.tcl, ldo_lib.tcl)
.subckt ldo_pass_w1l2p5 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2.5 nf=1 mult=1 m=1
.ends
