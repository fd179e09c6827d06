* pumpreg -- pump regulation: divider from vp + continuous-time comparator, en HIGH while vp < vp_set
* (sizes from tcl/rung/size_pumpreg.tcl; hand analysis docs/hand_ref.md)
* vp = pump output (<= 5.5 V), vref = bandgap output (gate load only), en = VIN logic,
* vdd = VIN (1.62..1.98 V), vss = ground
.subckt pumpreg vp vref en vdd vss
* resistors: res_high_po, W = @rd_w@ (Rt Rb), @rh_w@ (Rh), @rbias_w@ (Rbias) um; at a width the
* kit makes its own class (0.35 um: res_high_po_0p35) the class is written (rung::hpo)
* --- divider (res_high_po on field oxide, laid out as a chain of equal segments):
*     vtap = vp*Rbot/(Rtop+Rbot[+Rh]); Rh is shorted by XMh while en is HIGH, so the
*     falling trip (en LOW, Rh in) is lower than the rising one by the hysteresis.
*     XCt/XCb: compensated divider (Ct*Rt = Cb*Rb), so a vp step reaches tap at once.
XRt vp tap vss @rd_dev@ L=@rt_l@ mult=1 m=1
XRb tap nh vss @rd_dev@ L=@rb_l@ mult=1 m=1
XCt vp tap sky130_fd_pr__cap_mim_m3_1 W=@cft_w@ L=@cft_w@ mult=1 m=1
XCb tap vss sky130_fd_pr__cap_mim_m3_1 W=@cfb_w@ L=@cfb_w@ mult=1 m=1
XRh nh vss vss @rh_dev@ L=@rh_l@ mult=1 m=1
XMh nh en vss vss sky130_fd_pr__nfet_01v8 W=@mh_w@ L=@mh_l@ mult=1 m=1
* --- bias: I = (vdd - Vgs)/Rbias into a diode NMOS
XRbias vdd nb vss @rbias_dev@ L=@rbias_l@ mult=1 m=1
XMb0 nb nb vss vss sky130_fd_pr__nfet_01v8 W=@nb_w@ L=@nb_l@ mult=1 m=1
* --- first stage: NMOS pair (input CM ~1.2 V), PMOS-lvt mirror load; o rises when vtap > vref
XMt tl nb vss vss sky130_fd_pr__nfet_01v8 W=@nb_w@ L=@nb_l@ mult=@tail_m@ m=@tail_m@
XM1 d1 tap tl vss sky130_fd_pr__nfet_01v8 W=@in_w@ L=@in_l@ mult=@in_m@ m=@in_m@
XM2 o vref tl vss sky130_fd_pr__nfet_01v8 W=@in_w@ L=@in_l@ mult=@in_m@ m=@in_m@
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@ld_w@ L=@ld_l@ mult=1 m=1
XM4 o d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@ld_w@ L=@ld_l@ mult=1 m=1
* --- second stage: PMOS common source, NMOS current-source load
XM5 p o vdd vdd sky130_fd_pr__pfet_01v8_lvt W=@cs_w@ L=@cs_l@ mult=@cs_m@ m=@cs_m@
XM6 p nb vss vss sky130_fd_pr__nfet_01v8 W=@nb_w@ L=@nb_l@ mult=@cs_m@ m=@cs_m@
* --- output: two inverters, en = buffered p (p HIGH = vp below set point)
XI1p q p vdd vdd sky130_fd_pr__pfet_01v8 W=@i1p_w@ L=@i_l@ mult=1 m=1
XI1n q p vss vss sky130_fd_pr__nfet_01v8 W=@i1n_w@ L=@i_l@ mult=1 m=1
XI2p en q vdd vdd sky130_fd_pr__pfet_01v8 W=@i2p_w@ L=@i_l@ mult=1 m=1
XI2n en q vss vss sky130_fd_pr__nfet_01v8 W=@i2n_w@ L=@i_l@ mult=1 m=1
* --- start-up default: while vref is below ~0.5 V (pair not yet biased in its input range)
*     det is HIGH and pulls o low -> p HIGH -> en HIGH, so the pump always starts --
*     but only while the tap is also low (lo HIGH: vp below ~3.4 V). Above that the
*     comparator decides even with vref still ramping: with tap > vref only XM1 conducts,
*     o goes high, en low, so vp follows vref up (soft start) instead of running to
*     (N+1)*VIN before vref arrives (measured 9.8 V without this gate).
XD1p det vref vdd vdd sky130_fd_pr__pfet_01v8 W=@dp_w@ L=@dp_l@ mult=1 m=1
XD1n det vref vss vss sky130_fd_pr__nfet_01v8 W=@dn_w@ L=@dn_l@ mult=1 m=1
XT1p lo tap vdd vdd sky130_fd_pr__pfet_01v8 W=@tp_w@ L=@tp_l@ mult=1 m=1
XT1n lo tap vss vss sky130_fd_pr__nfet_01v8 W=@tn_w@ L=@tn_l@ mult=1 m=1
XMd o det md vss sky130_fd_pr__nfet_01v8 W=@md_w@ L=@md_l@ mult=1 m=1
XMd2 md lo vss vss sky130_fd_pr__nfet_01v8 W=@md_w@ L=@md_l@ mult=1 m=1
.ends pumpreg
