* mag/leaf/hvnfet_w10l0p5.spice -- schematic of mag/leaf/hvnfet_w10l0p5.mag
* (kit generator nfet_g5v0d10v5, own p-tap guard = B)
.subckt hvnfet_w10l0p5 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
.ends
