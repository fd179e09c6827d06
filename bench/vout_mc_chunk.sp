* vout_mc_chunk -- one chunk of the parallel mismatch MC of VOUT (bench/mc.tcl, make mc-report).
* Same circuit, stimuli and read-out as bench/vout_mc.sp (reference + LDO under the kit's
* *_mm section, start-up transient read at 76..80 us), but every draw is seeded here:
* setseed <seed> once, then mc_source before EVERY run (the first included), so chunk j
* with seed s_j is reproducible on its own and chunks never share draws.
*   params: runs (draws in this chunk), seed (integer), k0 (global index of the first draw)
* Per-run lines "MCRUN <global k> vout <V> vref <V> eaos <V> div <ratio>" are merged by
* bench/mc.tcl: eaos = v(fb) - v(vref) (error-amplifier input offset in the whole chain),
* div = vout / v(fb) (divider ratio, nominal 3.75).
.param tmc=80u
.csparam tmc=80u
Vvin vin 0 pwl(0 0 2u {vin})
Vvp vp 0 pwl(0 0 2u {vp_set})
Xref vin vref 0 bgr
Xl vp vref vout 0 ldo
Bload vout 0 I={iload}*tanh(2*max(v(vout),0))
.control
let n = runs
let s = seed
let kg = k0
setseed $&s
let vv = unitvec(n)
let k = 0
while k < n
  mc_source
  tran 40n $&tmc 0 200n
  meas tran vo_k AVG v(vout) from=76u to=80u
  meas tran vr_k AVG v(vref) from=76u to=80u
  meas tran fb_k AVG v(xl.fb) from=76u to=80u
  let eo_k = fb_k - vr_k
  let dv_k = vo_k / fb_k
  let vv[k] = vo_k
  echo "MCRUN $&kg vout $&vo_k vref $&vr_k eaos $&eo_k div $&dv_k"
  let k = k + 1
  let kg = kg + 1
end
let mu = mean(vv)
echo "RESULT chunk_vout_mean $&mu"
echo "RESULT runs $&n"
echo "RESULT seed $&s"
quit
.endc
.end
