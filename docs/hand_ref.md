# Hand analysis: bandgap reference (`bgr`) and pump regulator (`pumpreg`)

Files: `spice/bgr.sp.tpl`, `tcl/rung/size_bgr.tcl`, benches `bench/bgr.sp`, `bench/bgr_mc.sp`.
The pump regulator `pumpreg` (a burst comparator) was removed in issue 16 with its files
(`spice/pumpreg.sp.tpl`, `tcl/rung/size_pumpreg.tcl`, `bench/pumpreg.sp`, git history before
session 11); its sections below are kept as that design's record. lift's pump regulator is now
`pumpctl`, docs/hand_pump.md section 10.
All numbers below were measured with ngspice-45 on `libs.tech/combined/sky130.lib.spice` at
the named corner unless marked "hand". Both blocks run from VIN = 1.62..1.98 V with 1.8 V
devices only; the only node above VIN is the divider top (vp <= 5.5 V) on poly resistors
and one MiM capacitor, so no MOS gate oxide sees more than VIN.

## 1. Bandgap core

Topology: three matched PMOS branches (pfet_01v8_lvt W8/L8 x2, one "unit"). Q1 = 1 PNP,
R1 + Q2 = R1 + 8 PNP (N = 8, common centroid 3x3 in layout), an error amplifier forces
va = vb, so

    I = VT ln N / R1,     vbg = VBE3 + (R2/R1) VT ln N.

* Why lvt PMOS: pfet_01v8 measured |Vt| = 1.04 V at W5/L4 (tt; Id = 2.5 nA at Vsg = 0.8 V),
  which leaves no headroom at VIN = 1.62 V. pfet_01v8_lvt: |Vt| = 0.44 V, Vdsat = 0.18 V at 2 uA.
* Why the W0p68L0p68 PNP and not W3p40L3p40: the output noise of the first core version was
  dominated by the PNP 1/f term. The model's base-current 1/f is kf*Ib^af with af = 1.30
  (W3p40) versus af = 1.61 (W0p68), same kf; at Ib ~ 0.1 uA this is a ~10x lower noise
  current for W0p68 (Ib^0.3 = 0.008). This is a model-based choice (no silicon data here).
  Switching the PNP cut the inoise from 30e-3 to 11.7e-3 (same core). ikf = 33 uA >> 2 uA.
* I = 2 uA (measured 1.96 uA at tt 27 C): R1 = 25.85 mV * ln 8 / 2 uA = 26.9 kohm
  -> res_high_po W=1, L = (R1 - 345.8/1.156)/300 - 0.247 = 88.4 um.
  high_po (300 ohm/sq) instead of xhigh_po for R1/R2: mismatch sigma 2.06 %/sqrt(WL) vs
  4.64 %/sqrt(WL), for the same R high_po is 5.8x better matched at equal width.
* R2/R1 = -dVBE/dT / ((k/q) ln N). Measured VBE of the W0p68 at 2 uA: 0.8632 / 0.7619 /
  0.6023 V at -40 / 27 / 125 C (mean slope -1.58 mV/K). Used value -1.44 mV/K (`dvbe_dt`):
  calibrated on the full circuit by sweeping R2 (trim codes -10/0/+10) so that the tt curve
  is centred over -40..125 C (mirror Vds difference va/vb vs vbg, resistor TC, curvature).
  Ratio = 8.04, R2 = 216 kohm, L = 719 um.
* Error amplifier: lvt PMOS pair W20/L8 x4 (gm = 16.4 uS at 1 uA each), tail = 1 unit;
  NMOS mirror load nfet W8/L20 x4 with 80 kohm source degeneration (res_high_po W1 L266).
  The amplifier output o1 drives Mn3 (matched to Mn1 at 2x current: W8/L20 x8, 40 kohm) whose
  drain current is mirrored by the diode Mpd (1 unit) to pg. The PMOS-input amplifier
  cannot drive pg directly: pg sits at VDD - 0.7 V, above the pair's tail (va + 0.5 V), and
  the first version lost regulation above 50 C for that reason.
