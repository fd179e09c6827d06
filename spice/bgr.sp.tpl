* bgr -- bandgap reference (sizes from tcl/rung/size_bgr.tcl; hand analysis docs/hand_ref.md)
* vdd = VIN (1.62..1.98 V), vref = filtered output (gate load only), vss = ground
.subckt bgr vdd vref vss
* resistors: res_high_po, W = @r_w@ (R1 R2 R2r), @rn_w@ (Rn), @rf_w@ (Rf) um; at a width the kit
* makes its own class (0.35 um: res_high_po_0p35) the class is written (rung::hpo)
* --- core: PTAT current I = VT*ln(N)/R1 in three matched PMOS branches
XM1 va pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@mp_w@ L=@mp_l@ mult=@mp_m@ m=@mp_m@
XM2 vb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@mp_w@ L=@mp_l@ mult=@mp_m@ m=@mp_m@
XM3 vbg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@mp_w@ L=@mp_l@ mult=@mp_m@ m=@mp_m@
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=@q1_m@ m=@q1_m@
XR1 vb e2 vss @r_dev@ L=@r1_l@ mult=1 m=1
XQ2 vss vss e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=@q2_m@ m=@q2_m@
XR2 vbg e3 vss @r_dev@ L=@r2_l@ mult=1 m=1
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=@q1_m@ m=@q1_m@
* --- error amplifier: PMOS-lvt pair, source-degenerated NMOS mirror load
XM4 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@mp_w@ L=@mp_l@ mult=@mp_m@ m=@mp_m@
XMa n1 va tail vdd sky130_fd_pr__pfet_01v8_lvt W=@pa_w@ L=@pa_l@ mult=@pa_m@ m=@pa_m@
XMb o1 vb tail vdd sky130_fd_pr__pfet_01v8_lvt W=@pa_w@ L=@pa_l@ mult=@pa_m@ m=@pa_m@
XMn1 n1 n1 sn1 vss sky130_fd_pr__nfet_01v8 W=@nl_w@ L=@nl_l@ mult=@nl_m@ m=@nl_m@
XMn2 o1 n1 sn2 vss sky130_fd_pr__nfet_01v8 W=@nl_w@ L=@nl_l@ mult=@nl_m@ m=@nl_m@
XRn1 sn1 vss vss @rn_dev@ L=@rn_l@ mult=1 m=1
XRn2 sn2 vss vss @rn_dev@ L=@rn_l@ mult=1 m=1
XCo vss o1 vss vss sky130_fd_pr__nfet_01v8 W=@co_w@ L=@co_l@ mult=@co_m@ m=@co_m@
* --- second stage: NMOS current into diode PMOS that sets pg
XMn3 pg o1 sn3 vss sky130_fd_pr__nfet_01v8 W=@nl_w@ L=@nl_l@ mult=@n3_m@ m=@n3_m@
XRn3 sn3 vss vss @rn_dev@ L=@rn_l@ mult=@rn3_m@ m=@rn3_m@
XMpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@mp_w@ L=@mp_l@ mult=@pd_m@ m=@pd_m@
* --- start-up: Ms2 (gate pg: strong when the core is off, ~1 uA in operation) holds x low
*     while Ms1 (4 units) carries less -> y high -> Mst pulls pg down (all branches on);
*     in operation x ~ vdd, y = 0
XMs1 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@mp_w@ L=@mp_l@ mult=@s1_m@ m=@s1_m@
XMs2 x pg vss vss sky130_fd_pr__nfet_01v8 W=@sp_w@ L=@sp_l@ ad=@sp_a@ as=@sp_a@ pd=@sp_p@ ps=@sp_p@ mult=1 m=1
XMs3 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@yi_pw@ L=@yi_pl@ mult=1 m=1
XMs4 y x vss vss sky130_fd_pr__nfet_01v8 W=@yi_nw@ L=@yi_nl@ mult=1 m=1
XMst pg y vss vss sky130_fd_pr__nfet_01v8 W=@st_w@ L=@st_l@ mult=1 m=1
*     kick: while y is high, Mk sources current into o1 (the amplifier alone slews o1
*     at its start-up tail current into Co); off in operation (y = 0)
XMk vdd y o1 vss sky130_fd_pr__nfet_01v8 W=@kk_w@ L=@kk_l@ mult=@kk_m@ m=@kk_m@
* --- low-noise output filter: vref = vbg through Rf, Cf (two stacked MiM layers on one
*     footprint: the shared met4 is the top plate c0 of Cf1 and the bottom plate c1 of
*     Cf2, so Cf2 is written vss vref as it is built, like the LDO's Co1/Co2)
XRf vbg vref vss @rf_dev@ L=@rf_l@ mult=1 m=1
XCf1 vref vss sky130_fd_pr__cap_mim_m3_1 W=@cf_w@ L=@cf_l@ mult=@cf_m@ m=@cf_m@
XCf2 vss vref sky130_fd_pr__cap_mim_m3_2 W=@cf_w@ L=@cf_l@ mult=@cf_m@ m=@cf_m@
* --- fast start: timer tc (small current into Ct), two inverters -> en; while en is low
*     (the first ~tens of us) a k-times
*     replica of the output branch that charges Cf directly, bypassing Rf
XMt1 tc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@tm_w@ L=@tm_l@ mult=1 m=1
XCt tc vss sky130_fd_pr__cap_mim_m3_1 W=@ct_w@ L=@ct_l@ mult=1 m=1
XI1p tcb tc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@iv_w@ L=@iv_l@ mult=1 m=1
XI1n tcb tc vss vss sky130_fd_pr__nfet_01v8 W=@iv_w@ L=@iv_l@ mult=1 m=1
XI2p en tcb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@iv_w@ L=@iv_l@ mult=1 m=1
XI2n en tcb vss vss sky130_fd_pr__nfet_01v8 W=@iv_w@ L=@iv_l@ mult=1 m=1
XSg mrg en pg vdd sky130_fd_pr__pfet_01v8_lvt W=@sw_w@ L=@sw_l@ mult=1 m=1
XSu mrg tcb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@su_w@ L=@su_l@ mult=1 m=1
XMr vr mrg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@mp_w@ L=@mp_l@ mult=@rep_m@ m=@rep_m@
XR2r vr e3r vss @r_dev@ L=@r2r_l@ mult=1 m=1
XQ3r vss vss e3r sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=@rep_q@ m=@rep_q@
XSw vref en vr vdd sky130_fd_pr__pfet_01v8_lvt W=@sw_w@ L=@sw_l@ mult=1 m=1
.ends bgr
