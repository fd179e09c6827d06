* pumpctl -- linear pump regulation: the clock amplitude is the control (docs/hand_pump.md section 10)
* (sizes from tcl/rung/size_pumpctl.tcl). vp = pump output (~5.1 V), vref = bandgap output
* (gate load only), vdrv = the clock driver's supply, i.e. the pump's clock amplitude,
* vdd = VIN (1.62..1.98 V), vss = ground.
* An OTA compares the vp divider tap with vref and sets the gate o of the PMOS pass device
* Ms, which feeds the clock driver from VIN. The pump's output current follows the driver's
* supply current (about 1/5 of it, the pump's N = 5): no bursts, no comparator.
.subckt pumpctl vp vref vdrv vdd vss
* --- divider (res_high_po W = @rd_w@ um, laid out as chains of equal segments). No speed-up
*     cap across Rt: its lead would lift the loop gain x4 above 1 MHz, where the sampled
*     pump's phase is no longer known (docs/hand_pump.md section 10.4).
XRt vp tap vss @rd_dev@ L=@rt_l@ mult=1 m=1
XRb tap vss vss @rd_dev@ L=@rb_l@ mult=1 m=1
* --- bias: I = (vdd - Vgs)/Rbias into a diode NMOS; the tail mirrors @tail_m@ units
XRbias vdd nb vss @rd_dev@ L=@rbias_l@ mult=1 m=1
XMb0 nb nb vss vss sky130_fd_pr__nfet_01v8 W=@nb_w@ L=@nb_l@ mult=1 m=1
XMt tl nb vss vss sky130_fd_pr__nfet_01v8 W=@nb_w@ L=@nb_l@ mult=@tail_m@ m=@tail_m@
* --- soft start: the loop's reference vrs is vref through Rss into Css (nfet gates),
*     tau = Rss*Css; vp follows vrs*vp_set/vref up at a rate the pump can track, and the
*     bandgap's start-up overshoot reaches vp filtered (docs/hand_pump.md section 10.6)
XRss vref vrs vss @rd_dev@ L=@rss_l@ mult=1 m=1
XCss vss vrs vss vss sky130_fd_pr__nfet_01v8 W=@cd_w@ L=@cd_l@ mult=@css_m@ m=@css_m@
* --- OTA: NMOS pair (input CM ~1.2 V) with source degeneration Rs (the slew and the
*     proportional kick come from the tail current, the small-signal gain from gm/(1+gm*Rs)),
*     PMOS-lvt mirror load; o falls when tap < vrs
XM1 d1 tap s1 vss sky130_fd_pr__nfet_01v8 W=@in_w@ L=@in_l@ mult=@in_m@ m=@in_m@
XM2 o vrs s2 vss sky130_fd_pr__nfet_01v8 W=@in_w@ L=@in_l@ mult=@in_m@ m=@in_m@
XRs1 s1 tl vss @rd_dev@ L=@rs_l@ mult=1 m=1
XRs2 s2 tl vss @rd_dev@ L=@rs_l@ mult=1 m=1
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@ld_w@ L=@ld_l@ mult=@ld_m@ m=@ld_m@
XM4 o d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@ld_w@ L=@ld_l@ mult=@ld_m@ m=@ld_m@
* --- PI compensation at o: Rz in series with Cc to vdd (Cc to vdd holds Ms off while VIN
*     ramps, and keeps Ms's gate-source voltage steady against VIN ripple)
XRz o oz vss @rd_dev@ L=@rz_l@ mult=1 m=1
XCc oz vdd sky130_fd_pr__cap_mim_m3_1 W=@cc_w@ L=@cc_l@ mult=1 m=1
* --- pass device and the decoupling of vdrv (nfet gate capacitance)
XMs vdrv o vdd vdd sky130_fd_pr__pfet_01v8 W=@ms_w@ L=@ms_l@ mult=@ms_m@ m=@ms_m@
XCd vss vdrv vss vss sky130_fd_pr__nfet_01v8 W=@cd_w@ L=@cd_l@ mult=@cd_m@ m=@cd_m@
.ends pumpctl
