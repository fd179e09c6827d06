* tests/cases/oxide/nl -- the device pair of bench/ox_tran.sp: one of each oxide class
.subckt ox_pair g1 ds1 g5 sb5
XN1 ds1 g1 ds1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1 m=1
XN5 0 g5 sb5 sb5 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 mult=1 m=1
.ends ox_pair
