* pump_load_dickson -- clkdrv + pump_dickson, en = vdd (regulation off), ideal load sink
* Figures: vp_avg, vp_ripple (p-p, last 10 cycles), eff = Pout/Pin (driver included),
* vp_settle = |vp_avg - average 2 us earlier| (small = settled).
Vdd vdd 0 {vin}
Vclk clk 0 PULSE(0 {vin} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Xdrv clk vdd phi1 phi2 vdd 0 clkdrv
Xpmp vdd phi1 phi2 vp 0 pump_dickson
* lift's vp reservoir (the pump keeps none of its own since issue 16)
Xres vp 0 vpres
Iload vp 0 {iload}
* bench-only bottom-plate parasitic of the pump caps (TOOLS.md 7: 0.91 % of a 40x40 unit,
* Dickson: stage caps alternate phi1/phi2, ~3 x 6.45 pF per phase); the lead replaces it by the extracted value after PEX
Cbp1 phi1 0 {cbp}
Cbp2 phi2 0 {cbp}
* start vp near the loaded output to keep the run short (the op fixes the stage nodes)
.ic v(vp)=3
.control
let tper = 1/fclk
let tstop = 400*tper
let tmax = tper/50
tran $&tmax $&tstop
* @OXIDE@
let t1 = tstop - 10*tper
let t0 = tstop - 50*tper
meas tran vp_avg avg v(vp) from=$&t1 to=$&tstop
meas tran vp_early avg v(vp) from=$&t0 to=$&t0+10*tper
meas tran vp_max max v(vp) from=$&t1 to=$&tstop
meas tran vp_min min v(vp) from=$&t1 to=$&tstop
meas tran iin avg i(Vdd) from=$&t1 to=$&tstop
let vp_ripple = vp_max - vp_min
let vp_settle = abs(vp_avg - vp_early)
let eff = vp_avg*iload/(-iin*vin)
let iin_a = -iin
echo "RESULT vp_avg $&vp_avg"
echo "RESULT vp_ripple $&vp_ripple"
echo "RESULT vp_settle $&vp_settle"
echo "RESULT eff $&eff"
echo "RESULT iin $&iin_a"
quit
.endc
