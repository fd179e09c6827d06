* mag/leaf/preg_ct.spice -- schematic of mag/leaf/preg_ct.mag (scripts/leaf/mk_preg_ct.tcl, preg_lib.tcl)
.subckt preg_ct T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 mult=1 m=1
.ends
