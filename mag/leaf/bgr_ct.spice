* mag/leaf/bgr_ct.spice -- schematic of mag/leaf/bgr_ct.mag (scripts/leaf/mk_bgr_ct.tcl, bgr_lib.tcl)
.subckt bgr_ct T CB
XC1 T CB sky130_fd_pr__cap_mim_m3_1 W=21.45 L=21.45 mult=1 m=1
.ends
