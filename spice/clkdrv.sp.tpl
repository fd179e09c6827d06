* clkdrv -- clock gate + two-phase driver for the charge pump (1.8 V devices, vdd = VIN)
* a   = NAND(clk, en)                      (en low -> a high -> phi1 low, phi2 high)
* phi1 = NOT a : a -> I1 -> I2 -> I3        (three inversions)
* phi2 =     a : a -> TG -> J2 -> J3        (TG always on replaces I1: delay match, no inversion)
* Phases are complementary with matched edges (no dead time with both low: TOOLS.md 1.1).
* Sizes from rung::size_clkdrv (tcl/rung/size_clkdrv.tcl).
.subckt clkdrv clk en phi1 phi2 vdd vss
* NAND(clk,en)
XNA1 a   clk n_a vss sky130_fd_pr__nfet_01v8 W=@nand_wn@ L=@l@ mult=1 m=1
XNA2 n_a en  vss vss sky130_fd_pr__nfet_01v8 W=@nand_wn@ L=@l@ mult=1 m=1
XPA1 a   clk vdd vdd sky130_fd_pr__pfet_01v8 W=@nand_wp@ L=@l@ mult=1 m=1
XPA2 a   en  vdd vdd sky130_fd_pr__pfet_01v8 W=@nand_wp@ L=@l@ mult=1 m=1
* phi1 path
XN11 b1 a  vss vss sky130_fd_pr__nfet_01v8 W=@w@ L=@l@ mult=@m1n@ m=@m1n@
XP11 b1 a  vdd vdd sky130_fd_pr__pfet_01v8 W=@w@ L=@l@ mult=@m1p@ m=@m1p@
XN12 c1 b1 vss vss sky130_fd_pr__nfet_01v8 W=@w@ L=@l@ mult=@m2n@ m=@m2n@
XP12 c1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=@w@ L=@l@ mult=@m2p@ m=@m2p@
XN13 phi1 c1 vss vss sky130_fd_pr__nfet_01v8 W=@w@ L=@l@ mult=@m3n@ m=@m3n@
XP13 phi1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=@w@ L=@l@ mult=@m3p@ m=@m3p@
* phi2 path: transmission gate (always on) then two inverters
XNT b2 vdd a vss sky130_fd_pr__nfet_01v8 W=@w@ L=@l@ mult=@mtn@ m=@mtn@
XPT b2 vss a vdd sky130_fd_pr__pfet_01v8 W=@w@ L=@l@ mult=@mtp@ m=@mtp@
XN22 c2 b2 vss vss sky130_fd_pr__nfet_01v8 W=@w@ L=@l@ mult=@m2n@ m=@m2n@
XP22 c2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=@w@ L=@l@ mult=@m2p@ m=@m2p@
XN23 phi2 c2 vss vss sky130_fd_pr__nfet_01v8 W=@w@ L=@l@ mult=@m3n@ m=@m3n@
XP23 phi2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=@w@ L=@l@ mult=@m3p@ m=@m3p@
.ends clkdrv
