* mag/leaf/ldo_rd_1p41l25p39.spice -- schematic of mag/leaf/ldo_rd_1p41l25p39.mag (scripts/leaf/mk_ldo_rd_1p41l25p39.tcl, ldo_lib.tcl)
.subckt ldo_rd_1p41l25p39 P N B
XR1 P N B sky130_fd_pr__res_xhigh_po_1p41 L=25.39 mult=1 m=1
.ends
