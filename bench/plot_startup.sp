* plot_startup -- data for the datasheet plot: start-up of the whole block lift (same
* stimulus as lift_tran.sp: VIN ramps 0 -> {vin} in 1 us, CLK from 1 us), load {iload};
* writes build/views/data/plot_startup.txt (time, vout, vp, vin) on a 20 ns grid.
Vvin vin 0 pwl(0 0 1u {vin})
Vclk clk 0 pulse(0 {vin} 1u 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Xdut vin clk vout 0 lift
Bload vout 0 I={iload}*min(1, max(v(vout),0)/0.5)
.control
tran 20n 60u 0 2n
meas tran vout_end AVG v(vout) from=58u to=60u
echo "RESULT vout_end $&vout_end"
* tstep 20 ns sets the linearize grid (tmax 2 ns keeps the accuracy of lift_tran)
linearize v(vout) v(xdut.vp) v(vin)
let k = length(time)
wrdata @ROOT@/build/views/data/plot_startup.txt v(vout) v(xdut.vp) v(vin)
echo "RESULT npts $&k"
quit
.endc
