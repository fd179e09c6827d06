* mag/leaf/preg_rbias.spice -- schematic of mag/leaf/preg_rbias.mag (scripts/leaf/mk_preg_rbias.tcl, preg_lib.tcl)
.subckt preg_rbias N E B
XR1 N n1 B sky130_fd_pr__res_high_po_0p35 L=42.92 mult=1 m=1
XR2 n1 n2 B sky130_fd_pr__res_high_po_0p35 L=42.92 mult=1 m=1
XR3 n2 n3 B sky130_fd_pr__res_high_po_0p35 L=42.92 mult=1 m=1
XR4 n3 n4 B sky130_fd_pr__res_high_po_0p35 L=42.92 mult=1 m=1
XR5 n4 n5 B sky130_fd_pr__res_high_po_0p35 L=42.92 mult=1 m=1
XR6 n5 E B sky130_fd_pr__res_high_po_0p35 L=42.92 mult=1 m=1
.ends
