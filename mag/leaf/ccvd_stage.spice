* mag/leaf/ccvd_stage.spice -- schematic of mag/leaf/ccvd_stage.mag (scripts/leaf/stage_lib.tcl, rung::stage_draw)
* cross-coupled stage (size_pump): nfets body = A (isolated p-well in Deep N-well, DNW tied to B), pfets body = B
.subckt ccvd_stage A B X Y
XMNx X Y A A sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
XMNy Y X A A sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
XMPx X Y B B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=1
XMPy Y X B B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=1
.ends
