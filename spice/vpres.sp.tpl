* vpres -- the reservoir on the pump output vp, laid over the bandgap's rows (top level).
* Rendered by rung::render vpres [rung::size_vpres]; its size: docs/hand_pump.md section 10.5.
* The linear pump regulator (pumpctl) keeps vp free of bursts; this capacitance carries the
* load step (5 -> 100 uA) until the pump loop answers (about 1 us). The bandgap is routed on
* met1/met2 only, so the MiM above its rows is free: each footprint is one stacked pair,
* met4 plate on vp, met3 and met5 plates on vss (the met3 plate faces the bandgap's rows, so
* they see a grounded plane).
.subckt vpres vp vss
XC1 vp vss sky130_fd_pr__cap_mim_m3_1 W=@cap_w@ L=@cap_l@ mult=@n_fp@ m=@n_fp@
XC2 vss vp sky130_fd_pr__cap_mim_m3_2 W=@cap_w@ L=@cap_l@ mult=@n_fp@ m=@n_fp@
.ends vpres
