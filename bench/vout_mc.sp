* vout_mc -- fixed-seed mismatch Monte Carlo of VOUT: reference + LDO at vp = vp_set,
* run under the kit's *_mm section; mc_source redraws every AGAUSS mismatch term.
Vvin vin 0 {vin}
Vvp vp 0 {vp_set}
Xref vin vref 0 bgr
Xldo vp vref vout 0 ldo
Iload vout 0 {iload}
.control
setseed 20261216
let n = runs
let vv = unitvec(n)
let vr = unitvec(n)
let k = 0
while k < n
  op
  let vv[k] = v(vout)
  let vr[k] = v(vref)
  let k = k + 1
  if k < n
    mc_source
  end
end
let mu = mean(vv)
let sg = sqrt(mean((vv-mu)*(vv-mu))*n/(n-1))
let mur = mean(vr)
let sgr = sqrt(mean((vr-mur)*(vr-mur))*n/(n-1))
let dev3s = (abs(mu - vout_nom) + 3*sg)/vout_nom
let worst = vecmax(abs(vv - vout_nom))/vout_nom
echo "RESULT vout_mean $&mu"
echo "RESULT vout_sigma $&sg"
echo "RESULT vref_mean $&mur"
echo "RESULT vref_sigma $&sgr"
echo "RESULT dev3s $&dev3s"
echo "RESULT worst_run_dev $&worst"
echo "RESULT runs $&n"
quit
.endc
.end
