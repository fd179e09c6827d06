* mag/leaf/ldo_rb_0p35l38p54.spice -- schematic of mag/leaf/ldo_rb_0p35l38p54.mag (scripts/leaf/mk_ldo_rb_0p35l38p54.tcl, ldo_lib.tcl)
.subckt ldo_rb_0p35l38p54 P N B
XR1 P N B sky130_fd_pr__res_xhigh_po_0p35 L=38.54 mult=1 m=1
.ends