* Degeneration: loads without it gave 0.46 mVrms (old W2/L4) and then 30e-3 inoise; with
  (1 + gm Rn) ~ 3 the load noise drops below the pair's own. Rn is high_po: a short
  xhigh_po (L = 40) produced a false operating point in one MC run (sn2 = 1.5e8 V):
  its voltage-coefficient term bp2 < 0 makes the body resistance negative at large |V|.
* Compensation: dominant pole at o1 with Co = nfet MOS cap W20/L20 x3 (~10 pF, o1 ~0.8 V
  so the channel is inverted); second pole at pg (1/gm_pd with ~10 pF of PMOS gates).
  Line step 150 mV in 10 ns: dip -15 mV, overshoot +2 mV, settled in ~5 us (PM ~ 55-60 deg).
* Headroom: tail of the pair sits at va + Vsg_lvt (1.35 V at tt). Worst measured: sf/-40 C/1.62 V
  1.2087 V (-1.0 % vs tt), ss/125/1.62 vs 1.77 V: +2.8 mV.

## 2. Start-up and fast start

* Start-up: Ms1 (4 units, gate pg) against Ms2 (nfet W0.5/L20, gate pg, with drain/source
  area so its nodes have junction capacitance). Ms2 is strong when the core is off
  (pg ~ VDD) and ~1 uA in operation (pg = VDD - 0.5..0.7 V), while Ms1 then supplies up to
  8 uA, so x = VDD - 25 mV, y = 0. While the core carries less than ~1/8 of its current,
  x is low, the inverter (lvt W1/L1 vs nfet W0.42/L4, threshold ~1 V) sets y high and Mst
  (nfet W0.42/L2) pulls pg down (all branches on).
  Tried and dropped: (a) Mst pulling o1 up: o1 was overcharged while VIN was still too low
  for the core (10 us ramp, ff -40 C), vref overshot to 1.49 V (+24 %); (b) a 4-stack
  nfet pull-down with gate at VDD: its floating internal nodes gave numerical spikes of
  7..10 V in the oxide scan; (c) presetting o1 to n1 or to x during start-up: no gain, or
  a relaxation oscillation at ff -40 C.
* Start-up kick Mk (added in session 4, 3 x nfet W0.42/L2, drain vdd, gate y, source o1).
  Why: at sf -40 C 1.62 V the start-up settles at pg = 0.90 V, y = 0.59 V, where the core
  carries ~1/8 of its current and the amplifier tail the same; o1 must slew 0.65 V into
  Co (3 x nfet W20/L20, ~10 pF) on that tail current, which took ~50 us (bgr bench: vref
  still 0.25 V low at 60 us; whole lift 52.6 us to 99 %, the sign-off FAIL). Mk sources
  current into o1 only while y is high; in operation y = 0 and Mk is off (Vgs = -o1), and
  vref at the operating point is unchanged to 0.01 mV at every corner checked. Measured
  (bench/bgr.sp, 99 % of vref): sf -40/1.62 18.8 us (was > 60), ss -40/1.62 28.9 us (> 60),
  tt 27/1.8 20.6 us (26.2). Alternatives measured: Co 3 -> 2 units (loop phase margin
  40 -> 18 deg, dropped), Ms1 8 -> 4 (sf -40: 55 us, not enough), Ms1 -> 2 (start-up never
  releases at ff -40 1.98: vref +60 mV), a PMOS kick gated by x (x sags at fs 125 C:
  vref +25 mV). Cost: start-up overshoot of vref (1 us VIN ramp) 1.24 -> up to 1.30 V
  (fs -40 1.98), i.e. VOUT up to ~4.9 V for a few us; every gate stays far below the
  5.5 V limit (oxide scan), and lift_tran now reports vout_peak.
* Filter Cf = 40 pF charged by the 2 uA output branch would take 24 us and then 4.6*RC =
  1.5 ms to 99 %. Fast start: a timer (Mt1 lvt W0.42/L20, ~53 nA from pg, into Ct = 0.93 pF)
  and two inverters give en; while en is low an 8x replica of the output branch (Mr 8 units,
  R2/8, 8 PNP) charges Cf directly through XSw, bypassing Rf. t = Ct*0.9 V / 53 nA ~ 40 us
  (hand); measured en flips at 49 / 57 / 46 us (tt / ss / ff, 1 us ramp). XSu (pull-up of
  the replica gate) is weak (lvt W0.42/L20) so XSw opens before the replica current stops;
  with L8 the switch-off dumped -18 mV on vref at ff/125 C.
