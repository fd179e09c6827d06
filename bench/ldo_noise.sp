* ldo_noise -- output noise 100 Hz..100 kHz of the LDO with its real reference: the
* bandgap (supplied from VIN, RC-filtered) drives vref, so the figure holds reference,
* filter, error amplifier and divider noise. Load {iload}; vp = vp_set (quiet supply).
Vp vp 0 DC {vp_set}
Vvin vin 0 DC {vin} AC 1
Xref vin vref 0 bgr
Xl vp vref vout 0 ldo
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
* nodeset near the regulated state: the xhigh_po model (R rising with |V|) admits a
* non-physical DC root (vout ~ -4.5 V) that Newton can land on without it.
.nodeset v(vout)=4.5
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(xl.fb)=1.2
.control
noise v(vout) Vvin dec 20 100 100e3 1
setplot noise2
let noise_vout = onoise_total
echo "RESULT noise_vout $&noise_vout"
quit
.endc
