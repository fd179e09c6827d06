* mag/leaf/ldo_rb_hp0p35l71.spice -- schematic of mag/leaf/ldo_rb_hp0p35l71.mag (scripts/leaf/mk_ldo_rb_hp0p35l71.tcl, ldo_lib.tcl)
.subckt ldo_rb_hp0p35l71 P N B
XR1 P N B sky130_fd_pr__res_high_po_0p35 L=71 mult=1 m=1
.ends
