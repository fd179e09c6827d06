* tests/cases/layout/ring_demo.spice -- reference for build/layout_test/ring_demo.mag
* (HV nfet leaf inside a p-tap ring tied to B, inside an HV n-tap ring NW).
.subckt ring_demo S D G B NW
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
.ends
