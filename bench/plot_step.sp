* plot_step -- data for the datasheet plot: LDO load step 5 -> 100 uA (100 ns edge) and
* back, vp = 5.1 V, vref ideal (same circuit as ldo_step.sp); writes
* build/views/data/plot_step.txt (time, vout, load current).
Vp vp 0 DC 5.1
Vr vref 0 DC 1.2
Xl vp vref vout 0 ldo
Il vout 0 PWL(0 5u 2u 5u 2.1u 100u 8u 100u 8.1u 5u 14u 5u)
.nodeset v(vout)=4.5
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(xl.fb)=1.2
.control
tran 5n 14u 0 20n
linearize v(vout)
let iload_a = 5e-6 + 95e-6*(time ge 2.1e-6)*(time lt 8e-6)
wrdata @ROOT@/build/views/data/plot_step.txt v(vout) iload_a
meas tran v0 avg v(vout) from=1.5u to=2u
meas tran vmin min v(vout) from=2u to=8u
let undershoot = v0 - vmin
echo "RESULT undershoot $&undershoot"
quit
.endc
