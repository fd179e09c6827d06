* mag/leaf/clk_n1w2.spice -- schematic of mag/leaf/clk_n1w2.mag (scripts/leaf/clk_lib.tcl):
* sky130_fd_pr__nfet_01v8 W=2 L=0.15, 1 finger(s) in parallel; body B = own guard (p-tap)
.subckt clk_n1w2 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=1
.ends
