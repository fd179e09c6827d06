* bench pumpctl: the linear pump regulator with the clock driver it supplies and the pump it
* controls (clkdrv's vdd = vdrv, its en tied to VIN), vp forced by a source around the set
* point: the pump's output current into vp is the regulator's static transfer
* (docs/hand_pump.md section 10). vref from the real bgr.
*   0-10 us  vp = vp_set - 0.1 V (below the set point: the regulator drives the pump at full amplitude)
*  10-16 us  vp = vp_set + 0.1 V (above: it stops the pump, vdrv falls; the pump's current is
*            then minus the divider's)
* (At vp = vp_set itself the current is any value between: the loop integrates, its DC gain
* has no finite figure to hold; the closed-loop rail is lift_tran's.)
Vdd vdd 0 {vin}
Vclk clk 0 PULSE(0 {vin} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
Xbg vdd vref 0 bgr
Xctl vp vref vdrv vdd 0 pumpctl
Xdrv clk vdd phi1 phi2 vdrv 0 clkdrv
Xpmp vdd phi1 phi2 vp 0 pump_xcoupled
Cbp1 phi1 0 {cbp}
Cbp2 phi2 0 {cbp}
Vp vp 0 PWL(0 0 1u 0 3u {vp_set-0.1} 10u {vp_set-0.1} 10.2u {vp_set+0.1} 16u {vp_set+0.1})
.control
tran 0.5n 16u 0 2n
* @OXIDE@
meas tran ilo avg i(Vp) from=8u to=10u
meas tran ihi avg i(Vp) from=14u to=16u
meas tran vdlo avg v(vdrv) from=8u to=10u
meas tran vdhi avg v(vdrv) from=14u to=16u
meas tran idd avg i(Vdd) from=8u to=10u
let pumpctl_ipump_lo = ilo
let pumpctl_ipump_hi = ihi
let pumpctl_iin_lo = -idd
echo "RESULT pumpctl_ipump_lo $&pumpctl_ipump_lo"
echo "RESULT pumpctl_ipump_hi $&pumpctl_ipump_hi"
echo "RESULT pumpctl_vdrv_lo $&vdlo"
echo "RESULT pumpctl_vdrv_hi $&vdhi"
echo "RESULT pumpctl_iin_lo $&pumpctl_iin_lo"
quit
.endc
