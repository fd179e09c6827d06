# LDO (block `ldo`) -- hand analysis and sizing

Files: `spice/ldo.sp.tpl` (template), `tcl/rung/size_ldo.tcl` (sizing), benches
`bench/ldo_{dc,lg,psrr,noise,step}.sp`.  Model numbers below were measured with
ngspice-45 on `combined/sky130.lib.spice` (op-point `@m.xl.<dev>...[gm|id|cgg|vth]`),
columns are tt/27 C/5.1 V, ss/125 C, ff/-40 C.

## 1. Topology and why
* **Pass**: N = 16 identical `pfet_g5v0d10v5` fingers W/L = 1/2.5, one instance each.
* **Error amp**: one stage. NMOS input pair (2+2 units 10/4, ABBA common centroid,
  fb on the diode side, vref on the output side), NMOS cascodes 4/1 (gate vcas),
  PMOS mirror load (unit 2/4, m=3) on vp.  The output node is the pass gate `pg`:
  its DC level (vp - ~1.2..2.4 V) suits a PMOS pass directly and it is referred to vp,
  so it tracks vp (PSRR).
* **Compensation (cascode / Ahuja)**: Cc from vout to the source `x2` of the
  output-side cascode. x2 is a low-impedance node (1/gm_c), so Cc does not tie pg to vout
  at HF (a plain Miller cap gate-vout made pg follow vout and gave PSRR(20 MHz) ~24 dB),
  yet the loop still sees a Miller-like integrator: UGF = beta*gm_in/(2 pi Cc).
  Cc = cap_mim_m3_1 + cap_mim_m3_2 stacked on the 20x20 footprint = 2 x 0.88 pF
  (2 fF/um^2 (W+0.15)(L+0.15), TOOLS.md 1.1).  The stacking doubles Cc without area;
  that let the tail current (slew of the gate) double at the same UGF: undershoot at
  ss/125 C fell from 108 mV to 69 mV.
* **Bias**: Ib = (vref - Vgs_nvt)/Rb with a native `nfet_05v0_nvt` 10/4 (only gate
  load on vref), Rb = 4 x xhigh_po_0p35 L=38.5 (1.05 MOhm).  Measured Vgs_nvt
  0.34/0.29/0.37 V -> Ib = 0.757/0.803/0.731 uA (tt/ss125/ff-40): +-5 %.  An enhancement
  device (Vgs ~0.8 V, about -2 mV/K) would give a 2x spread over -40..125 C.
  No start-up circuit: vref drives the bias directly.  Ib -> PMOS diode Mb2 -> Mb5 ->
  NMOS diode stack Mb4 (4/1) over Mb3 (2/4): nb3 (tail mirror reference, ~0.95 V) and
  vcas = ~2.0 V (tail ~0.25 V, pair Vds ~0.65 V, cascode Vds >= 2.9 V at pg).
  Tail Mt = 6 x Mb3 -> 4.4 uA (tt).
* **Divider**: 15 identical `res_xhigh_po_1p41` units L = 25.3 (37.5 kOhm each),
  11 top : 4 bottom = 2.75 = vout_nom/vref_nom - 1 exactly (units identical, heads
  included, so the ratio is set by count, not by length).  Idiv = 4.5 V/562 kOhm = 8 uA.
* **Output cap**: 8 x (50x50) cap_mim_m3_1 + the same in cap_mim_m3_2 stacked on the same
  footprint = 80.5 pF on ~8 x 52^2 = 0.0216 mm^2.

## 2. Equations with numbers
**Divider / VOUT**: VOUT = vref (1 + 11/4) = 4.5 V.  Loop gain a0 = 67..76 dB (0 load)
-> static error < 0.05 %.  Measured 4.4963/4.4967/4.4963 V.  Mismatch (tt_mm, 30 runs,
seed 12345, scratch bench): sigma(VOUT) = 14.7 mV (0.33 %); estimate: pair unit
8.2 mV/sqrt(40) -> 1.3 mV diff, PMOS mirror 12 mV/sqrt(8*3) x gm_p/gm_n -> ~2.5 mV,
times 1/beta = 3.75.  3 sigma = 1 % of the 2 % row -- the lead should keep it in MC.

