* mag/leaf/bgr_cf.spice -- schematic of mag/leaf/bgr_cf.mag (scripts/leaf/mk_bgr_cf.tcl, bgr_lib.tcl)
.subckt bgr_cf T CB CT
XC1 T CB sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85 mult=1 m=1
XC2 CT T sky130_fd_pr__cap_mim_m3_2 W=99.85 L=99.85 mult=1 m=1
.ends
