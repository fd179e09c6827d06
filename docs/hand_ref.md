# Hand analysis: bandgap reference (`bgr`) and pump regulator (`pumpreg`)

Files: `spice/bgr.sp.tpl`, `tcl/rung/size_bgr.tcl`, `spice/pumpreg.sp.tpl`,
`tcl/rung/size_pumpreg.tcl`, benches `bench/bgr.sp`, `bench/bgr_mc.sp`, `bench/pumpreg.sp`.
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
* Compensation: dominant pole at o1 with Co = nfet MOS cap W20/L20 x2 (~6.7 pF, o1 ~0.8 V
  so the channel is inverted); second pole at pg (1/gm_pd with ~10 pF of PMOS gates).
  Line step 150 mV in 10 ns: dip -15 mV, overshoot +2 mV, settled in ~5 us (PM ~ 55-60 deg).
* Headroom: tail of the pair sits at va + Vsg_lvt (1.35 V at tt). Worst measured: sf/-40 C/1.62 V
  1.2087 V (-1.0 % vs tt), ss/125/1.62 vs 1.77 V: +2.8 mV.

## 2. Start-up and fast start

* Start-up: Ms1 (2 units, gate pg) against a 4-stack nfet W0.5/L20 (0.7 uA at tt, 1.3 uA at
  ff -40 C; W0.42/L20 hits a model bin with Pclm < 0 at ss/125 C, fatal). x stays low
  while the core carries < ~1/6 of its current; inverter (lvt W1/L1 vs nfet W0.42/L4,
  threshold ~1 V) -> y high -> Mst (nfet W0.42/L2) pulls pg down. A first version pulled o1
  up instead: o1 was overcharged while VIN was still too low for the core (10 us ramp, ff -40 C)
  and vref overshot to 1.49 V (+24 %); pulling pg does not store charge on Co.
  In operation x = VDD - 25 mV, y = 0, no static current beyond the 0.7 uA of the stack.
* Filter Cf = 40 pF charged by the 2 uA output branch would take 24 us and then 4.6*RC =
  1.5 ms to 99 %. Fast start: a timer (Mt1 lvt W0.42/L20, ~53 nA from pg, into Ct = 0.93 pF)
  and two inverters give en; while en is low an 8x replica of the output branch (Mr 8 units,
  R2/8, 8 PNP) charges Cf directly through XSw, bypassing Rf. t = Ct*0.9 V / 53 nA ~ 40 us
  (hand); measured: en flips at 46 / 55 / 42 us (tt / ss / ff, 1 us ramp). After that the residual replica error decays with RC.
* Measured (bench/bgr.sp, 99 % of the op value, time after VIN reaches its final value),
  VIN ramp 1 us / 10 us: tt 22.8 / 20.3 us, ss 37.8 / 36.4 us, ff 23.7 / 19.9 us,
  sf 23.3 / 21.0, fs 24.1 / 21.6. Overshoot max 1.2467 V (+2.1 %, ss). vref(60 us) - vref(op):
  -2.0 / -1.8 / -2.5 mV (tt/ss/ff), -4.4 mV (fs). Slowest part: the core can rest a few us
  in a low-current state while the amplifier (tail ~0.3 uA) slews o1 (see "left").

## 3. Noise (100 Hz..100 kHz) and output filter

* Unfiltered vbg, tt: 160 uVrms; 1.04 uV/rtHz at 100 Hz, 0.50 uV/rtHz white (10 kHz).
  Largest contributions: M2 (mirror), Ma/Mb (pair, mostly thermal), R1, Mn1/Mn2.
* Budget 30 uVrms needs fc ~ 500 Hz (hand): white 0.50u*sqrt(pi/2*500) = 14 uV;
  1/f: K = (1.04^2-0.5^2)e-12*100 = 0.83e-10 V^2, K ln(500/100) -> 11.6 uV;
  Rf thermal 4kT Rf fc (pi/2 - atan(100/500)) -> 9.5 uV; sum 20.5 uV.
  Large C, small R keeps the Rf term low: Cf = 40 pF = cap_mim_m3_1 + cap_mim_m3_2 stacked,
  99.85 x 99.85 um each (one ~100x100 um footprint); Rf = 7.96 Mohm = xhigh_po W0.5 L1767.
