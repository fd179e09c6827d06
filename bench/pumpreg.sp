* bench pumpreg: start-up default (VIN ramp 0->vin in 1 us with vp = 0, vref from the real bgr),
* trip points referred to vp by a slow vp ramp (20 mV/us), comparator delay by vp steps
Vdd vdd 0 DC {vin} PWL(0 0 1u {vin})
Xbg vdd vref 0 bgr
XG1 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 mult=1 m=1
* vp: 0 until 20 us, 4.9 V at 22 us, slow up to 5.3 V (62 us), slow down to 4.9 V (102 us),
*     step to 5.2 V at 105 us, step to 5.0 V at 110 us
Vp vp 0 PWL(0 0 20u 0 22u 4.9 62u 5.3 102u 4.9 105u 4.9 105.01u 5.2 110u 5.2 110.01u 5.0 115u 5.0)
Xreg vp vref en vdd 0 pumpreg
Cen en 0 5f
.control
tran 10n 115u 0 20n
* @OXIDE@
let half = vin/2
meas tran en_min_start min v(en) from=1.5u to=20u
let pumpreg_en_start = en_min_start/vin
echo "RESULT pumpreg_en_start_min_rel $&pumpreg_en_start"
meas tran vp_rise find v(vp) when v(en)=half fall=1 from=22u
meas tran vp_fall find v(vp) when v(en)=half rise=1 from=62u
let pumpreg_hyst = vp_rise - vp_fall
echo "RESULT pumpreg_vp_rise $&vp_rise"
echo "RESULT pumpreg_vp_fall $&vp_fall"
echo "RESULT pumpreg_hyst $&pumpreg_hyst"
meas tran t_off when v(en)=half fall=1 from=105u
meas tran t_on when v(en)=half rise=1 from=110u
let pumpreg_tdelay_off = t_off - 105.005u
let pumpreg_tdelay_on = t_on - 110.005u
echo "RESULT pumpreg_tdelay_off $&pumpreg_tdelay_off"
echo "RESULT pumpreg_tdelay_on $&pumpreg_tdelay_on"
meas tran idd avg i(vdd) from=40u to=60u
let pumpreg_ivdd = -idd
echo "RESULT pumpreg_bgr_ivdd $&pumpreg_ivdd"
meas tran ivp avg i(vp) from=40u to=60u
let pumpreg_ivp = -ivp
echo "RESULT pumpreg_ivp $&pumpreg_ivp"
quit
.endc
