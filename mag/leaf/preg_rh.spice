* mag/leaf/preg_rh.spice -- schematic of mag/leaf/preg_rh.mag (scripts/leaf/mk_preg_rh.tcl, preg_lib.tcl)
.subckt preg_rh N P B
XR1 N P B sky130_fd_pr__res_high_po_0p35 L=3.895 mult=1 m=1
.ends
