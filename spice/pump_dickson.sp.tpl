* pump_dickson -- Dickson charge pump (the thesis's topology on SKY130), @nstages@ stages
* N+1 diode-connected nfet_g5v0d10v5 (D=G=previous node); body per -dbody:
*   in  = body tied to drain = gate = stage input (isolated p-well in deep n-well; the
*         junction conducts only in the pumping direction, forward body bias lowers Vt),
*   gnd = body at vss (plain substrate device, full body effect).
* Stage caps cap_mim_m3_1: top plate (c0) on the stage node, bottom plate (c1) on the clock.
* Output reservoir: @cres_m@ footprint(s) (the line after the stages; none at -cres_fp 0, the default), cap_mim_m3_1 +
* cap_mim_m3_2 stacked, vp to vss. lift's vp reservoir is the top-level block vpres.
* Unit MiM @cap_w@ x @cap_l@ um. Area estimate (caps + devices): @area_um2@ um^2.
* Sizes and the stage lines come from rung::size_pump (tcl/rung/size_pump.tcl).
.subckt pump_dickson vin phi1 phi2 vp vss
@stages@
@reservoir@
.ends pump_dickson
