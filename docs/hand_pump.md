# Hand analysis: charge pump and clock driver (helper "pump")

Blocks: `clkdrv` (spice/clkdrv.sp.tpl, tcl/rung/size_clkdrv.tcl),
`pump_xcoupled` / `pump_dickson` (spice/pump_*.sp.tpl, tcl/rung/size_pump.tcl).
Benches: bench/pump_load_xcoupled.sp, bench/pump_load_dickson.sp, bench/pump_hold_xcoupled.sp,
bench/thesis_dickson.sp. Scratch decks and logs: build/dev_pump/.

## 1. Requirement

With en = 1 (regulation off), vp >= 5.0 V at VIN = 1.62 V, ss, 125 C, 130 uA
(100 uA load + LDO quiescent + regulator divider), fclk = 20 MHz. The LDO dropout (<= 0.4 V)
then holds 4.5 V. Pump plus driver area should be <= 0.06 mm^2. The overshoot above
vp_set = 5.1 V, caused by the ~100 ns regulator comparator delay, must stay well below 0.4 V.

## 2. Topology choice

Dickson (brief's equation): Vout = (N+1)(VDD - Vt) - N*I/(fC).
The diode drop Vt is the issue. nfet_g5v0d10v5 Vt is 0.84 V at Vsb = 0 and 1.39 V at Vsb = 4 V
(measured, §6). At 1.62 V that leaves 0.78 V per stage with the body at the source, and less
with the body at ground. Eight or more stages would be needed before any load drop.
The cross-coupled stage (CCVD, Pelliconi) switches each cap with an nfet/pfet pair whose
gates swing the full VDD. So the drop per stage is only the small IR loss:
Vout = (N+1)*VDD*C/(C+Cs) - N*I/(2fC) - N*vloss.
Each stage has one cap per phase and both phases deliver, which is why the current term
has 2fC (TOOLS.md 1.1 measured Rout 34 k against N/(2fC) = 38.8 k).

## 3. Pump sizing (size_pump.tcl, numbers at the defaults)

- The unit cap is cap_mim_m3_1 40x40 = 3.224 pF. This was measured by AC (build/dev_pump/mim.sp);
  cap_mim_m3_2 40x40 gives the same 3.224 pF. The two are **stacked on one footprint**
  (`-cap_stack 1`): 6.45 pF per ~1764 um^2, i.e. 3.66 fF/um^2 instead of 1.83.
  The connection puts the pumped node on the shared met4, and met3 and met5 on the clock.
  So the clock carries the met3-to-substrate bottom plate (0.91 %, TOOLS.md 7), and the met5 plate also lands on the clock, not on the pumped node.
- Calibrated losses: cs_frac = 0.02 (top plate Cs/C) and vloss_x = 0.10 V per stage.
  These were fitted on a first run: N = 5 with C = 6.45 pF gave 6.59 V at ss/130 uA, against the
  ideal 6*1.62 - 5*130u/(40M*6.45p) = 7.20 V, which is 0.1 V per stage.
- The C needed for vtarget + vmargin = 5.0 + 0.35 V at vin_min comes from the equation:
  C = N*I / (2f * ((N+1)*(1.62/1.02 - 0.10) - 5.35)).
  - N = 3: 13.7 pF, 2 footprints per cap, 12 footprints in total
  - N = 4: 6.2 pF, 1 footprint per cap, **8 footprints**
  - N = 5: 4.1 pF, 1 footprint per cap, 10 footprints

  `-stages auto` picks the fewest footprints and, on a tie, the fewest stages. A lower
  (N+1)*VIN also gives less open-circuit voltage and less overshoot current. Result:
  **N = 4, 6.45 pF per cap (one stacked 40x40 footprint)**.
- Transfer devices: nfet_g5v0d10v5 W=10 L=0.5, pfet_g5v0d10v5 W=20 L=0.5.
  The gate drive is the full VIN (1.62 V at ss, where Vt is 0.89 for the nfet and 1.0 for the pfet).
  The measured 0.1 V loss per stage shows that Ron*C (about 1 k * 6.45 pF = 6.5 ns) is well inside T/2 = 25 ns.
  The pfet is twice as wide as the nfet because of its lower mobility. Larger devices would add Cs.
- Bodies:
  - The nfet body is tied to the stage input (its source), so it needs an isolated p-well in a deep n-well.
    The DNW must be tied to a node at or above the p-well, for example the stage output.
  - The pfet body is tied to the stage output (its n-well).
  - In vp-unregulated tests the DNW/n-well to substrate junction sees up to vp (9.8 V at ff, no load).
- Reservoir: the pump keeps delivering for t_d + T/2 = 100 ns + 25 ns after vp crosses 5.1 V.
  - The model gives Imax at VIN = 1.98 V: Rout = 4/(2f*6.45p) = 15.5 k, so
    Imax = (5*(1.98/1.02 - 0.1) - 5.1)/15.5k = 265 uA. The measured value is 232 uA (§5).
  - C_res = (Imax - 20 uA)*125 ns / dv_over. With dv_over = 0.25 V this gives 19 stacked footprints = **122.5 pF**.
- Area: 8 pump footprints + 19 reservoir footprints = 27 * 1764 = 47 600 um^2.
  With the devices, the estimate is **49 800 um^2**. The clock driver adds about 700 um^2 (about 370 pfet and 40 nfet fingers of 2 um at 0.15 um L; the pfet skew makes it pfet-heavy, see §4).
  Total ≈ 0.050 mm^2, under the 0.06 budget.

## 4. Clock driver (size_clkdrv.tcl)

- a = NAND(clk, en). phi1 = three inverters from a. phi2 = an always-on transmission gate
  plus two inverters. With en = 0, phi1 is low and phi2 is high (no pumping).
- Load, sized conservatively: the full pump C per phase, 4 * 6.45 pF * 1.009 = 26 pF.
  With I = 0.8*VDD*C/t_edge, t_edge = 3 ns and the measured ss/125 C/1.62 V drive currents
  (nfet_01v8 327 uA/um, pfet 136 uA/um, build/dev_pump/idm.sp), the last stage is
  Wn = 34 um (divided by nskew 1.5, giving 22 um) and Wp = 93 um (times pskew 2.5, giving 206 um). The taper is ~2.8 per stage.
- In the CCVD the caps are not fully charged and discharged each cycle: the charge moved per edge is about I/f.
  So the real edges are far faster than 3 ns, about 0.1 ns at ss in simulation.
- Phase alignment:
  - Any both-low gap makes the pfets conduct backwards, and any both-high overlap makes the nfets conduct backwards.
  - The aim is a crossing near mid-swing with a slight high overlap. pskew/nskew/tg_x were tuned on measurements (build/dev_pump/ph_body.sp, gap.sh, 10 periods).

| corner | crossing V (phi1 rise / fall) | both < 10 % VIN | both < 50 % | both > 50 % |
|---|---|---|---|---|
| ss 125 C 1.62 | 1.33 / 1.46 | 0 | 0 | 115 ps |
| tt 27 C 1.8 | 1.38 / 1.32 | 0 | 0 | 59 ps |
| ff -40 C 1.98 | 0.97 / 1.51 | 0 | 0 | 27 ps |
| sf 125 C 1.62 | 1.16 / 1.28 | 0 | 0 | 96 ps |
| fs -40 C 1.98 | 1.42 / 1.70 | 0 | 0 | 63 ps |
| sf -40 C 1.98 | 0.95 / 0.76 | 0 | 24 ps | 0 |
| fs 125 C 1.62 | 0.70 / 1.53 | 0 | 16 ps | 88 ps |

The first attempt had an equal-slew final stage and a minimum TG. It gave a phi1-fall crossing at 0.17 V (ss), which is a gap.

## 5. Measured results (final sizes, 20 MHz, 20 us sim from .ic vp = 6 V)

### Cross-coupled pump

Bench: bench/pump_load_xcoupled.sp. Each run takes 16-18 s wall with two ngspice processes in parallel.

| corner | iload | vp_avg | ripple p-p | eff (driver incl.) | settle (2 us) |
|---|---|---|---|---|---|
| ss 125 C 1.62 V | 130 uA | **5.62 V** | 10 mV | 63 % | 1.0 mV |
| ss 125 C 1.62 V | 100 uA | 6.28 V | 8 mV | 68 % | 0.2 mV |
| sf 125 C 1.62 V | 130 uA | 5.65 V | 10 mV | 64 % | |
| fs 125 C 1.62 V | 130 uA | 5.78 V | 11 mV | 64 % | |
| tt 27 C 1.8 V | 100 uA | 7.34 V | 9 mV | 71 % | 0.4 mV |
| ff -40 C 1.98 V | 100 uA | 8.27 V | 11 mV | 72 % | 0.4 mV |
| ff -40 C 1.98 V | 0 | 9.78 V | 0.3 mV | – | 0.5 mV |

- At the design corner the margin over 5.0 V is 0.62 V. The ideal CCVD efficiency limit is
  Vout/((N+1)VIN) = 69 % at ss/130 uA, and the design reaches 63 %.
- Planted fault "one pump capacitor to a quarter": scaling one stacked footprint XC2x/XC2xs to 19.92x19.92 was tried in build/dev_pump/fault/.
  - ss/130 uA gives vp = **3.57 V**, which fails.
  - tt/100 uA gives 6.53 V, which still passes.
  - So the fault is caught only at the ss (low-VIN) corner.
- Session 4, on the whole lift (lift_tran, 100 uA, 60 us): a quarter of one *inner* stage
  capacitor costs less than the regulated pump's headroom once the loop has settled
  (schematic ss/125/1.62: stage 1 4.438 V, stage 3 4.447 V, both inside 4.41..4.59 V).
  The output stage's capacitor (stage 5) feeds vp directly and fails it: 4.337 V at
  ss/125/1.62 and 4.251 V at ss/-40/1.62, settled (t_startup 41 us). Extracted cp5,
  open loop at ss/-40/1.62 with stage 1 quartered: 5.45 V at 100 uA (6.99 V unplanted),
  i.e. still above the 4.77 V the LDO needs. The planted faults therefore quarter stage 5
  (faults/sch_pumpcap_quarter.tcl, faults/pex_pumpcap_quarter.tcl).

### Dickson pump

Bench: bench/pump_load_dickson.sp. Defaults: 5 stages, 12.9 pF per stage (2 stacked footprints),
diodes W=10 L=0.5 m=3, body = drain = gate, 1-footprint reservoir.

| corner | iload | vp_avg | ripple |
|---|---|---|---|
| ss 125 C 1.62 | 130 uA | 3.59 V (fails the target, as expected) | 0.59 V |
| tt 27 C 1.8 | 100 uA | 5.49 V | 0.48 V |
| ff -40 C 1.98 | 100 uA | 7.28 V | 0.49 V |
| tt 27 C 1.8 | 0 | 8.19 V | 9 mV |

- Diode sizing: W/L = 4*I/(k'*Vov^2) with k' = 55.8 uA/V^2 (from TOOLS.md 1.3: 3.378 mA at W/L = 20, Vov = 2.46) and Vov = 0.4 V, so m = 3.
  A single W=10 diode (the thesis's size) collapsed at 130 uA.
- Body: the brief's "body to source" is wrong for a diode Dickson.
  - Body = output node forward-biases the p-well/n+ junction in every blocking half period. A tried version gave 1.56 mA lost and vp = 0.18 V unloaded.
  - The body must go to the drain/gate (input) side (`-dbody in`). Then the junction conducts only in the pumping direction and the forward Vbs lowers Vt: 0.749 V at Vbs = +0.3 and 0.673 V at +0.5, against 0.838 at 0 (tt).

### Regulation overshoot

Bench: bench/pump_hold_xcoupled.sp, vp held at 5.1 V.

| corner | pump current into 5.1 V |
|---|---|
| ss | 147 uA |
| tt | 191 uA |
| ff (1.98 V) | **232 uA** |

- Overshoot ≈ (232 - 20) uA * 125 ns / 122.5 pF = **0.22 V**, so the peak is ~5.32 V.
- The per-cycle step at ff is 232 uA * 50 ns / 122.5 pF = **95 mV**; the rendered netlist header gives 108 mV from the model.
- Both stay below 5.5 V but are not "<< 0.4 V". Halving the overshoot would need either a faster comparator (40 ns gives 0.1 V)
  or about 250 pF more (0.045 mm^2 more area).

### Oxide

- A manual scan covered |Vgs|, |Vgd| and |Vgb| of all 16 pump MOS, at ff/1.98 V with vp unregulated at 9.8 V and with vp held at 5.1 V.
- The maximum is **2.51 V**, during the first ns from the op point. In steady state the maximum is about 2.3 V.
  Every CCVD gate sees at most about 1.3*VIN relative to its own stage nodes, so oxide stress does not depend on vp.
- The clkdrv 1.8 V devices see vdd plus < 70 mV of coupling overshoot on phi.

## 6. Device data measured here (tt, 27 C, W=10 L=0.5, Vds = 0.1 V; build/dev_pump/vt.sp, vt18.sp, vtf.sp)

| device | Vsb = 0 | 1 | 2 | 4 V | method |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 0.838 | – | 1.186 | 1.395 | BSIM vth |
| nfet_g5v0d10v5 | 0.783 | – | 1.144 | 1.355 | Id = 2 uA (100 nA*W/L) |
| nfet_01v8 | 0.625 | 0.814 | 0.953 | – | BSIM vth |

The values agree with TOOLS.md 1.2.

## 7. Open points

- Real bottom-plate and wiring parasitics come from PEX. The benches add 0.24 pF per phase to represent the bottom plate (bench-only ideal C).
- Whether the regulator's delay is 100 ns is the pumpreg helper's figure. C_res scales with it (`-tdelay`, `-dv_over`).

## 8. Second reservoir over the bandgap (`vpres`, milestone 4, session 6)

**Why.** The pump regulator (`pumpreg`) runs the pump in bursts. Between its trips vp
rises at s_u = (I_pump - I_load)/C_vp and falls at s_d = I_load/C_vp, and the comparator
and clock-gate delay tau adds overshoot both ways:

    vp p-p ~ h + (s_u + s_d)*tau,  period ~ vp p-p * (1/s_u + 1/s_d)

(h = 30 mV hysteresis at vp). With the pump's own 10 reservoir footprints (64.5 pF) the
post-layout vp swing is 115-147 mV p-p, with bursts every ~110 ns that beat against the
20 MHz clock (the gate cuts clock pulses at arbitrary phases), so vp carries components
at 1-4 MHz as well as at ~9 MHz. The LDO rejects only 3-17 dB at 1-4 MHz
(docs/hand_ldo.md section 7), so that beat reaches vout. Both delay terms fall as 1/C_vp.

**What.** `rung::vpres vpres1 -cols 3 -rows 3` (tcl/rung/vpres.tcl, spice/vpres.sp.tpl):
9 of the pump's stacked 40x40 footprints (met4 on vp, met3 and met5 on vss), 58 pF, in
lift as `Xres vp vss vpres`. `rung::top` lays it over bgr1's lower rows, which are routed
on met1/met2 only: the area does not change (lift 478.68 x 398.58 um = 0.1908 mm2), and
the met3 plate facing the bandgap's rows is vss, a grounded shield. The free region there
(below bgr1's first met3 route, left of its bottom pins) holds 4 x 3 footprints; the
pre-layout area estimate lets an overlay claim only its host's MOS rows
(`bench/area.tcl -overlay`, 18 600 um2 for bgr), which is 9 footprints, so 3 x 3.
C_vp: 64.5 -> 122.5 pF.

**Measured** (CI netlist set: extracted cp5 and ldo45, schematic top; lift_tran 60 us,
100 uA, statistics over the last 20 us; scratch decks, same circuit as bench/lift_tran.sp):

| point | vp p-p before / after | vout p-p before / after | vout rms before / after |
|---|---|---|---|
| tt 27 C 1.8 V | 147 / 79 mV | 17.7 / 9.3 mV | 4.14 / 2.55 mV |
| ss 125 C 1.62 V | 115 / 69 mV | 13.0 / 8.4 mV | 2.51 / 1.58 mV |
| ff -40 C 1.98 V | 122 / 71 mV | 4.5 / 6.8 mV | 1.18 / 1.31 mV |

- The vp swing roughly halves everywhere, and the worst vout p-p (tt) halves.
- At ff/-40 C the bursts had locked to exactly two clock periods (en period 98-102 ns,
  vout energy at 10 MHz where the LDO rejects 31 dB). With the larger C the burst period
  wanders (77-109 ns) and a 2-4 MHz component appears (1.2 mV): vout rms 1.18 -> 1.31 mV.
- Hysteresis 30 -> 15 or 5 mV (same netlists) moved vout rms by less than 0.3 mV
  (tt 2.43 / 2.48, ff 1.00 / 0.91 mV): not worth a new resistor leaf.
- Start-up: ss 17.9 -> 20.2 us (more C to charge; limit 50 us). The start-up overshoot
  of vp falls (tt 5.39 -> 5.16 V, ff 5.53 -> 5.48 V), which helps the oxide row.

**What is left.** The beat is a property of asynchronous burst gating. The ways to remove
it, rather than shrink it: gate the clock only on whole periods (a latch on en in clkdrv,
so bursts lock to integer clock periods), or regulate the pump linearly (clock-driver
drive strength set by an error amplifier, no bursts) -- the second would also let the
reservoirs shrink, which the area row needs (docs/area.md).

## 9. A faster burst comparator (pumpreg bias 1.5 -> 4.5 uA, session 6)

**Finding.** On the CI netlist set (schematic pumpreg, clkdrv and bgr) the bursts come
every ~110 ns; on the whole extracted lift they come at 2-4 MHz, right in the LDO's
rejection dip. Swapping only the top-level wiring back to the schematic (blocks still
extracted) gives the same 2-4 MHz bursts (vout rms 10.8 mV against 11.7), so the slow
loop is in the extracted blocks, not in the channel: the comparator's internal nodes
carry their layout capacitance at a 1.5 uA bias.

**Change.** `size_pumpreg -ibias` 1.5 -> 4.5 uA: Rbias 713 -> 237 kohm (6 segments of
42.92 um instead of 14 of 55.32, leaf preg_rbias redrawn by scripts/leaf/preg_lib.tcl).
The tail (2 units) and the second stage (1 unit) mirror the bias, so both carry 3x the
current. bench/pumpreg.sp: large-step delay 11 -> 5.5 ns (tt), trip points within 3 mV,
hysteresis 24-33 mV (was 30-32), start-up default unchanged; current from VIN
+9.5 uA (bgr + preg 16 -> 25.5 uA at tt), nothing next to the pump's mA. preg1 is 2 um
narrower (76.58 um); lift's bbox is unchanged. Tripling the tail and second-stage units at
1.5 uA instead (tail_m 6, cs_m 3) gave vout rms 4.1 mV but widened preg1 to 104.58 um and
lift to 0.2012 mm2, so the bias was raised instead.

**Measured on the whole extracted lift** (build/spice_pex_lift, tt 27 C 1.8 V, 100 uA,
lift_tran 60 us, statistics over the last 20 us; rms by band from an FFT):

| design | vp p-p | vout p-p | vout rms | vout 2-4 MHz band | vout 4-8 MHz band |
|---|---|---|---|---|---|
| session 5 (no vpres, bias 1.5 uA) | 261 mV | 69.8 mV | 14.4 mV | 17.3 | 4.1 |
| + vpres (section 8) | 161 mV | 58.6 mV | 11.7 mV | 14.4 | 1.3 |
| + vpres, tail_m 6 / cs_m 3 (not taken: area) | 112 mV | 22.9 mV | 4.1 mV | 4.3 | 1.5 |
| + vpres, bias 4.5 uA (this design) | 106 mV | 22.2 mV | 6.8 mV | 8.4 | 1.8 |

(band columns: rms of the FFT bins in the band, Hanning window, mV.) The rail now moves 22 mV p-p instead of 70
at tt; docs/signoff.md has the five lift_tran points. It is still a burst regulator: the
remaining 2-4 MHz component is the beat of the bursts against the clock, and the ways to
remove it are those of section 8 (whole-period gating, or linear pump regulation).

## 10. Linear pump regulation: the clock amplitude as the control (issue 16, session 10)

The burst regulator of sections 8-9 leaves vp swinging 76-106 mV p-p at 2-4 MHz and
vout 10-27 mV p-p (docs/signoff.md), and two reservoirs (the pump's 10 footprints, vpres1's 9)
exist only to tame it. This section picks a continuous control, sizes its loop, and builds
it as a block of its own, `pumpctl` (cell `pctl1`); in session 10 lift still used `pumpreg`,
and the swap (issue 16, second step) landed in session 11 (10.8). Scratch decks: build/dev_ctl/ (not committed); the committed benches
are `bench/pumpctl.sp` (CI, block level, schematic and post-layout) and `bench/pctl_rail.sp`
(`make pctl-rail`, the closed-loop rail, not in CI).

### 10.1 What the pump does with its clock amplitude (measured)

Bench: clkdrv + pump_xcoupled (schematic, 0.3 pF bottom plate per phase), the driver's last
stage on an ideal supply A, vp held by a source, averages over the 4th us.

| A (V) | tt 27 C 1.62 V: I_out / I_drv (uA) | ss -40 C 1.62 V | ff -40 C 1.98 V |
|---|---|---|---|
| 0.8 | 0 / 21 | 0 / 8 | 0 / 20 |
| 1.0 | 11 / 82 | 0.2 / 29 | 8 / 66 |
| 1.2 | 50 / 279 | 26 / 160 | 49 / 276 |
| 1.4 | 96 / 512 | 72 / 393 | – |
| 1.5 | 120 / 634 | 96 / 516 | 123 / 649 |
| 1.62 | 149 / 780 | 125 / 664 | – |
| 1.98 | – | – | 236 / 1255 |

(vp = 5.1 V.) Three numbers follow:
- **Gm_A = dI_out/dA = 236 uA/V** (tt), 239 (ss -40), 244 (ff -40) above the knee: the
  slow-switching model's N*C/(C+Cs)/Rout = 2fC*C/(C+Cs) = 253 uA/V within 7 %.
- **I_drv = 5.3 I_out + ~10 uA**: the driver's supply current is N+0.3 times the output current
  at every A (charge conservation of the CCVD, N = 5). So the pump is, to first order, a
  current multiplier 1/5.3 from its driver's supply current, whatever the load.
- **Output resistance at fixed A: 76-87 kohm** (tt, 1.62 V, vp 4.9 -> 5.3 V: 5.3 uA at A = 1.62,
  5.1 at 1.4, 4.6 at 1.2), four times N/(2fC) = 19.4 kohm: at fixed A the pump is closer to a
  current source than the slow-switching model says. Hence dvp/dA = Gm_A*Rout = 19 V/V at a
  fixed load, the "narrow, steep, load-dependent" range the issue measured (5-15 V/V).

### 10.2 The candidates, with numbers

- **First-stage input** (vp = V1 + N*A*C/(C+Cs) - N*vloss - I*Rout): V1 can only move between
  0 and VIN, 1.98 V at most, while the unregulated vp spans 5.6 V (ss, 130 uA) to 9.8 V (ff,
  no load; section 5). At ff with no load even V1 = 0 leaves 7.8 V. Rejected: not enough range.
- **Frequency of an on-chip oscillator**: at no load vp tends to (N+1)*VIN whatever f is; to
  hold 5.1 V against the ~20 uA of internal load (LDO 13 uA, divider 2.2 uA) f must fall to
  ~1.3 MHz (Rout = N/(2fC) = 4.7 V/20 uA), where one clock period moves vp by
  20 uA/(1.3 MHz * 32 pF) = 0.48 V; the clock is also the user's pin. Rejected.
- **Drive strength** (a series resistance in the driver): at light load the pumped charge per
  edge is small, the edges still complete and the amplitude is still VIN; no control at no
  load. Rejected.
- **A faster, smaller burst**: at ff the pump moves 232 uA*50 ns = 11.6 pC per clock period;
  with the 32 pF of reservoir the area allows (5 stacked footprints, <= 0.01 mm2) one skipped or
  added period is 360 mV on vp, and the LDO rejects only 11 dB at the beat frequencies.
  Rejected.
- **Clock amplitude through the driver's supply (chosen)**: continuous and monotonic from
  no load (A ~ 0.9-1.0 V) to full load (A ~ 1.45-1.6 V at 1.62 V), and the relation
  I_out = (I_drv - 10 uA)/5.3 makes the driver's supply current a load-independent,
  linear handle on the pump's output current. The issue's worry, the xcoupled switches'
  gate drive at low swing, sets the knee (A ~ 0.9 V at tt, 1.0 V at ss -40): below it the
  pump delivers nothing, which only means the loop never goes there at load. The price is
  the pass device's drop at full drive, where the pump has the least margin (10.3).

### 10.3 The regulator (spice/pumpctl.sp.tpl, tcl/rung/size_pumpctl.tcl)

- Divider Rt/Rb to vp (2.2 uA, the leaves of pumpreg), vp = vref*(Rt+Rb)/Rb = 5.10 V.
- OTA: NMOS pair W2/L0.5 x2 per side at 18 uA (tail 8 x 4.5 uA from the Rbias reference),
  each source degenerated by Rs = 4.5 kohm (the preg_rs leaf): gm_eff = gm/(1 + gm*Rs)
  = 107 uS (.op) sets the small-signal gain, the 36 uA tail sets the slew (36 uA/9 pF = 4 V/us)
  and the proportional kick (36 uA * 27 kohm = 1 V at o). PMOS-lvt mirror W2/L1 x2. Its
  output o is the gate of **Ms, pfet_01v8 W = 40 x 8 um,
  L = 0.15**, from VIN to **vdrv, the supply of the whole clock driver** (its en tied to VIN:
  no change to clkdrv; only its last stage on vdrv gave the same rail figures within 0.1 mV).
- PI compensation at o: Rz 27 kohm in series with Cc 9 pF (MiM, 74.7 x 60 um so that it fits
  over the resistor row) to vdd (10.4). Cc to vdd holds Ms off while VIN ramps, and keeps
  Ms's gate-source voltage steady against VIN ripple.
- Soft start: the OTA's reference is vref through Rss 1 Mohm into Css 3.4 pF (10.6).
- Cd = 6 x nfet W10/L10 = 5 pF on vdrv: the driver's edge charge (up to 16 pC per edge at
  full drive) comes through Ms's low on-resistance; 20 and 60 pF gave the same rail figures
  within 0.1 mV at every corner (scratch runs), so the smallest was kept.
- Ms's size is set by the full-drive current at the weakest corner (pump current at
  vp = 5.0 V, regulator driven full on; bench/pumpctl.sp's ipump_lo; Ms at L = 0.15 um):

| corner | clkdrv on VIN (old) | Ms 40 x 4 um, Cd 20 pF | Ms 40 x 4 um, Cd 5 pF | **Ms 40 x 8 um, Cd 5 pF** |
|---|---|---|---|---|
| sf -40 C 1.62 V | 119.2 uA | 105.6 | 108.1 | **115.6** |
| ss -40 C 1.62 V | 124.1 | 116.3 | 117.9 | **121.0** |
| ss 125 C 1.62 V | 151.5 | 142.1 | 142.6 | **146.3** |

  The full load needs 100 uA + LDO ~14 uA + divider 2.2 uA = 116 uA: at sf -40 C 1.62 V the
  pump itself has 3 % of margin with the old full-VIN drive, and Ms costs 3 % of it. A
  stronger pump (C per stage) is issue 21's; here the loop stays in regulation at 100 uA at
  every corner of 10.7 (o above the OTA's floor of ~0.42 V).
- The OTA's load was first W1/L1: at fs 125 C 1.98 V and 5 uA its output stopped ~0.3 V below
  VIN (the weak load in triode against the pair's residual current), where the large Ms still
  passes ~100 uA: the loop ran out of range and vp sat at 5.22 V. W2/L1 x2 removed that
  limit (5.10 V there in the first cut); the final OTA's lower gain brings part of it back
  (5.26-5.28 V, 10.4).

### 10.4 The loop: gain, bandwidth, phase margin

Small-signal chain, tap -> o -> vdrv -> vp -> tap:
L(s) = gm_ea*Z_o(s) * [gm_s/(G_drv + s*Cd)] * [Gm_A*Rout/(1 + s*Rout*C_vp)] * k
with
- gm_ea = gm/(1 + gm*Rs) = 208 uS/1.94 = 107 uS (M2 at its operating point, .op; the first
  cut's undegenerated pair at 9 uA: 128 uS), OTA DC gain gm_ea*r_o = 40 (measured do/dtap;
  first cut 64), so Z_o = r_o (370 kohm) || (Rz + 1/(s*Cc)) || 1/(s*C_gs,Ms): a pole at
  1/(2 pi r_o Cc) = 48 kHz, the zero 1/(2 pi Rz Cc) = 0.65 MHz, a pole Rz*C_gs ~ 7 MHz
  (C_gs of Ms ~ 0.8 pF with Miller, more with its wiring);
- gm_s/G_drv ~ 1.9 mA/V / 1.2 mA/V ~ 1.5 (Ms's transconductance at 0.5 mA against the
  driver's dI_drv/dA, 10.1); the vdrv pole (G_drv/(Cd + driver)) is at ~20 MHz;
- Gm_A*Rout = 19 V/V with the vp pole 1/(2 pi Rout C_vp) = 62 kHz at C_vp = 32 pF;
- k = vref/vp_set = 0.235.

DC loop gain 40 * 1.5 * 19 * 0.235 ~ 270 (49 dB) where all four factors hold: vp moves
10-40 mV between 5 and 100 uA (10.7). Where Ms must be nearly off (hot, fast p, light load)
o needs more swing than the OTA gives at small error, and vp sits higher (5.28 V at fs 125 C). Above both low poles the loop is an integrator times the PI zero:
|L| ~ gm_ea*Rz * 1.5 * Gm_A * k/(2 pi f C_vp) -> crossover ~ 2 MHz at C_vp = 32 pF.

**Measured loop gain** by voltage injection in series with the OTA's tap input (2 mV sine,
Fourier projection of both sides over 6 periods after 6 us of settling; clkdrv + pump +
pumpctl, ideal vref, vp loaded by a current sink, the pump's reservoir at 5 footprints =
32 pF; scratch deck build/dev_ctl/lg.sp):

| design | point, load | 1 MHz | 2 MHz | 4 MHz | crossover, phase margin |
|---|---|---|---|---|---|
| Ct 0.3 pF lead, Rz 40 k, Cc 3 pF (first cut) | tt, 20 uA | 3.92 / -106 deg | 2.09 / -116 | 1.27 / -134 | ~7 MHz, ~30 deg |
| no Ct, Rz 40 k, Cc 3 pF | tt, 20 uA | 2.18 / -138 | 0.95 / -144 | 0.53 / -146 | 1.9 MHz, 36 deg |
| Ct 0.3 pF, Rz 20 k, Cc 6 pF | tt, 20 uA | 2.69 / -110 | 1.45 / -118 | 0.95 / -132 | 3.8 MHz, 47 deg |
| no Ct, Rz 40 k, Cc 6 pF, OTA load W1/L1 | tt, 20 uA | 1.69 / -127 | 0.89 / -134 | 0.55 / -142 | 1.8 MHz, 46 deg |
| Rz 20 k, Cc 12 pF | tt, 115 uA | | 1.17 / -129 | 0.74 / -142 | 2.7 MHz, ~45 deg |
| | ss 125 C, 20 uA | 0.68 / -129 (0.5 MHz: 1.51 / -135) | | | 0.75 MHz, ~48 deg |
| no Ct, Rz 40 k, Cc 6 pF (first cut, undegenerated pair at 9 uA) | tt, 20 uA | 1.83 / -126 | 0.97 / -134 | 0.58 / -146 | 1.9 MHz, 46 deg |
| | tt, 115 uA | 3.55 / -118 | 1.84 / -128 | 1.08 / -149 | 4.3 MHz, ~30 deg |
| | ss 125 C, 20 uA | 1.22 / -127 | | | 1.2 MHz, ~52 deg |
| | ff -40 C, 115 uA | | 2.06 / -125 | | ~4.5 MHz, ~30 deg (extrapolated) |
| **degenerated pair at 36 uA, Rz 27 k, Cc 9 pF (this design)** | tt, 20 uA | 1.05 / -127 | 0.61 / -130 | 0.48 / -132 | **1.05 MHz, 53 deg** |
| | tt, 115 uA | 2.25 / -121 | 1.19 / -129 | 0.76 / -144 | **2.6 MHz, ~45 deg** |
| | ss 125 C, 20 uA | 0.77 / -125 (0.5 MHz: 1.62 / -129) | | | **0.85 MHz, ~54 deg** |
| | ff -40 C, 115 uA | | 1.25 / -128 | 0.80 / -143 | **2.9 MHz, ~44 deg** |

(|L| / phase of L.) The divider lead (Ct) raised the gain x3.6 above 1 MHz, pushing the
crossover to where the sampled pump (40 MHz charge packets) adds phase and where the
injection itself aliases (at 8 MHz the measured |L| rises again, 0.64): it was taken out. The
crossover spreads with the load and corner (gm_s and Gm_A grow with the current; near the
knee, at light load, Gm_A is smaller): 1.2-4.5 MHz in the first cut, whose full-load phase
margin was only ~30 deg (above ~3 MHz the pole of Rz with Ms's gate capacitance, ~0.8 pF,
takes 40 deg), 0.85-2.9 MHz and 44-54 deg in this design. The reservoir trades the same way:
with 64.5 pF (the pump's present 10 footprints) every crossover halves. Issue 16's second
step measures it on the extracted lift and sets the reservoir between 5 and 10 footprints on
the droop and the phase margin.

**On the extracted blocks the first cut oscillated.** With pctl1, cp5 and ldo45 extracted
(bench/pctl_rail.sp on build/spice_pex), the first cut (non-degenerated
pair, 18 uA, Rz 40 k, Cc 6 pF; the "first cut" rows) settled into a 2 MHz limit cycle at ff -40 C 1.98 V and 100 uA:
vp 70 mV p-p, vout 15.4 mV p-p. The wiring of o to the 40 Ms gates adds to C_gs, and the
full-load crossover (~4.5 MHz) had only ~30 deg to lose. Variants on the extracted set (ff -40 C,
100 uA, vout p-p): Rz 20 k / Cc 6 pF 11.3 mV (the zero moves up with Rz: worse); Rz 30 k /
Cc 9 pF 0.48 mV; Rz 20 k / Cc 12 pF 0.53 mV, but its slower integrator let vp reach 5.63-5.76 V
at start-up (ss 125 C, fs 125 C), and on the schematic its droop at ss 125 C reached 4.73 V:
the OTA winds up while the soft-start reference is below the pair's input range (~0.7 V) and
must slew back. The design keeps the lower high-frequency gain
and gets the speed back from the tail: **degenerated pair at 36 uA, Rz 27 k, Cc 9 pF**:
gm_eff*Rz = 3.5 (5.1 before), zero 1/(2 pi Rz Cc) = 0.65 MHz as before, slew 4 V/us and kick
1 V (2.1 V/us and 0.72 V before). Its price: the OTA's DC gain falls to 40, so vp sits up to
175 mV above vp_set where Ms must be nearly off (fs 125 C, 5 uA: 5.28 V) (10.7).

### 10.5 Interaction with the LDO, ripple, and the reservoir it needs

- The LDO draws its load from vp like a current sink; the two loops couple only through the
  load current. A 5 -> 100 uA step at the LDO's output is a 95 uA step on vp, which the pump
  loop answers within ~1/(2 pi f_c): vp droops by about dI/(2 pi f_c C_vp) = 95 uA /
  (2 pi * 0.85 MHz * 32 pF) = 0.56 V at the light-load crossover of ss 125 C (measured: 0.33 V,
  vp 4.78 V; the crossover rises as the load does), against the 0.33 V between vp_set and the
  worst vout + dropout (4.5 + 0.27 V, ss 125 C). That droop, not the ripple, sets the
  reservoir: 5 stacked footprints (32 pF, 0.009 mm2) hold it with nothing to spare at
  ss 125 C (10 mV); vpres1 (9 footprints) is not needed, and the second step chooses between
  5 and 7 footprints on the extracted lift. Since f_c scales as 1/C_vp, the droop in volts hardly depends
  on C_vp; the reservoir buys phase margin, not droop.
- Ripple: the pump delivers charge in 40 MHz packets through the pfets' on-resistance; vp
  carries 1.4-2.3 mV p-p (10.7; 76-106 mV with the bursts), the LDO rejects >= 36 dB at
  20-40 MHz: vout moves 0.03-0.5 mV p-p. Nothing moves at the 1-4 MHz where the LDO rejects only
  11 dB, since nothing bursts.
- The loop's crossover (1-4 MHz) sits in the LDO's PSRR dip (docs/hand_ldo.md section 7), but
  only disturbances within the pump loop's bandwidth reach vp there, and those are the load
  steps above.

### 10.6 Start-up and the soft start

While VIN ramps, Cc (to vdd) holds o at VIN and Ms off; the bias comes up with VIN; the pair
sees tap ~ 0 and its reference ~ 0, both off. When the reference passes ~0.7 V, M2 conducts,
o falls and the pump starts; from then on vp follows the reference times vp_set/vref. No
start-up default circuit is needed (the burst comparator needed one, section 8).

Without a soft start the reference was vref itself, and two things went wrong (rail bench,
32 pF, scratch runs):
- the bandgap overshoots at start-up, vref peaks at 1.21-1.32 V (up to 10 % high) between 7
  and 12 us; the burst rail reached 4.5 V after that peak, the faster linear rail during it,
  and vout follows vref: **4.72 V at ff -40 C 1.98 V**;
- vref rises faster than the pump can follow, the OTA saturates with o at its floor, and when
  vp arrives o must slew back (3 V/us into Cc): **vp peaked at 5.3-6.0 V**.

The soft start filters the loop's reference: **Rss 1 Mohm (res_high_po, 18 x 60.35 um) into
Css 3.4 pF (4 nfet W10/L10 gates), tau = 3.4 us**. vp then rises at most
vp_set/tau = 1.5 V/us, well inside the pump's 4-8 V/us, so the loop tracks without
saturating, and the bandgap's overshoot reaches vp (and through the LDO's headroom, vout)
filtered and late. Start-up grows by ~1 tau (16-25 us, limit 50 us). The LDO keeps the raw
vref (its reference is not delayed; it only waits for vp).

| (32 pF, rail bench, worst of six points) | first cut, no soft start | first cut, soft start | **this design** |
|---|---|---|---|
| vout start-up peak | 4.716 V (ff -40) | 4.524 V (sf -40) | **4.523 V** (sf -40) |
| vp start-up peak | 6.01 V (tt) | 5.21 V (ss -40) | **5.40 V** (ss -40) |
| t_startup | 8.0-21.5 us | 16.0-25.1 us | **16.1-25.4 us** |

The tail current was also tried at half (9 uA, first cut): the loop's crossover drops x0.7
and its phase margin rises ~10 deg at full load, but the OTA's slew and proportional kick
halve: the 5 -> 100 uA step took vp to 4.74 V at ss 125 C (4.82 with 18 uA), and the start-up
vp peak came back (5.74 V). That is why the final design raises the tail (36 uA) and
degenerates the pair instead of lowering the gain through the tail (10.4).

### 10.7 Rail results

bench/pctl_rail.sp: bgr, pumpctl, clkdrv on vdrv, pump, LDO; load 5 uA, 100 uA from 30 to
40 us, 5 uA after; windows of 2 us (28-30, 38-40, 48-50 us). Figures of the final design, run
in session 10 on the bench as it was then (the pump's own reservoir, an abrupt release step).
Since session 11 the bench has vpres in place of the pump's reservoir and a 100 ns release
edge, and `make rail-compare` (CI, at tt) holds lift_tran's ripple_pp and overshoot figures to
it (scripts/rail_compare.tcl).

**Post-layout**: extracted pctl1, cp5 (with its 10 reservoir footprints, 64.5 pF) and ldo45,
schematic bgr and clkdrv (build/spice_pex, `make pex-netlists`, then run.tcl -bench pctl_rail
-netlists build/spice_pex):

| point | vout (5 uA) | vout p-p 5 / 100 uA | vp 5 / 100 uA | vp p-p (5 uA) | vout peak: start-up / release | vp: start-up peak / step min / release peak | t_startup |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 4.5011 V | 0.04 / 0.09 mV | 5.123 / 5.105 V | 1.0 mV | 4.519 / 4.585 V | 5.476 / 4.860 / 5.327 V | 17.8 us |
| ss 125 C 1.62 V | 4.4741 | 0.04 / 0.06 | 5.112 / 5.080 | 1.4 | 4.487 / 4.588 | 5.423 / 4.799 / 5.342 | 20.9 |
| ff -40 C 1.98 V | 4.4925 | 0.04 / 0.53 | 5.109 / 5.094 | 1.1 | 4.509 / 4.557 | 5.219 / 4.868 / 5.302 | 16.4 |
| sf -40 C 1.62 V | 4.4784 | 0.03 / 2.98* | 5.086 / 5.055 | 1.6 | 4.521 / 4.549 | 5.223 / 4.852 / 5.336 | 24.0 |
| fs 125 C 1.98 V | 4.4629 | 0.33 / 0.14 | 5.275 / 5.097 | 1.5 | 4.511 / 4.569 | 5.386 / 4.906 / 5.422 | 17.3 |
| ss -40 C 1.62 V | 4.4937 | 0.01 / 0.14 | 5.099 / 5.080 | 1.4 | 4.490 / 4.564 | 5.491 / 4.852 / 5.316 | 26.7 |

\* sf -40 C at 100 uA: vout still falls 1.6 mV/us 8 us after the 5 -> 100 uA step (the LDO's
slow load-step tail; the 40 MHz ripple is ~50 uV there): a settling window, not ripple. The
ripple_pp row of the second step takes its window at a steady load.

- The vout release peaks (4.55-4.59 V) are mostly the extracted LDO's own load-release
  overshoot (the schematic LDO gave 4.52-4.55 V with the same vp): the overshoot row of the
  second step (<= 4.59 V) will be tight at tt and ss 125 C; vp's release peak (5.3-5.4 V)
  adds to it through the LDO's 11 dB at ~1 MHz.
- fs 125 C at 5 uA: vp 5.28 V, the OTA's finite gain (10.4) with Ms nearly off.
- Against the burst rail (docs/signoff.md, extracted lift): vp p-p 76-106 mV -> 1.0-1.6 mV,
  vout p-p 10.3-27.1 mV -> <= 0.53 mV, start-up vout peaks 4.51-4.64 V -> <= 4.521 V, vp
  start-up peaks up to 5.63 V -> <= 5.49 V, without vpres (9 footprints).

**Schematic, reservoir cut to 5 footprints (32 pF)**, the second step's target (scratch
copy of the pump netlist):

| point | vout (5 uA) | vout p-p 5 / 100 uA | vp 5 / 100 uA | vp p-p (5 uA) | vout peak: start-up / release | vp: start-up peak / step min / release peak | t_startup |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 4.5011 V | 0.04 / 0.12 mV | 5.117 / 5.100 V | 1.4 mV | 4.520 / 4.552 V | 5.234 / 4.838 / 5.322 V | 17.5 us |
| ff -40 C 1.98 V | 4.4925 | 0.04 / 0.48 | 5.103 / 5.089 | 1.7 | 4.510 / 4.531 | 5.103 / 4.855 / 5.296 | 16.1 |
| sf -40 C 1.62 V | 4.4784 | 0.03 / 3.03* | 5.081 / 5.047 | 2.0 | 4.523 / 4.522 | 5.086 / 4.849 / 5.344 | 23.2 |
| ss 125 C 1.62 V | 4.4741 | 0.05 / 0.09 | 5.106 / 5.075 | 1.7 | 4.489 / 4.545 | 5.380 / 4.780 / 5.338 | 20.6 |
| fs 125 C 1.98 V | 4.4628 | 0.34 / 0.16 | 5.259 / 5.091 | 2.2 | 4.513 / 4.527 | 5.281 / 4.876 / 5.409 | 17.1 |
| ss -40 C 1.62 V | 4.4937 | 0.00 / 0.19 | 5.094 / 5.075 | 1.9 | 4.499 / 4.536 | 5.403 / 4.844 / 5.320 | 25.4 |
Halving the reservoir doubles vp's ripple (still ~2 mV) and deepens the step droop by
~20-30 mV (ss 125 C: 4.78 V, 10 mV above the 4.77 V the LDO needs there at 100 uA; vout's
step minimum, 4.41 V, is the LDO's own and the same with either reservoir); the vout figures
hardly move.

The first cut (non-degenerated pair, Rz 40 k, Cc 6 pF) gave within a few mV the same
schematic figures as these, and oscillated on the extracted set (10.4).

### 10.8 In lift (issue 16, second step, session 11)

**What changed.** lift's netlist (spice/lift.sp.tpl) takes `Xctl vp vref vdrv vin vss pumpctl`
and `Xclk clk vin phi1 phi2 vdrv vss clkdrv`: the clock driver's supply is the regulator's
output, its enable is vin. The burst comparator pumpreg (preg1) is removed with its template,
sizing, generator, bench and the 14 leaves only it used. The reservoirs are cut:

| step | vp reservoir (stacked 40 x 40 footprints) | footprint area | worst vout p-p | worst vp p-p | run |
|---|---|---|---|---|---|
| burst comparator (until session 10) | pump 10 + vpres1 9 = 19 (122.5 pF) | 0.0335 mm2 | 10.3-27.1 mV | 76-106 mV | docs/signoff.md of session 9, whole extracted lift |
| linear loop, the pump's own reservoir | pump 10 (64.5 pF) | 0.0176 mm2 | 0.53 mV | 1.6 mV | 10.7, extracted pctl1 + cp5 + ldo45, rail bench |
| linear loop, half the reservoir | 5 (32 pF) | 0.0088 mm2 | 0.48 mV | 2.2 mV | 10.7, schematic rail bench |
| **lift, this design** | **vpres1 5 (32 pF), the pump none** | **0.0088 mm2** | **0.38 mV** | **1.5 mV at 0 uA, 13.7 mV at 100 uA** | schematic lift_tran, five points below (vp p-p at the three CI points) |

(The rail bench rows' vp p-p is at 5 uA; at 100 uA the pump's 40 MHz charge packets into 32 pF
give 11-14 mV, which the LDO rejects at 40 MHz: vout p-p stays <= 0.38 mV. The 0.48-0.53 mV of
the rail rows leave out the sf -40 C load-step tail, 10.7's footnote; lift_tran's window sits
at a steady load.) The pump keeps no reservoir
of its own (`rung::size_pump -cres_fp 0`, the default): the one reservoir is vpres1 over the
bandgap's rows, which costs no area; the pump loses its 5 reservoir columns (430.58 -> 222.58
um). lift goes from 0.1908 to 0.1764 mm2 (docs/area.md).

**Schematic lift_tran at the five points** (`tclsh bench/run.tcl -bench lift_tran ...` on
build/spice, 2026-12-17, working tree of session 11 before its first commit; the release at
100 uA is 100 -> 5 uA in 100 ns at 50 us):

| point | load | vout | ripple_pp | t_startup | vp_avg | vp peak | vout peak: start-up / release |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 0 / 100 uA | 4.5015 / 4.4975 V | 0.037 / 0.096 mV | 17.6 / 17.5 us | 5.120 / 5.100 V | 5.21 / 5.50 V | 4.520 / 4.517, 4.542 V |
| ss 125 C 1.62 V | 0 / 100 uA | 4.4749 / 4.4677 | 0.056 / 0.121 | 20.6 / 22.2 | 5.113 / 5.076 | 5.37 / 5.39 | 4.490 / **4.705**, 4.538 |
| ff -40 C 1.98 V | 0 / 100 uA | 4.4928 / 4.4901 | 0.043 / 0.098 | 16.2 / 16.0 | 5.106 / 5.088 | 5.11 / 5.29 | 4.510 / 4.508, 4.519 |
| sf -40 C 1.62 V | 0 / 100 uA | 4.4787 / 4.4761 | 0.032 / 0.189 | 23.2 / 27.1 | 5.083 / 5.041 | 5.10 / 5.33 | 4.524 / **4.677**, 4.507 |
| fs 125 C 1.98 V | 0 / 100 uA | 4.4640 / 4.4563 | 0.343 / 0.379 | 17.1 / 17.1 | 5.315 / 5.092 | 5.34 / 5.41 | 4.513 / 4.507, 4.521 |

**On the whole extracted lift** (`make pex-netlists-lift`, then `tclsh scripts/signoff.tcl -tag
signoff -netlists build/spice_pex_lift -jobs 4 -points "tt_27_1.8 ss_125_1.62 ff_-40_1.98
sf_-40_1.62 fs_125_1.98"`, 2026-12-17, the working tree committed as this session's first
commit; docs/signoff.md has the table and the rail detail): vout p-p in the settled window
0.055-0.505 mV (fs 125 C at 100 uA the largest), vp p-p 2.1-3.2 mV at 0 uA and 7.7-28.8 mV at
100 uA, start-up to 99 % 15.8-34.5 us, the release peaks 4.537-4.579 V (tt 4.575 V and ss
4.579 V: the extracted LDO's own release overshoot, 11-15 mV below the limit; issue 28 takes up
the LDO's ringing), the start-up peaks 4.49-4.52 V except at VIN 1.62 V and 100 uA: **4.711 V**
(ss 125 C) and **4.662 V** (sf -40 C); ss -40 C 1.62 V, outside the five points, gave
**4.731 V** (the unplanted run of the pump-cap fault, below). Every brief row passes on it
except the area. The pump-cap-quarter fault is caught on this set too: vout 4.014 V at ss
-40 C 1.62 V, 100 uA, against 4.490 V unplanted (`tclsh faults/run.tcl -files
faults/pex_pumpcap_quarter.tcl -netlists build/spice_pex_lift -points ss_-40_1.62`); in CI
every planted fault was caught (`make faults`, part of `make test`).

**The start-up overshoot at VIN 1.62 V and 100 uA** (the rail bench of 10.7 started at 5 uA
and did not show it). Waveform at ss 125 C (schematic, the same run with vout, vp, vref, vdrv
and the LDO's fb and pg written out):
- the bandgap is slow to start at ss 125 C: vref passes 1 V only at 11 us;
- from 12.5 us the pump runs at full drive (vdrv = 1.57-1.62 V, at VIN) and vp rises at about
  0.35 V/us; the LDO is in dropout, its pass gate pg at 0.15-0.5 V, vout = vp - 0.35 V;
- at 22.4 us vout passes 4.49 V (vp 4.80 V); pg needs about 1 us to rise to 3.3 V, and vout
  follows vp up to **4.70 V** at 23.2 us; as the pass device closes, vp's load drops and vp
  jumps 5.02 -> 5.34 V, then settles.

The pump cannot follow the soft start here: at 100 uA it delivers about 45 uA more than the
load and the LDO, into vp's 32 pF plus the LDO's output capacitance (the LDO passes vp's rise
to vout in dropout). The overshoot is the LDO's recovery from dropout while vp still rises
at the pump's full-drive rate. Slower RC soft starts were run (schematic lift_tran at 100 uA,
scratch netlists with only Rss and Css changed, 2026-12-17):

| soft start | window | ss 125 C 1.62 V: start-up peak / vout / vp_avg / t_startup | sf -40 C 1.62 V: start-up peak / vout / vp_avg / t_startup |
|---|---|---|---|
| Rss 1 Mohm, Css 3.4 pF (tau 3.4 us, this design) | 48-50 us | **4.705** / 4.4677 / 5.076 V / 22.2 us | **4.677** / 4.4761 / 5.041 / 27.1 |
| Rss 1.5 Mohm, Css 5 pF (7.6 us) | 48-50 us | 4.557 / 4.4554 / 5.043 / 27.4 | **4.622** / 4.4709 / 5.014 / 29.0 |
| Rss 2 Mohm, Css 5 pF (10 us) | 48-50 us | 4.542 / 4.4448 / 4.979 / 32.7 | 4.589 / 4.4652 / 4.952 / 32.9 |
| Rss 2 Mohm, Css 6.7 pF (13.4 us) | 78-80 us | 4.500 / **4.4140** / 4.996 / 39.3 | 4.564 / 4.4369 / 4.986 / 38.5 |
| Rss 2.6 Mohm, Css 5 pF (13.1 us) | 78-80 us | - | 4.567 / 4.4466 / 4.996 / 38.2 |

A third try replaced Rss by a current-limited PMOS (pfet_01v8 W 0.42 um, gate at vss, source
and body at vref, drain on vrs; Css 3.4 pF), a ramp of about 0.3 V/us in vp that ends at vref
through the device's triode region (schematic, 100 uA, window 48-50 us):
- L = 10 um: ss 125 C 4.643 V start-up peak (vout 4.4616 V, t_startup 28.7 us); ff -40 C
  1.98 V **4.660 V** (4.508 V with the RC); sf -40 C 1.62 V did not start (vp 3.64 V at 50 us:
  the slow pfet's current sets the ramp, and at sf it is a fraction of the design value);
- L = 16 um: ss 4.533 V but vp 4.93 V and vout 4.423 V in the window; sf did not start.
A ramp set by a MOS current follows the corner, and a slower ramp near the exit did not stop
the LDO's overshoot at ff.

A slow RC takes the peak under 4.59 V only at a tau where vp's exponential tail is still
0.1 V short of its final value 60 us after the reference starts, and the LDO, near dropout at
ss 125 C and 100 uA, loses 50 mV of vout with it (4.414 V against the 4.41 V limit). No RC
value serves both. What would: a reference ramp that ends crisply (a constant-current ramp
clamped at vref), so that the pump has caught up before vp reaches the LDO's exit point, or
an LDO that leaves dropout without the 1 us gate swing (a clamp on its pass gate, or its own
soft start). Both belong to issue 29 item 3 (a soft start that holds, vout's start-up peak
<= 4.59 V at every point); the overshoot row is on spec/unmet.txt at ss_125_1.62 and
sf_-40_1.62 under issue 29 until then.
