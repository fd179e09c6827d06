* bench bgr_mc: mismatch Monte Carlo of vref (run with corner tt_mm), fixed seed
* prints mean, sigma and the worst |deviation| of vref over the runs, and sigma/mean.
* setseed once, then mc_source before EVERY run (the first included): the draw made
* when the deck is parsed comes before setseed and is never used.
Vdd vdd 0 DC {vin}
X1 vdd vref 0 bgr
.control
setseed 4242
let run = 0
let nruns = 60
let vr = unitvec(nruns)
while run < nruns
  mc_source
  op
  let vr[run] = v(vref)
  let run = run + 1
end
let vref_mean = mean(vr)
let dv = vr - vref_mean
let vref_sigma = sqrt(mean(dv*dv))
let vref_sigma_rel = vref_sigma/vref_mean
let vref_mc_maxdev = vecmax(abs(dv))
print vr
echo "RESULT vref_mc_mean $&vref_mean"
echo "RESULT vref_mc_sigma $&vref_sigma"
echo "RESULT vref_mc_sigma_rel $&vref_sigma_rel"
echo "RESULT vref_mc_maxdev $&vref_mc_maxdev"
quit
.endc
