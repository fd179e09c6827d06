* mag/leaf/preg_rss.spice -- schematic of mag/leaf/preg_rss.mag (scripts/leaf/mk_preg_rss.tcl, preg_lib.tcl)
.subckt preg_rss N E B
XR1 N n1 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR2 n1 n2 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR3 n2 n3 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR4 n3 n4 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR5 n4 n5 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR6 n5 n6 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR7 n6 n7 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR8 n7 n8 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR9 n8 n9 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR10 n9 n10 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR11 n10 n11 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR12 n11 n12 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR13 n12 n13 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR14 n13 n14 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR15 n14 n15 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR16 n15 n16 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR17 n16 n17 B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
XR18 n17 E B sky130_fd_pr__res_high_po_0p35 L=60.35 mult=1 m=1
.ends
