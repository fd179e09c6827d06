* mag/leaf/clk_p1w2p405.spice -- schematic of mag/leaf/clk_p1w2p405.mag (scripts/leaf/clk_lib.tcl):
* sky130_fd_pr__pfet_01v8 W=2.405 L=0.15, 1 finger(s) in parallel; body B = own guard (n-tap)
.subckt clk_p1w2p405 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2.405 L=0.15 nf=1 m=1
.ends
