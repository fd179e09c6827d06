* thesis_dickson -- the thesis's 4-stage Dickson (Mabuza, "Charge pumps and floating gate devices
* for switching applications", 2012: section 4.3, Figure 4.12, Figure B.2)
* ported to SKY130 primitives: 1.2 V input and 0/1.2 V two-phase clock at 20 MHz,
* 2 pF per stage and 2 pF load (thesis: 2.01 pF each), diode W/L = 10/0.48 -> 10/0.5.
* Self-contained comparison bench (its own subcircuits and 1.2 V supply; the runner's
* vin/iload are not used, fclk is).  Three device choices side by side:
*   gnd : nfet_g5v0d10v5, body at ground (a plain substrate device, as the thesis's, section 2.5.2)
*   in  : nfet_g5v0d10v5, body = drain = gate (isolated p-well in deep n-well)
*   thin: nfet_01v8 body at ground -- the nearest to the thesis's thin 1.2 V device
*         (Vt ~0.4-0.5 V); its gate oxide sees far above 1.8 V: the oxide scan flags it,
*         which is the point (the thesis's devices failed when over-driven, section 5.3.1).
* 2 pF = cap_mim_m3_1 W=L=31.5 (2 fF/um^2*(W+0.15)(L+0.15) = 2.004 pF).
.param tvin=1.2 cst=31.5
.subckt th_dick_gnd vin p1 p2 vp vss
XM1 vin vin n1 vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM2 n1 n1 n2 vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM3 n2 n2 n3 vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM4 n3 n3 n4 vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM5 n4 n4 vp vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XC1 n1 p1 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC2 n2 p2 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC3 n3 p1 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC4 n4 p2 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XCL vp vss sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
.ends
.subckt th_dick_in vin p1 p2 vp vss
XM1 vin vin n1 vin sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM2 n1 n1 n2 n1 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM3 n2 n2 n3 n2 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM4 n3 n3 n4 n3 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XM5 n4 n4 vp n4 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 mult=1 m=1
XC1 n1 p1 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC2 n2 p2 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC3 n3 p1 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC4 n4 p2 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XCL vp vss sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
.ends
.subckt th_dick_thin vin p1 p2 vp vss
XM1 vin vin n1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1
XM2 n1 n1 n2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1
XM3 n2 n2 n3 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1
XM4 n3 n3 n4 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1
XM5 n4 n4 vp vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1
XC1 n1 p1 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC2 n2 p2 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC3 n3 p1 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XC4 n4 p2 sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
XCL vp vss sky130_fd_pr__cap_mim_m3_1 W={cst} L={cst} mult=1 m=1
.ends
Vt vt 0 {tvin}
Vp1 p1 0 PULSE(0 {tvin} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Vp2 p2 0 PULSE({tvin} 0 0 1n 1n {0.5/fclk-1n} {1/fclk})
Xg vt p1 p2 vpg 0 th_dick_gnd
Xi vt p1 p2 vpi 0 th_dick_in
Xt vt p1 p2 vpt 0 th_dick_thin
* the same three with a 1 uA load (an unloaded diode Dickson creeps up on subthreshold
* current towards (N+1)*VDD; a microamp -- probe, pad and ESD leakage -- restores the Vt drops)
Xg1 vt p1 p2 vpg1 0 th_dick_gnd
Xi1 vt p1 p2 vpi1 0 th_dick_in
Xt1 vt p1 p2 vpt1 0 th_dick_thin
Ig1 vpg1 0 1u
Ii1 vpi1 0 1u
It1 vpt1 0 1u
.control
let tper = 1/fclk
let tstop = 600*tper
let tmax = tper/50
tran $&tmax $&tstop
* @OXIDE@
let t1 = tstop - 10*tper
let t0 = tstop - 160*tper
meas tran thesis_vp_gnd avg v(vpg) from=$&t1 to=$&tstop
meas tran thesis_vp_in avg v(vpi) from=$&t1 to=$&tstop
meas tran thesis_vp_thin avg v(vpt) from=$&t1 to=$&tstop
meas tran eg avg v(vpg) from=$&t0 to=$&t0+10*tper
meas tran ei avg v(vpi) from=$&t0 to=$&t0+10*tper
meas tran et avg v(vpt) from=$&t0 to=$&t0+10*tper
meas tran thesis_vp_gnd_1u avg v(vpg1) from=$&t1 to=$&tstop
meas tran thesis_vp_in_1u avg v(vpi1) from=$&t1 to=$&tstop
meas tran thesis_vp_thin_1u avg v(vpt1) from=$&t1 to=$&tstop
meas tran eg1 avg v(vpi1) from=$&t0 to=$&t0+10*tper
let creep_in_1u = thesis_vp_in_1u - eg1
let creep_gnd = thesis_vp_gnd - eg
let creep_in = thesis_vp_in - ei
let creep_thin = thesis_vp_thin - et
echo "RESULT thesis_vp_gnd $&thesis_vp_gnd"
echo "RESULT thesis_vp_in $&thesis_vp_in"
echo "RESULT thesis_vp_thin $&thesis_vp_thin"
echo "RESULT thesis_creep_gnd $&creep_gnd"
echo "RESULT thesis_creep_in $&creep_in"
echo "RESULT thesis_creep_thin $&creep_thin"
echo "RESULT thesis_vp_gnd_1u $&thesis_vp_gnd_1u"
echo "RESULT thesis_vp_in_1u $&thesis_vp_in_1u"
echo "RESULT thesis_vp_thin_1u $&thesis_vp_thin_1u"
echo "RESULT thesis_creep_in_1u $&creep_in_1u"
quit
.endc
