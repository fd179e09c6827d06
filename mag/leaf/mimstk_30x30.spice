* mag/leaf/mimstk_30x30.spice -- schematic of mag/leaf/mimstk_30x30.mag (scripts/leaf/mim_lib.tcl)
* stacked MiM footprint: cap_mim_m3_1 (c0 = T met4, c1 = CB met3) + cap_mim_m3_2 (c0 = CT met5, c1 = T met4)
.subckt mimstk_30x30 T CB CT
XC1 T CB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1 m=1
XC2 CT T sky130_fd_pr__cap_mim_m3_2 W=30 L=30 mult=1 m=1
.ends
