* lift_tran -- the whole block at transistor level: start-up, settled VOUT, ripple, and the
* vout peak over start-up and a load release.
* VIN ramps 0 -> {vin} in 1 us at t = 0; CLK (0/{vin}, {fclk}) starts at 1 us.
* Load: {iload} sink that needs 0.5 V of headroom (a real load cannot pull vout below 0 V).
* Settled window: the nwin clock periods before trel = 50 us, at the steady load {iload}
* (vout, ripple_fclk, ripple_pp). A load above irel = 5 uA is then released to 5 uA in 100 ns
* at trel and the run goes on to trel + 10 us; vout_peak is the vout maximum over the whole
* run (start-up and release: the overshoot row). At a load of 5 uA or less the run ends at trel.
.param trel=50u nwin=40 irel=5e-6 trise=100n
.csparam trel=50u nwin=40 irel=5e-6
Vvin vin 0 pwl(0 0 1u {vin})
Vclk clk 0 pulse(0 {vin} 1u 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Xdut vin clk vout 0 lift
Bload vout 0 I=({iload} - max({iload}-{irel},0)*min(1, max(time-{trel},0)/{trise}))*min(1, max(v(vout),0)/0.5)
.control
let released = iload gt irel
let tstop = trel + released*10u
tran 0.5n $&tstop 0 2n
* @OXIDE@
* uniform 0.5 ns grid for the window averages and the Fourier projection
linearize v(vout) v(xdut.vp) vvin#branch
let tw0 = trel - nwin/fclk
meas tran vout_avg AVG v(vout) from=$&tw0 to=$&trel
meas tran vout_max MAX v(vout) from=$&tw0 to=$&trel
meas tran vout_min MIN v(vout) from=$&tw0 to=$&trel
meas tran vp_avg AVG v(xdut.vp) from=$&tw0 to=$&trel
meas tran vp_max MAX v(xdut.vp) from=$&tw0 to=$&trel
meas tran vp_min MIN v(xdut.vp) from=$&tw0 to=$&trel
meas tran vp_peak MAX v(xdut.vp)
meas tran vout_peak MAX v(vout)
meas tran vout_peak_su MAX v(vout) from=0 to=$&tw0
let vout_peak_rel = 0
if released
  meas tran vout_peak_rel MAX v(vout) from=$&trel to=$&tstop
end
let ripple_pp = vout_max - vout_min
let vp_pp = vp_max - vp_min
let v99 = 0.99*vout_avg
meas tran t_startup WHEN v(vout)=$&v99 CROSS=LAST FROM=0 TO=$&tw0
meas tran iin_avg AVG vvin#branch from=$&tw0 to=$&trel
* fclk component of vout over the last nwin clock periods, projected on cos/sin
let tt = time
let win = (tt ge tw0) and (tt le trel)
let w = 2*pi*fclk
let vo = v(vout) - vout_avg
let fwin = mean(win)
let ac = mean(vo*cos(w*tt)*win)/fwin
let as = mean(vo*sin(w*tt)*win)/fwin
let ripple_fclk = 4*sqrt(ac*ac + as*as)
let eff = vout_avg*iload/(vin*(-iin_avg))
* The same projection and input-current average over a LONG window ending at trel: nl
* periods, nl = up to 600 (30 us at 20 MHz), starting no earlier than 5 us after t_startup
* (40 at least). scripts/va_compare.tcl holds the Verilog-A model to these (they were
* introduced for the burst regulator of earlier designs, whose 40-period figures scattered).
let nl = floor((trel - t_startup - 5u)*fclk)
let nl = nl*(nl le 600) + 600*(nl gt 600)
let nl = nl*(nl ge nwin) + nwin*(nl lt nwin)
let tl0 = trel - nl/fclk
meas tran vout_long AVG v(vout) from=$&tl0 to=$&trel
meas tran iin_avg_long AVG vvin#branch from=$&tl0 to=$&trel
let winl = (tt ge tl0) and (tt le trel)
let vol = v(vout) - vout_long
let fwl = mean(winl)
let acl = mean(vol*cos(w*tt)*winl)/fwl
let asl = mean(vol*sin(w*tt)*winl)/fwl
let ripple_fclk_long = 4*sqrt(acl*acl + asl*asl)
echo "RESULT vout $&vout_avg"
echo "RESULT ripple_fclk $&ripple_fclk"
echo "RESULT ripple_pp $&ripple_pp"
echo "RESULT t_startup $&t_startup"
echo "RESULT vp_avg $&vp_avg"
echo "RESULT vp_peak $&vp_peak"
echo "RESULT vout_peak $&vout_peak"
echo "RESULT vout_peak_su $&vout_peak_su"
if released
  echo "RESULT vout_peak_rel $&vout_peak_rel"
end
echo "RESULT vp_pp $&vp_pp"
echo "RESULT eff $&eff"
echo "RESULT iin_avg $&iin_avg"
echo "RESULT ripple_fclk_long $&ripple_fclk_long"
echo "RESULT iin_avg_long $&iin_avg_long"
echo "RESULT nwin_long $&nl"
quit
.endc
.end
