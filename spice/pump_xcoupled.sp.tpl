* pump_xcoupled -- cross-coupled (Pelliconi-style) charge pump, @nstages@ stages
* Per stage (in a, out b, pumped nodes x on phi1, y on phi2):
*   nfet_g5v0d10v5 x/y <- a, gates cross-coupled, body = a   (isolated p-well in deep n-well)
*   pfet_g5v0d10v5 x/y -> b, gates cross-coupled, body = b   (own n-well at stage output)
*   cap_mim_m3_1 top plate (c0) on x/y, bottom plate (c1, met3) on the clock
* Output reservoir: @cres_m@ footprint(s) (the line after the stages; none at -cres_fp 0, the default), cap_mim_m3_1 +
* cap_mim_m3_2 stacked, vp to vss. lift's vp reservoir is the top-level block vpres.
* Unit MiM @cap_w@ x @cap_l@ um. Area estimate (caps + devices): @area_um2@ um^2.
* Sizes and the stage lines come from rung::size_pump (tcl/rung/size_pump.tcl).
.subckt pump_xcoupled vin phi1 phi2 vp vss
@stages@
@reservoir@
.ends pump_xcoupled
