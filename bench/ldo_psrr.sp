* ldo_psrr -- supply rejection from vp to vout, vref ideal, load {iload}.
* RESULT psrr_fclk = -20 log10 |vout/vp| at the pump clock frequency (positive dB).
Vp vp 0 DC 5.1 AC 1
Vr vref 0 DC 1.2
Xl vp vref vout 0 ldo
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
* nodeset near the regulated state: the xhigh_po model (R rising with |V|) admits a
* non-physical DC root (vout ~ -4.5 V) that Newton can land on without it.
.nodeset v(vout)=4.5
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(xl.fb)=1.2
.control
ac dec 20 100 1e9
let psr = -db(v(vout))
meas ac psrr_fclk find psr at=$&fclk
meas ac psrr_min find psr at=1e3
echo "RESULT psrr_fclk $&psrr_fclk"
echo "RESULT psrr_1k $&psrr_min"
quit
.endc
