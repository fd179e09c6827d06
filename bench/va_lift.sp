* va_lift -- the Verilog-A view of lift (views/lift.va -> build/views/lift.osdi) under the
* stimulus of bench/lift_tran.sp, measuring the same quantities, plus the model's AC PSRR
* vp -> vout at fclk and 1 kHz (LDO-only view, as bench/ldo_psrr.sp), the LDO-only view's
* quiescent current and dropout (as bench/ldo_dc.sp) and the block's VIN dropout edge.
* Runs under bench/run.tcl (needs cwd = repo root for pre_osdi; uses the tt defaults of
* the .va) or scripts/va_compare.tcl, which replaces each "* @CARD@" by "+ name=value ..."
* (the measured card of the corner, plus any -set override).
* Params from the runner: vin iload fclk (vin_p: the node vin shadows $&vin in .control).
* Internal nodes of an OSDI instance are vectors <inst>#<node> (ndut#vp).
.param tstop=60u nwin=40
.csparam tstop=60u nwin=40 vin_p={vin}
.model lm lift
* @CARD@
.model lmx lift vp_ext=1
* @CARD@
* --- 1: whole block, transient (same as lift_tran)
Vvin vin 0 pwl(0 0 1u {vin})
Vclk clk 0 pulse(0 {vin} 1u 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Ndut vin clk vout 0 lm
Bload vout 0 I={iload}*min(1, max(v(vout),0)/0.5)
* --- 2: LDO-only view, vp driven (DC 5.1 V, AC 1), load as ldo_psrr
Vp2 vp2 0 DC 5.1 AC 1
Nldo vp2 0 vo2 0 lmx
Bl2 vo2 0 I={iload}*tanh(2*max(v(vo2),0))
* --- 4: LDO-only view at a fixed 100 uA, vp swept (DC): dropout as bench/ldo_dc.sp
Vp4 vp4 0 DC 5.1
Ndo vp4 0 vo4 0 lmx
Bl4 vo4 0 I=100e-6*tanh(2*max(v(vo4),0))
* --- 3: DC VIN sweep for the dropout edge (pump can no longer hold vp >= vout + dropout);
*        clk held at vin/2 (= "clocking" to the model). 1.1 V is reported if no edge above it.
Vvin3 vin3 0 DC {vin}
Bclk3 clk3 0 V=v(vin3)/2
Nd vin3 clk3 vo3 0 lm
Bl3 vo3 0 I={iload}*tanh(2*max(v(vo3),0))
.control
pre_osdi build/views/lift.osdi
* LDO quiescent current from vp (instance 2, as bench/ldo_dc.sp: iq = -I(vp) - iload)
op
let iq_ldo = -vp2#branch - iload
echo "RESULT iq_ldo $&iq_ldo"
* dropout (instance 4, as bench/ldo_dc.sp): vp - vout where vout has fallen 1 % below its
* value at vp = 5.1 V, 100 uA
dc Vp4 4.2 5.2 0.005
meas dc v51 find v(vo4) at=5.1
let vlim4 = 0.99*v51
meas dc vpdo find v(vp4) when v(vo4)=vlim4 rise=last
meas dc vodo find v(vo4) when v(vo4)=vlim4 rise=last
let dropout = vpdo - vodo
echo "RESULT dropout $&dropout"
* AC PSRR (instance 2); op first
ac dec 20 100 1e9
let psr = -db(v(vo2))
meas ac psrr_fclk find psr at=$&fclk
meas ac psrr_1k find psr at=1e3
echo "RESULT psrr_fclk $&psrr_fclk"
echo "RESULT psrr_1k $&psrr_1k"
* VIN dropout edge: lowest VIN at which vout3 is within 1 % of its value at {vin}
* (downwards from {vin} to 1.1 V, above the model's power-on edge von = 1 V)
dc Vvin3 $&vin_p 1.1 -0.002
meas dc vo3_nom find v(vo3) at=$&vin_p
let vlim = 0.99*vo3_nom
* highest swept VIN at which vout3 is already 1 % low (2 mV steps); 1.1 if none
let vlow = v(vo3) lt vlim
let vin_drop = vecmax(v(vin3)*vlow)
let vin_drop = vin_drop + 1.1*(vin_drop eq 0)
echo "RESULT vin_drop $&vin_drop"
tran 0.5n $&tstop 0 2n
linearize v(vout) v(ndut#vp) vvin#branch
let tw0 = tstop - nwin/fclk
meas tran vout_avg AVG v(vout) from=$&tw0 to=$&tstop
meas tran vout_max MAX v(vout) from=$&tw0 to=$&tstop
meas tran vout_min MIN v(vout) from=$&tw0 to=$&tstop
meas tran vp_avg AVG v(ndut#vp) from=$&tw0 to=$&tstop
meas tran vp_peak MAX v(ndut#vp)
let ripple_pp = vout_max - vout_min
let v99 = 0.99*vout_avg
meas tran t_startup WHEN v(vout)=$&v99 CROSS=LAST
meas tran iin_avg AVG vvin#branch from=$&tw0 to=$&tstop
let tt = time
let win = tt ge tw0
let w = 2*pi*fclk
let vo = v(vout) - vout_avg
let fwin = mean(win)
let ac = mean(vo*cos(w*tt)*win)/fwin
let as = mean(vo*sin(w*tt)*win)/fwin
let ripple_fclk = 4*sqrt(ac*ac + as*as)
let iin = -iin_avg
* the long window of bench/lift_tran.sp (up to 600 periods, from t_startup + 5 us)
let nl = floor((tstop - t_startup - 5u)*fclk)
let nl = nl*(nl le 600) + 600*(nl gt 600)
let nl = nl*(nl ge nwin) + nwin*(nl lt nwin)
let tl0 = tstop - nl/fclk
meas tran vout_long AVG v(vout) from=$&tl0 to=$&tstop
meas tran iin_avg_long AVG vvin#branch from=$&tl0 to=$&tstop
let winl = tt ge tl0
let vol = v(vout) - vout_long
let fwl = mean(winl)
let acl = mean(vol*cos(w*tt)*winl)/fwl
let asl = mean(vol*sin(w*tt)*winl)/fwl
let ripple_fclk_long = 4*sqrt(acl*acl + asl*asl)
let iin_long = -iin_avg_long
echo "RESULT vout $&vout_avg"
echo "RESULT ripple_fclk $&ripple_fclk"
echo "RESULT ripple_pp $&ripple_pp"
echo "RESULT t_startup $&t_startup"
echo "RESULT vp_avg $&vp_avg"
echo "RESULT vp_peak $&vp_peak"
echo "RESULT iin $&iin"
echo "RESULT ripple_fclk_long $&ripple_fclk_long"
echo "RESULT iin_long $&iin_long"
quit
.endc
.end
