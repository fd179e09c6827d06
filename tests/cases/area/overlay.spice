* tests/cases/area/overlay.spice -- bench/area.tcl -overlay: a MiM-only block over a host
* host: one HV nfet W=10 L=10 (footprint 206.6 um2, x1.6 = 330.6 um2 of room); area.tcl prints mm2 to 5 decimals (10 um2)
.subckt host a b
XM1 a b a b sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 mult=1 m=1
.ends host
* fits: 1 x (12+2)^2 = 196 um2 x 1.15 = 225.4 <= 330.6
.subckt small a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=1 m=1
.ends small
* too big: 2 x 196 x 1.15 = 450.8 -> 120.2 um2 beyond the room
.subckt big a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=12 L=12 mult=2 m=2
.ends big
.subckt topok a b
Xh a b host
Xs a b small
.ends topok
.subckt topbig a b
Xh a b host
Xs a b big
.ends topbig
