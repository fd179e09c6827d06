* ldo_lg -- loop gain of the LDO by a probe (Middlebrook voltage injection).
* The lg variant (ldo_lg) opens the loop at the divider tap: fbd = divider tap,
* fbi = error-amp input (a pair of gates, so Z_load >> Z_source and the voltage
* injection alone is exact: T = -v(fbd)/v(fbi)).  The DC source is 0 V, so the
* operating point is the closed-loop one.
Vp vp 0 DC 5.1
Vr vref 0 DC 1.2
Xl vp vref vout 0 fbd fbi ldo_lg
Vinj fbi fbd DC 0 AC 1
* load: ideal sink that cannot pull vout below 0 V (avoids the dead DC solution)
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
* nodeset near the regulated state: the xhigh_po model (R rising with |V|) admits a
* non-physical DC root (vout ~ -4.5 V) that Newton can land on without it.
.nodeset v(vout)=4.5 v(fbi)=1.2
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(fbd)=1.2
.control
ac dec 20 10 1e9
let t = -v(fbd)/v(fbi)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
let pmv = tph + 180
meas ac pmraw find pmv at=ugf
* phase may be unwrapped by a multiple of 360
let pm = pmraw - 360*floor((pmraw+180)/360)
meas ac a0 find tdb at=10
echo "RESULT a0 $&a0"
echo "RESULT ugf $&ugf"
echo "RESULT pm $&pm"
quit
.endc
