* mag/leaf/clk_p4w2.spice -- schematic of mag/leaf/clk_p4w2.mag (scripts/leaf/clk_lib.tcl):
* sky130_fd_pr__pfet_01v8 W=2 L=0.15, 4 finger(s) in parallel; body B = own guard (n-tap)
.subckt clk_p4w2 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=1
XM2 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=1
XM3 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=1
XM4 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=1
.ends
