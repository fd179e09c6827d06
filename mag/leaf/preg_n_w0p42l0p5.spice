* mag/leaf/preg_n_w0p42l0p5.spice -- schematic of mag/leaf/preg_n_w0p42l0p5.mag (scripts/leaf/mk_preg_n_w0p42l0p5.tcl, preg_lib.tcl)
.subckt preg_n_w0p42l0p5 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 mult=1 m=1
.ends
