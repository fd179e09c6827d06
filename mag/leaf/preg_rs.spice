* mag/leaf/preg_rs.spice -- schematic of mag/leaf/preg_rs.mag (scripts/leaf/mk_preg_rs.tcl, preg_lib.tcl)
.subckt preg_rs N E B
XR1 N n1 B sky130_fd_pr__res_high_po_0p35 L=1.95 mult=1 m=1
XR2 n1 E B sky130_fd_pr__res_high_po_0p35 L=1.95 mult=1 m=1
.ends
