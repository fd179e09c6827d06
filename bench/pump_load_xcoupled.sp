* pump_load_xcoupled -- clkdrv + pump_xcoupled, en = vdd (regulation off), ideal load sink
* Figures: vp_avg, vp_ripple (p-p, last 10 cycles), eff = Pout/Pin (driver included),
* vp_settle = |vp_avg - average 2 us earlier| (small = settled).
Vdd vdd 0 {vin}
Vclk clk 0 PULSE(0 {vin} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Xdrv clk vdd phi1 phi2 vdd 0 clkdrv
Xpmp vdd phi1 phi2 vp 0 pump_xcoupled
* lift's vp reservoir (the pump keeps none of its own since issue 16)
Xres vp 0 vpres
Iload vp 0 {iload}
* bottom-plate parasitic of the pump caps on each clock phase: cbp = bp_ratio x the MiM
* on that phase, bp_ratio read from the extracted cp5 (rung::size_pump -bp_ratio auto,
* bench/run.tcl); ~1e-18 when the pump netlist is the extraction itself
Cbp1 phi1 0 {cbp}
Cbp2 phi2 0 {cbp}
* start vp near the loaded output to keep the run short (the op fixes the stage nodes)
.ic v(vp)=6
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
