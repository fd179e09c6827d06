* pctl_rail -- the rail of lift with its blocks instanced here, not through the lift subckt:
* bgr, the linear regulator pumpctl, the clock driver on vdrv (its vdd; en tied to VIN), the
* xcoupled pump, its reservoir vpres, the LDO (the blocks of the netlist set given to run.tcl:
* schematic in build/spice). Its own load profile and windows make it the independent bench of
* the ripple_pp and overshoot rows (bench/lift_tran.sp): scripts/rail_compare.tcl holds
* lift_tran's figures to these, in CI at tt (make rail-compare, ~1.5-2 min of one core per point);
* make pctl-rail runs it at six points. The bottom plates of the pump caps are bench
* capacitors {cbp} here (run.tcl: the extracted ratio), which lift_tran's schematic lift lacks.
* VIN ramps 0 -> {vin} in 1 us, CLK from 1 us; load 5 uA, an abrupt step to 100 uA at 30 us,
* released to 5 uA in 100 ns from 40 us (the release edge of lift_tran and of the overshoot
* row), 5 uA after. The load is an ideal B source that needs 0.5 V of headroom, as lift_tran's.
* Windows: 1-30 us (start-up peaks), 28-30 us (5 uA before the step: vout_5u_pre,
* vout_pp_5u_pre; vout still settles from start-up there), 30-40 us (step minima), 38-40 us
* (100 uA: vout_100u, vout_pp_100u, vout_hf_100u, vp_100u, vdrv_100u), 40-50 us (release
* peaks), 48-50 us (5 uA after the release: vout, vout_pp_5u, vp_5u, vp_pp_5u, vdrv_5u),
* 0-50 us (vout_peak: the vout maximum of the whole run).
Vvin vin 0 pwl(0 0 1u {vin})
Vclk clk 0 pulse(0 {vin} 1u 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Xref vin vref 0 bgr
Xctl vp vref vdrv vin 0 pumpctl
Xclk clk vin phi1 phi2 vdrv 0 clkdrv
Xpump vin phi1 phi2 vp 0 pump_xcoupled
Xres vp 0 vpres
Xldo vp vref vout 0 ldo
Cbp1 phi1 0 {cbp}
Cbp2 phi2 0 {cbp}
Bload vout 0 I=(5e-6+95e-6*(time>30e-6)*(1-min(1, max(time-40e-6,0)/100e-9)))*min(1, max(v(vout),0)/0.5)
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
meas tran vout100 AVG v(vout) from=38u to=40u
meas tran vout5pre AVG v(vout) from=28u to=30u
meas tran vo5pre_max MAX v(vout) from=28u to=30u
meas tran vo5pre_min MIN v(vout) from=28u to=30u
meas tran vo_peak MAX v(vout) from=0 to=50u
meas tran vo_peak_su MAX v(vout) from=1u to=30u
meas tran vp_peak_su MAX v(vp) from=1u to=30u
meas tran vref_peak MAX v(vref) from=1u to=30u
meas tran vo_step_min MIN v(vout) from=30u to=40u
meas tran vp_step_min MIN v(vp) from=30u to=40u
meas tran vo_rel_max MAX v(vout) from=40u to=50u
meas tran vp_rel_max MAX v(vp) from=40u to=50u
let vout_pp_5u = vo5_max - vo5_min
let vout_pp_100u = vo100_max - vo100_min
let vout_pp_5u_pre = vo5pre_max - vo5pre_min
let vp_pp_5u = vp5_max - vp5_min
* the clock-rate ripple of the 100 uA window: vout minus its average over each of the 40 clock
* periods of 38-40 us, peak to peak (vout_hf_100u: vout_pp_100u without the slow settling,
* which in this window, 8 us after the step, is not lift_tran's; scripts/rail_compare.tcl)
let hf_max = -1
let hf_min = 1
let k = 0
while k < 40
  let ta = 38e-6 + k/fclk
  let tb = ta + 1/fclk
  meas tran hp_a AVG v(vout) from=$&ta to=$&tb
  meas tran hp_x MAX v(vout) from=$&ta to=$&tb
  meas tran hp_n MIN v(vout) from=$&ta to=$&tb
  if hp_x - hp_a > hf_max
    let hf_max = hp_x - hp_a
  end
  if hp_n - hp_a < hf_min
    let hf_min = hp_n - hp_a
  end
  let k = k + 1
end
let vout_hf_100u = hf_max - hf_min
let v99 = 0.99*vout5
meas tran t_startup WHEN v(vout)=$&v99 CROSS=1
echo "RESULT vout $&vout5"
echo "RESULT vout_pp_5u $&vout_pp_5u"
echo "RESULT vout_pp_100u $&vout_pp_100u"
echo "RESULT vout_100u $&vout100"
echo "RESULT vout_hf_100u $&vout_hf_100u"
echo "RESULT vout_5u_pre $&vout5pre"
echo "RESULT vout_pp_5u_pre $&vout_pp_5u_pre"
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
echo "RESULT vout_peak $&vo_peak"
echo "RESULT vp_max_release $&vp_rel_max"
echo "RESULT t_startup $&t_startup"
quit
.endc
