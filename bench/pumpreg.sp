* bench pumpreg: start-up default (VIN ramp 0->vin in 1 us with vp = 0, vref from the real bgr),
* trip points referred to vp by a slow vp ramp (20 mV/us), comparator delay by vp steps
Vdd vdd 0 DC {vin} PWL(0 0 1u {vin})
Xbg vdd vref 0 bgr
XG1 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 mult=1 m=1
* vp: 0 until 50 us (bgr settled at every corner), 4.9 V at 52 us, slow up to 5.3 V (92 us),
*     slow down to 4.9 V (132 us), step to 5.4 V at 135 us, step to 4.8 V at 140 us (>= ~0.2 V overdrive referred to vp)
Vp vp 0 PWL(0 0 50u 0 52u 4.9 92u 5.3 132u 4.9 135u 4.9 135.01u 5.4 140u 5.4 140.01u 4.8 145u 4.8)
Xreg vp vref en vdd 0 pumpreg
Cen en 0 5f
.control
tran 10n 145u 0 20n
* @OXIDE@
let half = vin/2
meas tran en_min_start min v(en) from=1.5u to=50u
let pumpreg_en_start = en_min_start/vin
echo "RESULT pumpreg_en_start_min_rel $&pumpreg_en_start"
meas tran vp_rise find v(vp) when v(en)=half fall=1 from=52u
meas tran vp_fall find v(vp) when v(en)=half rise=1 from=92u
let pumpreg_hyst = vp_rise - vp_fall
echo "RESULT pumpreg_vp_rise $&vp_rise"
echo "RESULT pumpreg_vp_fall $&vp_fall"
echo "RESULT pumpreg_hyst $&pumpreg_hyst"
meas tran t_off when v(en)=half fall=1 from=135u
meas tran t_on when v(en)=half rise=1 from=140u
let pumpreg_tdelay_off = t_off - 135.005u
let pumpreg_tdelay_on = t_on - 140.005u
echo "RESULT pumpreg_tdelay_off $&pumpreg_tdelay_off"
echo "RESULT pumpreg_tdelay_on $&pumpreg_tdelay_on"
meas tran idd avg i(vdd) from=110u to=130u
let pumpreg_ivdd = -idd
echo "RESULT pumpreg_bgr_ivdd $&pumpreg_ivdd"
meas tran ivp avg i(vp) from=110u to=130u
let pumpreg_ivp = -ivp
echo "RESULT pumpreg_ivp $&pumpreg_ivp"
quit
.endc