**Iq** = Ib (Mb1/Mb2) + Ib (Mb5 stack) + 6 Ib (tail) + Idiv = 8 x 0.76 + 8 = 14.1 uA.
Measured 13.97 / 14.41 / 13.71 uA (target <= 22 uA).

**Dropout**: at the 1 % point the gate sits at ~0.4 V, Vsg ~4.3 V, pass in deep triode:
Ron = 1/(N beta_f (Vsg - |Vt|)).  beta_f(1/2.5) ~ 29 uA/V^2 x 0.4 = 11.6 uA/V^2 (tt),
N = 16, Vsg - Vt ~ 3.3 V -> Ron ~1.6 kOhm -> 0.16 V + loop-gain loss; measured 0.195 V
(tt), 0.273 V (ss/125, mobility), 0.141 V (ff/-40).  N = 8 doubles Ron: 0.385/0.538/0.280 V
-> the planted fault fails at ss/125 C (the CI spec check fails if any corner fails);
at tt it is 15 mV inside 0.4 V.  The pass is deliberately weak for this reason; a pass
sized for minimum dropout (W/L >> 1) would make the halved-fingers fault invisible.

**Loop gain / PM** (Ahuja): p1 at pg, UGF ~ beta gm_in/(2 pi Cc) = 0.267 x 17.4 uS/(2 pi 1.77 pF)
= 0.42 MHz (simple estimate; measured 0.82 MHz tt because the cascode compensation also
feeds gm_c-current into pg).  Non-dominant pole ~ gm_pass Cc/(2 pi Cout Cg): at 0 load the
pass carries only Idiv = 8 uA (0.5 uA/finger, gm = 16 x 3.6 uS = 58 uS), the worst case.
Measured PM 69.7/71.8/67.9 deg at 0 A, >= 68.8 deg at 1 uA, >= 73.6 at 10 uA, >= 75.4 at
100 uA (target 55).  Cc removed (-cc_um 1x1): PM = -4..-18 deg (fault caught).

**PSRR at 20 MHz**: the loop is dead; pg follows vp through the PMOS load and Cgs, vout
is held by Cout.  |vout/vp| ~ gm_pass k/(2 pi f Cout) with k = fraction of vp not tracked at
pg.  At 100 uA and vp = 5.1 V the weak pass is in triode (Vdsat 0.98 V > Vds 0.6 V), Cgd
is large and k ~0.4: gm = 16 x 7.5 uS = 120 uS -> 120u x 0.4/(2 pi 20 MHz 80 pF) = 0.0048
-> 46 dB estimate; measured 36.7/35.9/38.2 dB (gds of the triode pass adds).  At 0 load
54..59 dB.  Cout was raised from 20 pF (24 dB) to 80 pF for this row.

**Noise** (100 Hz..100 kHz, vref noiseless): divider Rtop||Rbot = 110 kOhm
-> 42.6 nV/rtHz x 3.75 = 160 nV/rtHz; EA pair thermal ~50 nV/rtHz x 3.75 = 190 nV/rtHz,
plus 1/f of 80 um^2 per side -> ~sqrt(160^2+190^2) x sqrt(1e5) = 79 uVrms (white part).
Measured 65/79/55 uVrms (budget 120 uVrms for EA + divider).

**Load step** 5 -> 100 uA, 100 ns: the gate must move ~1 V (Vsg 1.2 -> 2.4 V at ss)
because the pass is weak.  Charge lost before the loop catches up ~ Cout x dV.
Without response: 95 uA x 100 ns/2/80 pF = 59 mV during the edge alone; measured
undershoot 49.7/68.7/38.0 mV (target 70).  Line step 5.0 -> 5.3 V/1 us: 5.5/11.6/2.4 mV.

## 3. Area estimate
Cout 0.0216 mm^2, Cc 0.0005, divider 15 x (1.41 x 27.4 + spacing) ~0.0015, Rb ~0.0004,
pair + mirrors + cascodes + bias with guard rings ~0.0025, pass 16 fingers + ring ~0.001:
total ~0.028 mm^2 (limit 0.03).  Cout is the only large item; 48x48 units would buy
~0.0017 mm^2 for -0.7 dB PSRR.

## 4. Oxide
Highest node vp (<= 5.5 V).  pg stays >= ~0.35 V even in dropout, so pass |Vgs| <= 5.2 V;
mirror/cascode gates at ~2 V and ~3.9 V: |Vgd| <= 3.6 V; pair/bias gates at 1.2 V with
drains <= 1 V.  Transient scan is done by the runner (`* @OXIDE@` in ldo_step.sp).

