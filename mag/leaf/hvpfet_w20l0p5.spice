* mag/leaf/hvpfet_w20l0p5.spice -- schematic of mag/leaf/hvpfet_w20l0p5.mag
* (kit generator pfet_g5v0d10v5, own n-tap guard = B)
.subckt hvpfet_w20l0p5 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=1
.ends
