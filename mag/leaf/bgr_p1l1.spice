* mag/leaf/bgr_p1l1.spice -- schematic of mag/leaf/bgr_p1l1.mag (scripts/leaf/mk_bgr_p1l1.tcl, bgr_lib.tcl)
.subckt bgr_p1l1 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 mult=1 m=1
.ends
