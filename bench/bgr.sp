* bench bgr: vref (op), output noise 100 Hz..100 kHz, start-up time with a 1 us VIN ramp
* load on vref: two MOS gates (LDO error amp, pump comparator), modelled as such
Vdd vdd 0 DC {vin} PWL(0 0 1u {vin}) AC 1
X1 vdd vref 0 bgr
XG1 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=20 L=2 mult=1 m=1
XG2 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 mult=1 m=1
.control
op
let vref_op = v(vref)
let ivdd = -i(vdd)
echo "RESULT vref $&vref_op"
set vrefop = $&vref_op
echo "RESULT bgr_ivdd $&ivdd"
noise v(vref) vdd dec 20 100 100k
setplot noise2
let vref_noise = onoise_total
echo "RESULT vref_noise $&vref_noise"
setplot const
tran 20n 60u 0 100n
* @OXIDE@
let v99 = 0.99*$vrefop
meas tran tstart when v(vref)=v99 cross=last
let bgr_tstart = tstart - 1u
echo "RESULT bgr_tstart $&bgr_tstart"
meas tran vend find v(vref) at=60u
let bgr_tran_err = vend - $vrefop
echo "RESULT bgr_tran_err $&bgr_tran_err"
quit
.endc
