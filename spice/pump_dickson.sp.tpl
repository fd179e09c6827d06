* pump_dickson -- Dickson charge pump (the thesis's topology on SKY130), @nstages@ stages
* N+1 diode-connected nfet_g5v0d10v5 (D=G=previous node); body per -dbody:
*   in  = body tied to drain = gate = stage input (isolated p-well in deep n-well; the
*         junction conducts only in the pumping direction, forward body bias lowers Vt),
*   gnd = body at vss (plain substrate device, full body effect).
* Stage caps cap_mim_m3_1: top plate (c0) on the stage node, bottom plate (c1) on the clock.
* Output reservoir: cap_mim_m3_1 + cap_mim_m3_2 stacked, vp to vss
* (shared met4 = m3_1 top c0 = m3_2 bottom c1 on vp; met3 and met5 on vss).
* Area estimate (caps + devices): @area_um2@ um^2; charge step per clock cycle, unloaded
* at vin_max and vp_set: @dv_cycle_mv@ mV.
* Sizes and the stage lines come from rung::size_pump (tcl/rung/size_pump.tcl).
.subckt pump_dickson vin phi1 phi2 vp vss
@stages@
XCR1 vp vss sky130_fd_pr__cap_mim_m3_1 W=@cap_w@ L=@cap_l@ mult=@cres_m@ m=@cres_m@
XCR2 vss vp sky130_fd_pr__cap_mim_m3_2 W=@cap_w@ L=@cap_l@ mult=@cres_m2@ m=@cres_m2@
.ends pump_dickson
