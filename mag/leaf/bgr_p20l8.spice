* mag/leaf/bgr_p20l8.spice -- schematic of mag/leaf/bgr_p20l8.mag (scripts/leaf/mk_bgr_p20l8.tcl, bgr_lib.tcl)
.subckt bgr_p20l8 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 mult=1 m=1
.ends