* Measured, bench/bgr.sp through bench/run.tcl (99 % of the op value, time after VIN
  reaches its final value), VIN ramp 1 us: tt 25.4 us, ss/125/1.62 40.9 us, ff/-40/1.98
  22.6 us, sf 31.3, fs 24.6, tt/1.62 V 34.2, ff/125 25.0, fs/125/1.62 33.4 us.
  VIN ramp 10 us: tt 23.9, ss 39.1, ff 20.9 us. Overshoot max 1.255 V (+2.8 %, ss).
  vref(60 us) - vref(op) <= 1 mV at the CI corners (-6.9 mV ff/125/1.98).
  **ss/-40 C/1.62 V (not a CI corner) does not reach 99 % within 60 us**: the core rests in a
  low-current state while the amplifier (tail ~0.1 uA) slews Co; see "left" in the report.
  Oxide scan (run.tcl): max |V| over all MOS = VIN (1.98 V at ff).

## 3. Noise (100 Hz..100 kHz) and output filter

* Unfiltered vbg, tt: 160 uVrms; 1.04 uV/rtHz at 100 Hz, 0.50 uV/rtHz white (10 kHz).
  Largest contributions: M2 (mirror), Ma/Mb (pair, mostly thermal), R1, Mn1/Mn2.
* Budget 30 uVrms needs fc ~ 500 Hz (hand): white 0.50u*sqrt(pi/2*500) = 14 uV;
  1/f: K = (1.04^2-0.5^2)e-12*100 = 0.83e-10 V^2, K ln(500/100) -> 11.6 uV;
  Rf thermal 4kT Rf fc (pi/2 - atan(100/500)) -> 9.5 uV; sum 20.5 uV.
  Large C, small R keeps the Rf term low: Cf = 40 pF = cap_mim_m3_1 + cap_mim_m3_2 stacked,
  99.85 x 99.85 um each (one ~100x100 um footprint).
* Rf = 7.96 Mohm = res_high_po W0.35 L8650 (fits under the Cf footprint; an xhigh_po Rf
  ran away to 1e9 V in one ss start-up transient, same model term as below).
* Measured vref_noise: tt 20.1, ss 22.1, ff 18.1, sf 20.8, fs 19.7 uVrms.

## 4. Accuracy, supply current

| corner | vref [V] | I(VIN) [uA] |
|---|---|---|
| tt 27 C 1.8 V | 1.22144 | 10.7 |
| ss 125 C 1.62 V | 1.22110 | 13.1 |
| ff -40 C 1.98 V | 1.21445 | 9.6 |
| sf / fs 27 C 1.8 V | 1.21821 / 1.22303 | 10.4 / 10.9 |
| ff 125 C 1.98 V | 1.22139 | 14.3 |

CI corners: 1.2179 V +-0.29 %. All 15 op points tried (tt/ss/ff/sf/fs, -40/27/125 C,
1.62/1.98 V): 1.2087..1.2243 V = +-0.64 %. tt: 1.2151/1.2214/1.2223 V at -40/27/125 C.
Typical value for design.tcl: **vref_nom = 1.2214 V** (1.2 V would need a divided output).
Fast-start replica adds 16 uA only during the first 46..57 us.

Mismatch MC (bench/bgr_mc.sp, tt_mm, setseed 4242, 60 runs, 9 s): mean 1.2211 V,
sigma 10.4 mV = 0.85 %, max |dev| 31 mV (30-run draws of earlier netlists: 6.6..8.5 mV). Hand: pair sigma(Vt) = 10.9 mV/sqrt(160) = 0.86 mV
per device, 1.22 mV differential, times R2/R1 = 8.0 -> 9.8 mV; the pair dominates.
3 sigma = 2.5 % on vref alone: +-2 % on VOUT is NOT met without trim.