* Measured vref_noise: tt 18.3, ss 20.1, ff 16.7, sf 19.1, fs 17.9 uVrms.

## 4. Accuracy, supply current

| corner | vref [V] | I(VIN) [uA] |
|---|---|---|
| tt 27 C 1.8 V | 1.22144 | 10.7 |
| ss 125 C 1.62 V | 1.22109 | 13.1 |
| ff -40 C 1.98 V | 1.21445 | 9.3 |
| sf / fs 27 C 1.8 V | 1.21822 / 1.22303 | 10.7 |

CI corners: 1.2179 V +-0.29 %. All 15 op points tried (tt/ss/ff/sf/fs, -40/27/125 C,
1.62/1.98 V): 1.2087..1.2243 V = +-0.64 %. tt: 1.2151/1.2214/1.2223 V at -40/27/125 C.
Typical value for design.tcl: **vref_nom = 1.2214 V** (1.2 V would need a divided output).
Fast-start replica adds 16 uA only during the first 42..55 us.

Mismatch MC (bench/bgr_mc.sp, tt_mm, setseed 4242, 30 runs, 10 s): mean 1.2254 V,
sigma 8.5 mV = 0.70 %, max |dev| 18.5 mV (an earlier netlist draw: 8.0 mV). Hand: pair sigma(Vt) = 10.9 mV/sqrt(160) = 0.86 mV
per device, 1.22 mV differential, times R2/R1 = 8.0 -> 9.8 mV; the pair dominates.
3 sigma = 2.1 % on vref alone: +-2 % on VOUT is NOT met without trim.

Trim: `rung::size_bgr -r2_trim <code>`, R2 * (1 + 0.005 code), code -15..+15, i.e. a tap
on a segmented R2. Measured step 2.28 mV (0.19 %) at tt; range -34/+34 mV (code -15/+15:
1.1873/1.2556 V) = +-4 sigma. After a room-temperature trim the quantisation is
+-1.1 mV; the residual is the TC tilt of a PTAT correction of a non-PTAT offset:
for a 3-sigma part (25 mV) about +7.8/-5.2 mV at 125/-40 C (hand: 24 mV * (T/300 K - 1)),
measured at code +15: 1.2556 / 1.2649 / 1.2407 (tt/ss125/ff-40). Trimmed 3-sigma vref:
~+-0.1 % + 0.6 % + corners 0.3 %, inside +-2 %.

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
  two inverters -> en. Bias 1.5 uA/branch from res_high_po (VIN - Vgs)/Rbias (Rbias 713 kohm).
  Offset hand: 3.36 mV/sqrt(1) per device -> 2.4 mV pair x vp/vref (4.2) = 10 mV sigma at vp.
* Start-up default: while vref < ~0.5 V an inverter (pfet_01v8 W1/L1, nfet W0.42/L4) on vref
  pulls o low -> en HIGH. Measured with the real bgr: en follows VIN from VIN = 0.72 V (tt) /
  0.53 V (ss) / 0.87 V (ff) upwards (10 us ramp; en crosses 0.5 V rising at those VIN); en never drops while vp < trip.
  Extra load on vref: this inverter's two gates besides the pair gate.
* Measured (bench/pumpreg.sp, vref_nom = 1.2214 rendered; CI renders with design.tcl):
  vp_rise / vp_fall / hyst: tt 5.1017/5.0703/31.4 mV, ss 5.1012/5.0705/30.8 mV,
  ff 5.0687/5.0377/31.1 mV. Delay (0.3 V vp step): off 10..11 ns, on 7..9 ns.
  With design.tcl vref_nom = 1.2: vp_rise 5.19 (tt/ss) 5.16 (ff), i.e. scaled by 1.2214/1.2.
  Current: divider 2.0 uA from vp; comparator ~6 uA from VIN (total with bgr 16.4 / 18.0 /
  15.9 uA tt/ss/ff, measured in the bench while en toggles).
