* mag/leaf/preg_rz.spice -- schematic of mag/leaf/preg_rz.mag (scripts/leaf/mk_preg_rz.tcl, preg_lib.tcl)
.subckt preg_rz N E B
XR1 N n1 B sky130_fd_pr__res_high_po_0p35 L=14.165 mult=1 m=1
XR2 n1 E B sky130_fd_pr__res_high_po_0p35 L=14.165 mult=1 m=1
.ends
