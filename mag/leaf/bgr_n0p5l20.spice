* mag/leaf/bgr_n0p5l20.spice -- schematic of mag/leaf/bgr_n0p5l20.mag (scripts/leaf/mk_bgr_n0p5l20.tcl, bgr_lib.tcl)
.subckt bgr_n0p5l20 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 mult=1 m=1
.ends
