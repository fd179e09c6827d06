* vout_mc -- fixed-seed mismatch Monte Carlo of VOUT: reference + LDO, run under the
* kit's *_mm section. Every draw is seeded: setseed once, then mc_source before EVERY
* run (the first included; the draw made when the deck is parsed comes before setseed
* and is never used), as in bench/vout_mc_chunk.sp, so two runs of a commit agree.
* Each run is a start-up transient (VIN and vp ramp from 0 in 2 us, vp to vp_set), read
* at the end: a DC operating point alone can land on a non-physical root of the
* xhigh_po resistor model (vout hundreds of volts negative), a ramp from 0 V cannot.
.param tmc=80u
.csparam tmc=80u
Vvin vin 0 pwl(0 0 2u {vin})
Vvp vp 0 pwl(0 0 2u {vp_set})
Xref vin vref 0 bgr
Xl vp vref vout 0 ldo
Bload vout 0 I={iload}*tanh(2*max(v(vout),0))
.control
setseed 20261216
let n = runs
let vv = unitvec(n)
let vr = unitvec(n)
let k = 0
while k < n
  mc_source
  tran 40n $&tmc 0 200n
  meas tran vo_k AVG v(vout) from=76u to=80u
  meas tran vr_k AVG v(vref) from=76u to=80u
  let vv[k] = vo_k
  let vr[k] = vr_k
  echo "MCRUN $&k vout $&vo_k vref $&vr_k"
  let k = k + 1
end
* per-die trim (docs/hand_ref.md): the bandgap's R2 tap is chosen at test so vref lands
* on vref_nom within half a step (trim_lsb = 2.28 mV on vref); the LDO's own error
* (divider matching, EA offset) is untouched by it: vout_trim = vout * vref_nom / vref,
* plus the worst-case half step of quantisation.
let trim_lsb = 2.28e-3
let vt = vv*vref_nom/vr
let mut = mean(vt)
let sgt = sqrt(mean((vt-mut)*(vt-mut))*n/(n-1))
let dev3s = (abs(mut - vout_nom) + 3*sgt)/vout_nom + 0.5*trim_lsb/vref_nom
let mu = mean(vv)
let sg = sqrt(mean((vv-mu)*(vv-mu))*n/(n-1))
let mur = mean(vr)
let sgr = sqrt(mean((vr-mur)*(vr-mur))*n/(n-1))
let dev3s_untrimmed = (abs(mu - vout_nom) + 3*sg)/vout_nom
let worst = vecmax(abs(vv - vout_nom))/vout_nom
echo "RESULT vout_mean $&mu"
echo "RESULT vout_sigma $&sg"
echo "RESULT vref_mean $&mur"
echo "RESULT vref_sigma $&sgr"
echo "RESULT dev3s $&dev3s"
echo "RESULT dev3s_untrimmed $&dev3s_untrimmed"
echo "RESULT vout_trim_sigma $&sgt"
echo "RESULT worst_run_dev $&worst"
echo "RESULT runs $&n"
quit
.endc
.end