## 5. Simulation notes
* The xhigh_po model's resistance rises with |V| (voltco term), which admits a
  non-physical DC root (vout ~ -4.5 V, fb ~ -950 V).  Newton found it at ff/-40 and
  ss/125 without help.  All benches carry `.nodeset` of the internal nodes near the
  regulated state (instance name `Xl`; `Xd` in ldo_dc); 7 corner/temperature sets x
  4 loads then gave the right root every time.  The lead's start-up transient should
  confirm the real circuit has only one state.
* Load in ac/noise/dc benches: `B` current source iload*tanh(2 max(v,0)), equal to iload
  above 1.5 V, so it cannot drag vout below ground in a failed DC iteration.
* Bench run time ~5 s each (model load dominates).

## 6. Post-layout: Cc doubled (milestone 3)
The first extraction of `ldo45` (Cc one 20x20 stacked footprint, 1.6 pF) lost 15 deg of
phase margin at light load: tt/0 uA 59.5 -> 44.5 deg, ff/-40 C/0 uA 41.5 deg, and the
load-step undershoot rose to 110 mV at ss/125 C (limits 45 deg, 100 mV).
Diagnosis on the schematic, one parasitic at a time (bench-only diagnostic capacitor,
tt/0 uA): +60 fF on the pass gate `pg` -> 47.4 deg; +80 fF on x2, +40 fF on x1, +60 fF
on d1, +40 fF on tail -> no change (58.8-59.5 deg). The extraction puts 33 fF (to vss)
+ 28 fF (to vp) on `pg`, the met1/met4 route to 16 pass fingers. So the pole at `pg`
is what moved. With that 60 fF kept in the schematic, the knobs:

| change | PM tt 0 uA | PM tt 100 uA | undershoot tt |
|---|---|---|---|
| Cc 26x26 (x1.7) | 72.4 | 79.5 | 62 mV |
| Cc 30x30 (x2.2) | 80.7 | 84.8 | 57 mV |
| ib 1.2 uA | 39.3 | 55.0 | 70 mV |
| co_m 10 | 43.0 | 58.6 | 70 mV |
| tail ratio 3 | 64.5 | 75.7 | 112 mV at ss |

Only a larger Cc improves both rows. The brief's command line keeps `-cc_um 20x20`, so Cc
is now `-cc_m 2` footprints of 20x20 (default from `size_ldo`, 3.25 pF), abutted in one
row (their vout plates merge; one x2 tab each). Post-layout (extracted ldo45):
PM 74.8 deg minimum (ff/-40 C/0 uA), undershoot 88.6 mV maximum (ss/125 C). Area +22 um
of width (0.0656 -> 0.0716 mm^2 for the block as drawn).

## 7. Caps over the rows, Co turned, Cc 2 -> 4 (milestone 4, session 5)
The area row (0.12 mm^2 for lift) cannot be met with the MiM beside the devices: Co and
Cc were a 262 x 110 um block above the rows. The rows are now routed on met1 tracks and
met2 spines (`rung::ldo_draw -track metal1 -spine metal2`, as the bandgap), so met3..met5
are free over them, and the caps sit in a 3 x 3 grid of 52 um footprints over the rows
(Cc block in the first slot, 8 Co in the others). ldo45: 262.58 x 272.58 um (0.0716 mm^2)
-> 162.58 x 168.58 um (**0.0274 mm^2**); lift 0.2389 -> 0.2214 mm^2 with the old floorplan.

That put the pass gate `pg` (met2 spine over all rows, met1 track along the 16 pass
gates) under Co's met3 plate. Extracted `pg`: 94 fF before (33 to vss, 28 to vp), 135 fF
after. Post-layout at the CI points (pex-sim, extracted cp5 + ldo45):

