* ldo_offset_mc -- fixed-seed mismatch MC of the LDO error amplifier's input offset
* (docs/matching.md). Run under the kit's *_mm section; every run is a fresh draw
* (setseed <seed>, then mc_source before each run), so a (seed, runs) pair is reproducible.
*   params: runs (draws), seed (integer)
* Two measurements per draw, both on kit devices only; the sources are bench stimuli:
*  (1) the LDO as rendered (build/spice/ldo.spice), vref held by a source at vref_nom,
*      vp at vp_set, DC operating point: eaos = v(fb) - v(vref) is the whole amplifier's
*      input-referred offset (pair + PMOS mirror load + cascodes + finite gain); the
*      divider mismatch is excluded (it moves vout, not fb - vref). dvout = vout - 4.5 V.
*  (2) the input pair alone, the same four units and ABBA wiring as in ldo.spice
*      (XM1a XM2a XM2b XM1b, W=10 L=4 nfet_g5v0d10v5, bulk at vss), tail current and drain
*      voltage copied from (1)'s operating point of the same draw; the differential gate
*      voltage that balances the two drain currents is the pair's own offset (paos).
Vvp vp 0 {vp_set}
Vref vref 0 {vref_nom}
Xl vp vref vout 0 ldo
* --- the pair alone (side 1 = fb units, side 2 = vref units)
XP1a pd1 pg1 ptail 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XP2a pd2 pg2 ptail 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XP2b pd2 pg2 ptail 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
XP1b pd1 pg1 ptail 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4 nf=1 mult=1 m=1
Vpd1 pd1 0 0.92
Vpd2 pd2 0 0.92
Ipt ptail 0 4.4u
Vpg2 pg2 0 {vref_nom}
Vpid pg1 pg2 0
.control
let n = runs
let s = seed
setseed $&s
let eaos = unitvec(n)
let paos = unitvec(n)
let dvo = unitvec(n)
let nbad = 0
let eo = unitvec(2)
let vo = unitvec(2)
let k = 0
while k < n
  mc_source
  op
  let eo[0] = v(xl.fb) - v(vref)
  let vo[0] = v(vout)
  let eaos[k] = eo[0]
  let dvo[k] = vo[0] - vout_nom
  let vx = v(xl.x1)
  let it = @m.xl.xmt.msky130_fd_pr__nfet_g5v0d10v5[id]
  alter vpd1 dc = $&vx
  alter vpd2 dc = $&vx
  alter ipt dc = $&it
  dc vpid -0.02 0.02 0.0002
  let di = vpd1#branch - vpd2#branch
  meas dc vos_k when di=0
  let paos[k] = vos_k
  if abs(vo[0] - vout_nom) > 0.3
    let nbad = nbad + 1
  end
  let e0 = eo[0]
  let v0 = vo[0]
  echo "MCRUN $&k eaos $&e0 paos $&vos_k vout $&v0"
  let k = k + 1
end
let m1 = mean(eaos)
let s1 = sqrt(mean((eaos-m1)*(eaos-m1))*n/(n-1))
let m2 = mean(paos)
let s2 = sqrt(mean((paos-m2)*(paos-m2))*n/(n-1))
let m3 = mean(dvo)
let s3 = sqrt(mean((dvo-m3)*(dvo-m3))*n/(n-1))
echo "RESULT eaos_mean $&m1"
echo "RESULT eaos_sigma $&s1"
echo "RESULT pair_os_mean $&m2"
echo "RESULT pair_os_sigma $&s2"
echo "RESULT dvout_mean $&m3"
echo "RESULT dvout_sigma $&s3"
echo "RESULT bad_op $&nbad"
echo "RESULT runs $&n"
echo "RESULT seed $&s"
quit
.endc
.end
