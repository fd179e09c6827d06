* plot_psrr -- data for the datasheet plot (scripts/datasheet.tcl): PSRR of the LDO vs
* frequency, vp -> vout, vref ideal, load {iload}. Same circuit as ldo_psrr.sp; writes
* build/views/data/plot_psrr.txt (freq, psrr dB). Through bench/run.tcl (@ROOT@: the repo root).
Vp vp 0 DC 5.1 AC 1
Vr vref 0 DC 1.2
Xl vp vref vout 0 ldo
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
.nodeset v(vout)=4.5
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(xl.fb)=1.2
.control
ac dec 20 100 1e9
let psr = -db(v(vout))
let fr = real(frequency)
settype notype psr
wrdata @ROOT@/build/views/data/plot_psrr.txt psr
meas ac psrr_fclk find psr at=$&fclk
let npts = length(psr)
echo "RESULT psrr_fclk $&psrr_fclk"
echo "RESULT npts $&npts"
quit
.endc
