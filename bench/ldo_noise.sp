* ldo_noise -- output noise 100 Hz..100 kHz of the LDO alone (vref ideal, noiseless),
* load {iload}.  The reference's own noise is added by the spec check.
Vp vp 0 DC 5.1
Vr vref 0 DC 1.2 AC 1
Xl vp vref vout 0 ldo
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
.nodeset v(vout)=4.5
.control
noise v(vout) Vr dec 20 100 100e3 1
setplot noise2
let noise_vout = onoise_total
echo "RESULT noise_vout $&noise_vout"
quit
.endc
