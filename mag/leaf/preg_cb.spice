* mag/leaf/preg_cb.spice -- schematic of mag/leaf/preg_cb.mag (scripts/leaf/mk_preg_cb.tcl, preg_lib.tcl)
.subckt preg_cb T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 mult=1 m=1
.ends