Trim: `rung::size_bgr -r2_trim <code>`, R2 * (1 + 0.005 code), code -20..+20, i.e. a tap
on a segmented R2. Measured step 2.28 mV (0.19 %) at tt; code -15/+15 gave 1.1873/1.2556 V,
so -20..+20 spans about +-45 mV = +-4.3 sigma. After a room-temperature trim the quantisation is
+-1.1 mV; the residual is the TC tilt of a PTAT correction of a non-PTAT offset:
for a 3-sigma part (31 mV) about +10/-7 mV at 125/-40 C (hand: 31 mV * (T/300 K - 1)),
measured at code +15: 1.2556 / 1.2649 / 1.2407 (tt/ss125/ff-40). Trimmed 3-sigma vref:
~+-0.1 % + 0.8 % + corners 0.3 % = +-1.2 %, inside +-2 % (leaves ~0.8 % for the LDO).

## 5. Pump regulator

* Divider: Rtot = vp_set / 2.2 uA = 2.32 Mohm (2.2 uA at 5.1 V, 2.4 uA at 5.5 V <= 3 uA),
  res_high_po W0.35 (Rt L1926, Rb L592, laid out as equal segments; poly on field oxide,
  no MOS oxide at vp). Not xhigh_po: a false op (tap = 2772 V) at sf, same model term as above.
  vp_rise = vref (Rt + Rb0)/Rb0 = vp_set. Hysteresis: Rh (high_po, L3.9, ~4.3 kohm incl.
  Ron 300 ohm of XMh nfet W4/L0.15) is shorted while en is HIGH;
  dvp = (vp_set - vref) Rh/Rb = 30 mV (hand); measured 31..32 mV.
* Compensated divider Ct = 100 fF (vp-tap), Cb = Ct*Rt/Rb - 20 fF = 303 fF: without it the tap
  RC (Rt||Rb ~ 420 kohm x ~60 fF) cost ~50 ns and the delay was 108 ns.
* Comparator: NMOS pair nfet W2/L0.5 x2 (input CM 1.22 V, PMOS pair would need 1.85 V),
  lvt PMOS mirror W1/L1, PMOS CS second stage lvt W2/L1 with nfet current-source load,
  two inverters -> en. Bias 1.5 uA/branch from res_high_po (VIN - Vgs)/Rbias (Rbias 713 kohm); 4.5 uA (Rbias
  237 kohm, 6 segments) since session 6, for the burst loop's speed (docs/hand_pump.md section 9).
  Offset hand: 3.36 mV/sqrt(1) per device -> 2.4 mV pair x vp/vref (4.2) = 10 mV sigma at vp.
* Start-up default: while vref < ~0.5 V an inverter (pfet_01v8 W1/L1, nfet W0.42/L4) on vref
  pulls o low -> en HIGH. Measured with the real bgr: en follows VIN from VIN = 0.72 V (tt) /
  0.53 V (ss) / 0.87 V (ff) upwards (10 us ramp; en crosses 0.5 V rising at those VIN); en never drops while vp < trip.
  Extra load on vref: this inverter's two gates besides the pair gate.
* Measured (bench/pumpreg.sp, vref_nom = 1.2214 rendered; CI renders with design.tcl):
  vp_rise / vp_fall / hyst: tt 5.1065/5.0745/32.1 mV, ss 5.1065/5.0751/31.4 mV,
  ff 5.0752/5.0433/31.9 mV. Delay (>= 0.3 V vp step): off 10..11 ns, on 7..9 ns.
  vp_rise is 5.1 V * vref_actual/vref_nom plus the comparator's systematic offset (+6 mV).
  Current: divider 2.0 uA from vp; comparator ~5..6 uA from VIN (total with bgr 16.4 / 17.9 /
  16.2 uA tt/ss/ff, measured in the bench while en toggles).
* With design.tcl as is (vref_nom 1.2), run.tcl: vp_rise/vp_fall/hyst/delay_off tt
  5.196/5.163 V/32.6 mV/15 ns, ss 5.196/5.164/32.0/16 ns, ff 5.164/5.132/32.6/13 ns;
  sf, fs, ff/125, fs/125/1.62, ss/-40/1.62, tt/1.62 also ok; oxide max = VIN.
