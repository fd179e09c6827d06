* mag/leaf/ldo_nvt_w10l4.spice -- schematic of mag/leaf/ldo_nvt_w10l4.mag (scripts/leaf/mk_ldo_nvt_w10l4.tcl, ldo_lib.tcl)
.subckt ldo_nvt_w10l4 D G S B
XM1 D G S B sky130_fd_pr__nfet_05v0_nvt W=10 L=4 nf=1 mult=1 m=1
.ends
