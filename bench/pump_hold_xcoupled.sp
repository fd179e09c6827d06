* pump_hold_xcoupled -- the pump's full-drive current into vp = vp_set = 5.1 V, held by an ideal
* source, en = vdd (not in CI; docs/hand_pump.md used it to size the reservoir of the burst
* comparator, removed in issue 16). Figures: pump_ihold = average current delivered into 5.1 V (A).
* The oxide scan here checks every device with vp at 5.1 V.
Vdd vdd 0 {vin}
Vclk clk 0 PULSE(0 {vin} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Xdrv clk vdd phi1 phi2 vdd 0 clkdrv
Xpmp vdd phi1 phi2 vp 0 pump_xcoupled
Vhold vp 0 5.1
Cbp1 phi1 0 {cbp}
Cbp2 phi2 0 {cbp}
.control
let tper = 1/fclk
let tstop = 120*tper
let tmax = tper/50
tran $&tmax $&tstop
* @OXIDE@
let t1 = tstop - 10*tper
meas tran ih avg i(Vhold) from=$&t1 to=$&tstop
let pump_ihold = ih
echo "RESULT pump_ihold $&pump_ihold"
quit
.endc
