* mag/leaf/preg_rb.spice -- schematic of mag/leaf/preg_rb.mag (scripts/leaf/mk_preg_rb.tcl, preg_lib.tcl)
.subckt preg_rb N E B
XR1 N n1 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR2 n1 n2 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR3 n2 n3 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR4 n3 n4 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR5 n4 n5 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR6 n5 n6 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR7 n6 n7 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR8 n7 n8 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR9 n8 n9 B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
XR10 n9 E B sky130_fd_pr__res_high_po_0p35 L=59.17 mult=1 m=1
.ends
