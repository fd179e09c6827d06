* mag/leaf/mimstk_50x50.spice -- schematic of mag/leaf/mimstk_50x50.mag (scripts/leaf/mim_lib.tcl)
* stacked MiM footprint: cap_mim_m3_1 (c0 = T met4, c1 = CB met3) + cap_mim_m3_2 (c0 = CT met5, c1 = T met4)
.subckt mimstk_50x50 T CB CT
XC1 T CB sky130_fd_pr__cap_mim_m3_1 W=50 L=50 mult=1 m=1
XC2 CT T sky130_fd_pr__cap_mim_m3_2 W=50 L=50 mult=1 m=1
.ends
