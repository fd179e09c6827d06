* mag/leaf/bgr_r2.spice -- schematic of mag/leaf/bgr_r2.mag (scripts/leaf/mk_bgr_r2.tcl, bgr_lib.tcl) -- 15 stripes in series
.subckt bgr_r2 P N B
XR1 N s1 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR2 s1 s2 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR3 s2 s3 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR4 s3 s4 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR5 s4 s5 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR6 s5 s6 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR7 s6 s7 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR8 s7 s8 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR9 s8 s9 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR10 s9 s10 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR11 s10 s11 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR12 s11 s12 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR13 s12 s13 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR14 s13 s14 B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
XR15 s14 P B sky130_fd_pr__res_high_po W=1 L=45.78 mult=1 m=1
.ends
