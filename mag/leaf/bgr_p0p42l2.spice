* mag/leaf/bgr_p0p42l2.spice -- schematic of mag/leaf/bgr_p0p42l2.mag (scripts/leaf/mk_bgr_p0p42l2.tcl, bgr_lib.tcl)
.subckt bgr_p0p42l2 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 nf=1 mult=1 m=1
.ends
