.subckt inv in out
xm1 out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt two in out
xa in y inv
xb y out inv
.ends
X1 a out two
