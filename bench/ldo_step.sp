* ldo_step -- load step 5 uA -> 100 uA (100 ns edge) at vp = 5.1 V (pump set point),
* then vp eased to 5.0 V and the line step
* vp 5.0 -> 5.3 V in 1 us at 100 uA.  vref ideal.
*   RESULT undershoot = vout(before load step) - min vout after it       [V]
*   RESULT line_dev   = max |vout - vout(before line step)| after it     [V]
Vp vp 0 PWL(0 5.1 8u 5.1 9u 5.0 12u 5.0 13u 5.3 20u 5.3)
Vr vref 0 DC 1.2
Xl vp vref vout 0 ldo
Il vout 0 PWL(0 5u 2u 5u 2.1u 100u 20u 100u)
* nodeset near the regulated state: the xhigh_po model (R rising with |V|) admits a
* non-physical DC root (vout ~ -4.5 V) that Newton can land on without it.
.nodeset v(vout)=4.5
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(xl.fb)=1.2
.control
tran 5n 20u 0 20n
* @OXIDE@
meas tran v0 avg v(vout) from=1.5u to=2u
meas tran vmin min v(vout) from=2u to=8u
let undershoot = v0 - vmin
meas tran v1 avg v(vout) from=11.5u to=12u
meas tran vhi max v(vout) from=12u to=20u
meas tran vlo min v(vout) from=12u to=20u
let line_dev = max(vhi - v1, v1 - vlo)
echo "RESULT undershoot $&undershoot"
echo "RESULT line_dev $&line_dev"
quit
.endc
