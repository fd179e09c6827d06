* mag/leaf/preg_rt.spice -- schematic of mag/leaf/preg_rt.mag (scripts/leaf/mk_preg_rt.tcl, preg_lib.tcl)
.subckt preg_rt N E B
XR1 N n1 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR2 n1 n2 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR3 n2 n3 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR4 n3 n4 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR5 n4 n5 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR6 n5 n6 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR7 n6 n7 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR8 n7 n8 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR9 n8 n9 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR10 n9 n10 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR11 n10 n11 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR12 n11 n12 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR13 n12 n13 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR14 n13 n14 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR15 n14 n15 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR16 n15 n16 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR17 n16 n17 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR18 n17 n18 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR19 n18 n19 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR20 n19 n20 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR21 n20 n21 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR22 n21 n22 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR23 n22 n23 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR24 n23 n24 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR25 n24 n25 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR26 n25 n26 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR27 n26 n27 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR28 n27 n28 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR29 n28 n29 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR30 n29 n30 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR31 n30 n31 B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
XR32 n31 E B sky130_fd_pr__res_high_po_0p35 L=60.19 mult=1 m=1
.ends
