* mag/leaf/bgr_p0p42l20.spice -- schematic of mag/leaf/bgr_p0p42l20.mag (scripts/leaf/mk_bgr_p0p42l20.tcl, bgr_lib.tcl)
.subckt bgr_p0p42l20 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 mult=1 m=1
.ends
