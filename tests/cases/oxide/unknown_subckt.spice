* tests/cases/oxide/unknown_subckt.spice -- X2 inside 'two' instantiates 'inv_missing',
* defined nowhere and no kit primitive: the flattener must fail naming it and x1.x2
.subckt inv in out
xm1 out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt two in out
x1 in y inv
x2 y out inv_missing
.ends
X1 a out two
