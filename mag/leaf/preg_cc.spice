* mag/leaf/preg_cc.spice -- schematic of mag/leaf/preg_cc.mag (scripts/leaf/mk_preg_cc.tcl, preg_lib.tcl)
.subckt preg_cc T B
XC1 T B sky130_fd_pr__cap_mim_m3_1 W=74.7 L=60 mult=1 m=1
.ends
