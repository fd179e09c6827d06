* plot_noise -- data for the datasheet plot: output noise density of the LDO with its
* bandgap reference (same circuit as ldo_noise.sp), load {iload}; writes
* build/views/data/plot_noise.txt (freq, V/sqrt(Hz)).
Vp vp 0 DC {vp_set}
Vvin vin 0 DC {vin} AC 1
Xref vin vref 0 bgr
Xl vp vref vout 0 ldo
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
.nodeset v(vout)=4.5
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(xl.fb)=1.2
.control
noise v(vout) Vvin dec 20 10 10e6 1
setplot noise1
wrdata @ROOT@/build/views/data/plot_noise.txt onoise_spectrum
let npts = length(onoise_spectrum)
echo "RESULT npts $&npts"
setplot noise2
let noise_vout = onoise_total
echo "RESULT noise_total_10_10meg $&noise_vout"
quit
.endc
