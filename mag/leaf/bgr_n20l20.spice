* mag/leaf/bgr_n20l20.spice -- schematic of mag/leaf/bgr_n20l20.mag (scripts/leaf/mk_bgr_n20l20.tcl, bgr_lib.tcl)
.subckt bgr_n20l20 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 mult=1 m=1
.ends
