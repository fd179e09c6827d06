* ldo_psrr -- supply rejection from vp to vout, vref ideal, load {iload}.
* RESULT psrr_fclk = -20 log10 |vout/vp| at the pump clock frequency (positive dB).
Vp vp 0 DC 5.1 AC 1
Vr vref 0 DC 1.2
Xl vp vref vout 0 ldo
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
.nodeset v(vout)=4.5
.control
ac dec 20 100 1e9
let psr = -db(v(vout))
meas ac psrr_fclk find psr at=$&fclk
meas ac psrr_min find psr at=1e3
echo "RESULT psrr_fclk $&psrr_fclk"
echo "RESULT psrr_1k $&psrr_min"
quit
.endc
