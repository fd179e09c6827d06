* mag/leaf/bgr_r2r.spice -- schematic of mag/leaf/bgr_r2r.mag (scripts/leaf/mk_bgr_r2r.tcl, bgr_lib.tcl) -- 3 stripes in series
.subckt bgr_r2r P N B
XR1 N s1 B sky130_fd_pr__res_high_po W=1 L=28.25 mult=1 m=1
XR2 s1 s2 B sky130_fd_pr__res_high_po W=1 L=28.25 mult=1 m=1
XR3 s2 P B sky130_fd_pr__res_high_po W=1 L=28.25 mult=1 m=1
.ends
