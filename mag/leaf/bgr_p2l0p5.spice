* mag/leaf/bgr_p2l0p5.spice -- schematic of mag/leaf/bgr_p2l0p5.mag (scripts/leaf/mk_bgr_p2l0p5.tcl, bgr_lib.tcl)
.subckt bgr_p2l0p5 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
.ends
