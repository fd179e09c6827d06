* mag/leaf/preg_p_w8l0p15.spice -- schematic of mag/leaf/preg_p_w8l0p15.mag (scripts/leaf/mk_preg_p_w8l0p15.tcl, preg_lib.tcl)
.subckt preg_p_w8l0p15 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 mult=1 m=1
.ends
