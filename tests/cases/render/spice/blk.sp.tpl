.subckt blk a b
XM1 a b a a sky130_fd_pr__nfet_01v8 W=@w@ L=@l@
.ends
