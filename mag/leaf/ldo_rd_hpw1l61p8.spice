* mag/leaf/ldo_rd_hpw1l61p8.spice -- schematic of mag/leaf/ldo_rd_hpw1l61p8.mag (scripts/leaf/mk_ldo_rd_hpw1l61p8.tcl, ldo_lib.tcl)
.subckt ldo_rd_hpw1l61p8 P N B
XR1 P N B sky130_fd_pr__res_high_po W=1 L=61.8 mult=1 m=1
.ends