| layout | pg to vss / vout | undershoot ss/125 | tt | ff/-40 | PM min |
|---|---|---|---|---|---|
| caps beside the rows (session 4) | 33 / 2 fF | 88.6 mV | 66.1 | 51.6 | 74.8 deg |
| caps over the rows, Co plate on vss | 87 / 3 fF | **100.5 mV** (FAIL) | 76.1 | 60.0 | 70.6 deg |
| Co turned: plate (met3, met5) on vout, tabs on vss | 40 / 49 fF | 97.8 mV | 73.7 | 57.7 | 73.8 deg |
| + Cc 3 footprints (L-shaped block) | | 90.2 mV | 67.5 | 52.5 | 84.6 deg |
| + Cc 4 footprints (2 x 2 block, 6.5 pF) | | **86.0 mV** | 64.3 | 49.6 | 88.8 deg |

(ldo_step 5 -> 100 uA and ldo_lg at 0 and 100 uA, `bench/run.tcl` on the extracted
netlists; PSRR at fclk 35.9/36.6/38.1 dB and noise 156/136/120 uV at ss/tt/ff are the
same for 2, 3 and 4 Cc footprints.) Turning Co makes the plane over the rows vout: a
load step pulls `pg` down with vout through that coupling, which turns the pass device
on sooner, instead of the plane loading `pg` to ground. A larger Cc is again the knob
that improves both rows (section 6). The Cc block fits in one Co slot (2 x 22 um + tie
+ gap <= 52 um), so the area does not change. `size_ldo` default `-cc_m` is now 4.

**Known weakness found in this step: the LDO's supply rejection dips to a few dB at
2-4 MHz, and the pump regulation cycles right there.** The pump regulator (preg) runs
the pump in bursts, and vp swings about 0.16-0.26 V p-p at 2-4 MHz. Near the LDO loop's
crossover the rejection of vp is weak. AC sweep on the extracted ldo45, tt/27 C, 100 uA:

| Cc footprints | PSRR 1 MHz | 2 MHz | 3 MHz | 4 MHz | minimum 0.1-20 MHz | at fclk 20 MHz |
|---|---|---|---|---|---|---|
| 2 | 15.2 dB | 8.6 | 10.1 | 15.4 | 8.0 | 36.5 |
| 3 | 16.5 | 7.8 | 8.0 | 14.9 | 5.4 | 36.6 |
| 4 | 17.1 | 7.5 | 6.6 | 14.7 | 3.4 | 36.6 |

Whole extracted lift, tt/27 C/1.8 V, 100 uA:
- vout moves +-30 mV, in components at 2-4 MHz: `ripple_pp` 46 mV in the 2 us window of
  lift_tran and 64 mV over 10 us.
- The ripple at the clock fundamental (the spec row) is 0.23-0.25 mV.
- Earlier figures: 16 mV with the session-4 LDO on the blocks-only set, and 27 mV with
  every block extracted.

Neither is a row of the brief's table: the ripple row is at fclk, and the mean stays
inside 4.5 V +-2 %. For a clean rail, though, the next step is one of:
- shape the regulator (smaller vp steps: a faster comparator, a finer hysteresis, or a
  bigger reservoir, which costs area);
- or widen the LDO loop so that its crossover sits above the regulation band.

Cc = 4 was kept for the undershoot row (86 mV, limit 100).

Sign-off on the whole extracted lift (`docs/signoff.md`):
- ripple_pp runs 22-70 mV over the five lift_tran points.
- At fs/125 C/1.98 V and 100 uA, vout wanders 4.402-4.475 V around its 4.447 V mean, so
  the instantaneous minimum lies 8 mV below the 4.41 V lower limit of +-2 %
  (the vout row uses the mean: 4.447 V).
- The start-up row reads 44.2 us there. That is the last 99 % crossing, made by one of
  these dips, not a slow start: vout reaches 4.49 V by 20 us.

This is the next circuit item after the area.

**Session 6:** a second vp reservoir over the bandgap's rows (`vpres`, 58 pF, no area)
halves the vp swing; post-layout (CI set) vout p-p falls 17.7 -> 9.3 mV at tt and
13.0 -> 8.4 mV at ss/125, and moves 4.5 -> 6.8 mV at ff/-40, where the bursts had locked
to two clock periods. Numbers and the remaining options in docs/hand_pump.md section 8.
On the whole extracted lift the bursts sat at 2-4 MHz because the extracted comparator was
slow at 1.5 uA; at 4.5 uA (docs/hand_pump.md section 9) tt/100 uA vout moves 22.2 mV p-p
(rms 6.8 mV) against 69.8 mV (rms 14.4 mV) in session 5. Sign-off: docs/signoff.md.
