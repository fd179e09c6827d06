* mag/leaf/ldo_inpair_w10l4.spice -- schematic of mag/leaf/ldo_inpair_w10l4.mag (scripts/leaf/mk_ldo_inpair_w10l4.tcl, ldo_lib.tcl)
.subckt ldo_inpair_w10l4 B D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 D5 G5 S5 D6 G6 S6
XM1 D1 G1 S1 B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XM2 D2 G2 S2 B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XM3 D3 G3 S3 B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XM4 D4 G4 S4 B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XM5 D5 G5 S5 B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XM6 D6 G6 S6 B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
.ends
