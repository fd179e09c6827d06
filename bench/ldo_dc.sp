* ldo_dc -- DC: vout at vp = 5.1 V and quiescent current at load {iload}
* (CI row: iload = 0); dropout at 100 uA on a second, independent instance:
* dropout = vp - vout at the vp where vout has fallen 1 % below its value at vp = 5.1 V.
Vp vp 0 DC 5.1
Vr vref 0 DC 1.2
Xl vp vref vout 0 ldo
Bl vout 0 I={iload}*tanh(2*max(v(vout),0))
* dropout instance, fixed 100 uA
Vp2 vp2 0 DC 5.1
Xd vp2 vref vout2 0 ldo
Bl2 vout2 0 I=100e-6*tanh(2*max(v(vout2),0))
* nodeset near the regulated state: the xhigh_po model (R rising with |V|) admits a
* non-physical DC root (vout ~ -4.5 V) that Newton can land on without it.
.nodeset v(vout)=4.5 v(vout2)=4.5
.nodeset v(xl.pg)=3.3 v(xl.x1)=0.9 v(xl.x2)=0.9 v(xl.tail)=0.3 v(xl.vcas)=2
+ v(xl.nb3)=0.95 v(xl.pb)=3.9 v(xl.d1)=3.9 v(xl.fb)=1.2
.nodeset v(xd.pg)=3.3 v(xd.x1)=0.9 v(xd.x2)=0.9 v(xd.tail)=0.3 v(xd.vcas)=2
+ v(xd.nb3)=0.95 v(xd.pb)=3.9 v(xd.d1)=3.9 v(xd.fb)=1.2
.control
op
let vout_dc = v(vout)
let iq = -vp#branch - iload
echo "RESULT vout $&vout_dc"
echo "RESULT iq $&iq"
dc Vp2 4.2 5.2 0.005
meas dc v51 find v(vout2) at=5.1
let vlim = 0.99*v51
* highest vp at which vout2 is still 1 % low (last upward crossing)
meas dc vpdo find v(vp2) when v(vout2)=vlim rise=last
meas dc vodo find v(vout2) when v(vout2)=vlim rise=last
let dropout = vpdo - vodo
echo "RESULT dropout $&dropout"
quit
.endc
