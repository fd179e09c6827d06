* mag/leaf/bgr_pnp9.spice -- schematic of mag/leaf/bgr_pnp9.mag (scripts/leaf/mk_bgr_pnp9.tcl, bgr_lib.tcl) -- 3x3 array, E1 = centre
.subckt bgr_pnp9 E1 E2 B
XQ1 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ2 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ3 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ4 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ5 B B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ6 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ7 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ8 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
XQ9 B B E2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1
.ends
