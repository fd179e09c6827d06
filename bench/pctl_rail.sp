* pctl_rail -- the rail of issue 16 before it is lift: bgr, the linear regulator pumpctl, the
* clock driver on vdrv (its vdd; en tied to VIN), the xcoupled pump, the LDO (schematic blocks,
* the pump's own reservoir; no vpres). Not in CI (~8 min of one core): make pctl-rail.
* VIN ramps 0 -> {vin} in 1 us, CLK from 1 us; load 5 uA, 100 uA from 30 to 40 us, then 5 uA.
* Windows: 28-30 us (5 uA), 38-40 us (100 uA), 48-50 us (5 uA after the release).
Vvin vin 0 pwl(0 0 1u {vin})
Vclk clk 0 pulse(0 {vin} 1u 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Xref vin vref 0 bgr
Xctl vp vref vdrv vin 0 pumpctl
Xclk clk vin phi1 phi2 vdrv 0 clkdrv
Xpump vin phi1 phi2 vp 0 pump_xcoupled
Xldo vp vref vout 0 ldo
Cbp1 phi1 0 {cbp}
Cbp2 phi2 0 {cbp}
Bload vout 0 I=(5e-6+95e-6*(time>30e-6)*(time<40e-6))*min(1, max(v(vout),0)/0.5)
.control
tran 0.5n 50u 0 2n
* @OXIDE@
meas tran vo5_max MAX v(vout) from=48u to=50u
meas tran vo5_min MIN v(vout) from=48u to=50u
meas tran vo100_max MAX v(vout) from=38u to=40u
meas tran vo100_min MIN v(vout) from=38u to=40u
meas tran vp5_max MAX v(vp) from=48u to=50u
meas tran vp5_min MIN v(vp) from=48u to=50u
meas tran vp5 AVG v(vp) from=48u to=50u
meas tran vp100 AVG v(vp) from=38u to=40u
meas tran vdrv5 AVG v(vdrv) from=48u to=50u
meas tran vdrv100 AVG v(vdrv) from=38u to=40u
meas tran vout5 AVG v(vout) from=48u to=50u
meas tran vo_peak_su MAX v(vout) from=1u to=30u
meas tran vp_peak_su MAX v(vp) from=1u to=30u
meas tran vref_peak MAX v(vref) from=1u to=30u
meas tran vo_step_min MIN v(vout) from=30u to=40u
meas tran vp_step_min MIN v(vp) from=30u to=40u
meas tran vo_rel_max MAX v(vout) from=40u to=50u
meas tran vp_rel_max MAX v(vp) from=40u to=50u
let vout_pp_5u = vo5_max - vo5_min
let vout_pp_100u = vo100_max - vo100_min
let vp_pp_5u = vp5_max - vp5_min
let v99 = 0.99*vout5
meas tran t_startup WHEN v(vout)=$&v99 CROSS=1
echo "RESULT vout $&vout5"
echo "RESULT vout_pp_5u $&vout_pp_5u"
echo "RESULT vout_pp_100u $&vout_pp_100u"
echo "RESULT vp_5u $&vp5"
echo "RESULT vp_pp_5u $&vp_pp_5u"
echo "RESULT vp_100u $&vp100"
echo "RESULT vdrv_5u $&vdrv5"
echo "RESULT vdrv_100u $&vdrv100"
echo "RESULT vout_peak_startup $&vo_peak_su"
echo "RESULT vp_peak_startup $&vp_peak_su"
echo "RESULT vref_peak_startup $&vref_peak"
echo "RESULT vout_min_step $&vo_step_min"
echo "RESULT vp_min_step $&vp_step_min"
echo "RESULT vout_max_release $&vo_rel_max"
echo "RESULT vp_max_release $&vp_rel_max"
echo "RESULT t_startup $&t_startup"
quit
.endc
