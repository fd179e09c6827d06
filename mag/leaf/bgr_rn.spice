* mag/leaf/bgr_rn.spice -- schematic of mag/leaf/bgr_rn.mag (scripts/leaf/mk_bgr_rn.tcl, bgr_lib.tcl) -- 5 stripes in series
.subckt bgr_rn P N B
XR1 N s1 B sky130_fd_pr__res_high_po W=1 L=53.2 mult=1 m=1
XR2 s1 s2 B sky130_fd_pr__res_high_po W=1 L=53.2 mult=1 m=1
XR3 s2 s3 B sky130_fd_pr__res_high_po W=1 L=53.2 mult=1 m=1
XR4 s3 s4 B sky130_fd_pr__res_high_po W=1 L=53.2 mult=1 m=1
XR5 s4 P B sky130_fd_pr__res_high_po W=1 L=53.2 mult=1 m=1
.ends
