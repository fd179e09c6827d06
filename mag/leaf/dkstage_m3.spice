* mag/leaf/dkstage_m3.spice -- schematic of mag/leaf/dkstage_m3.mag (scripts/leaf/stage_lib.tcl, rung::stage_draw)
* Dickson diode group (size_pump -dbody in): 3 nfets D = G = body = IN (isolated p-well, DNW tied to OUT), S = OUT
.subckt dkstage_m3 IN OUT
XMD0 IN IN OUT IN sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
XMD1 IN IN OUT IN sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
XMD2 IN IN OUT IN sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1
.ends
