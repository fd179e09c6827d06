# Hand analysis: the system, the budget, and the fixed specification

Block-level analyses, each with its equations, model measurements and sizes:

| block | file |
|---|---|
| pump (both styles), clock driver, thesis port | `docs/hand_pump.md`, `docs/PORTING.md` |
| bandgap reference, pump regulation | `docs/hand_ref.md` |
| LDO | `docs/hand_ldo.md` |

This page holds what ties them together: the architecture, the budgets that split each
brief row between the blocks, and the reason for every limit in `spec/spec.txt`.

## 1. Architecture

```
 VIN 1.62..1.98 V ──┬──────────────┬───────────────┬──────────────┐
                    │              │               │              │
                 bgr (1.2 V,    clkdrv (1.8 V   pump (5 V         │
                 RC filtered)   devices,         devices, N stages)│
                    │ vref  vdrv ─┤ supply = vdrv)  │                │
                    │        pumpctl ◄── vp ─────┴─► ldo (5 V devices) ──► vout 4.5 V
                    └───────────────────────────────► vref
 CLK pin (20 MHz, 0/VIN) ──► clkdrv
```

* **Clock from a pin.** The lab owns the RF plan; a pump spur at a frequency they set and
  that does not drift with process and temperature (an on-chip ring oscillator moves by
  about +-30 % over our corners) is what such a user wants. The pin takes a 0/VIN square
  wave, nominally 20 MHz (`fclk` in `tcl/rung/design.tcl`).
* **Pump: 5 cross-coupled stages, 40x40 stacked MiM per pumped node.** The sizing
  equation (`tcl/rung/size_pump.tcl`) alone would pick N = 4 as the fewest capacitor
  footprints; the product uses the user's `-stages 5` (`cp5` in the brief, and `lift`
  contains `cp5`). The fifth stage buys headroom against the bottom-plate and clock-driver
  losses at 1.62 V/ss/125 C: measured 6.21 V at 130 uA with the regulation off, against the
  4.9 V the LDO needs, which also let the clock driver be sized for 8 ns edges instead of
  3 ns (a third of its width).
* **Pump output bounded by its clock amplitude (since issue 16).** An unloaded N-stage pump
  tends to (N+1)*VIN: for N = 5 at 1.98 V that is 11.9 V (9.6 V measured at ss, no load,
  regulation off), far above the 5.5 V oxide limit. Since issue 16 the linear regulator
  `pumpctl` sets the clock driver's supply vdrv (a PMOS from VIN) so that vp = vp_set, with no
  bursts: docs/hand_pump.md section 10 (analysis, loop, soft start, lift results). The rest of
  this bullet and the next describe the burst comparator `pumpreg` of milestones 1-4, removed
  in issue 16, and are kept as that design's record. It divided vp down and compared it with
  vref; below vp_set = 5.1 V it lets the clock through, above it stops both phases (phi1 low,
  phi2 high: the cross-coupled pair then holds its charge without conducting backwards).
  The peak vp is vp_set + hysteresis (32 mV) + the charge of the cycles that pass during the
  comparator delay (measured 10-16 ns, taken as 30 ns in the reservoir sizing: 10 stacked
  footprints, 64.5 pF). Measured peak over the whole start-up and steady state:
  **5.28 V** (tt, 0 and 100 uA), 5.28 V (ss), 5.25 V (ff) -- 0.22 V below the oxide limit.
* **Soft start (burst design).** At power-up vref is still rising (the reference's RC filter is
  precharged by a replica branch for its first ~50 us). A first version forced en high
  while vref < 0.5 V and the pump ran to 9.8 V before vref arrived (measured: oxide scan
  7.9 V on the LDO's bias device). The regulator's start override is now gated by the
  divider tap (only while vp < ~3.4 V); above that, vp follows 4.25 x vref up, so the
  LDO input never exceeds its regulated value during start-up.
  Alternatives rejected: amplitude control of the clock (needs an analog driver supply
  regulator, i.e. a second LDO); a shunt clamp (burns the full pump current at no load).
* **Why vp_set = 5.1 V.** The LDO needs vp >= 4.5 V + dropout. Dropout is held to
  <= 0.40 V (brief), designed to <= 0.30 V at ss/125 C/100 uA; 5.1 V leaves 0.3 V for the
  regulator's droop on a load step (with the burst comparator: its lower hysteresis edge
  and the burst ripple). Upper side: vp's start-up and load-release peaks (5.3-5.5 V on the
  schematic lift, docs/hand_pump.md section 10.8) stay below 5.5 V.
* **Reference from VIN.** The bandgap runs from the 1.8 V supply, which exists before the
  pump does: the regulator needs vref to start, and the pump's output cannot supply its own
  reference at start-up. The regulator is built so that en is high while vref is still
  ramping (start-up never locks out).

## 2. Budgets per row

| row | brief | how the figure is split | where measured |
|---|---|---|---|
| VOUT +-2 % | 4.5 V +-2 % | vref corner/temperature spread <= +-0.8 %, vref mismatch 3 sigma (MC), divider ratio matching, EA offset / loop gain <= 0.1 % | `lift_tran`, `vout_mc` |
| dropout | <= 400 mV | pass device: 16 fingers pfet_g5v0d10v5, sized for <= 300 mV at ss/125 C/100 uA | `ldo_dc` |
| Iq | <= 30 uA | EA tail + bias + divider, designed <= 22 uA | `ldo_dc` |
| noise | <= 200 uVrms | vref after its RC filter <= 30 uVrms x gain 3.75 = 112 uV; EA + divider <= 120 uV; RSS 164 uV | `ldo_noise` (with the real bgr) |
| ripple at fclk | <= 2 mV p-p | vp ripple at fclk (pump reservoir) x LDO rejection at 20 MHz (>= 36 dB designed): vp fundamental ripple must stay <= 126 mV p-p | `lift_tran` |
| PSRR at fclk | >= 30 dB | pass gate tied to vp through the EA's PMOS load; on-chip output cap | `ldo_psrr` |
| phase margin | >= 45 deg | designed >= 55 deg from 0 to 100 uA (0 uA is the worst case of a capless LDO) | `ldo_lg` |
| load step | <= 100 mV | 5 -> 100 uA with a 100 ns edge; loop bandwidth + output cap | `ldo_step` |
| start-up | <= 50 us | bgr < 5 us; pump charges reservoir + stage caps; LDO follows vp | `lift_tran` |
| area | <= 0.12 mm2 | per block: MOS x 1.6 (routing, rings) + max(poly resistors x 1.6, MiM footprint x 1.15), resistors under the block's own MiM; pump 0.045, LDO 0.029, bgr 0.032, regulator 0.008, driver 0.004 mm2 | `bench/area.tcl` (schematic estimate; the layout's bounding box replaces it at milestone 4: cp5 is drawn at 0.054 mm2, ldo45 at 0.066 mm2, so the LDO's layout must get denser) |
| oxide | <= 5.5 V (5 V devices), <= 1.95 V (1.8 V devices) | vp <= 5.3 V peak by regulation; 1.8 V devices only between vin and ground; every MOS checked on every transient, per oxide class (section 5) | every `.tran` bench |

**Reference accuracy and trim.** The bandgap core gives 1.2214 V at tt; its R2 trim code
-9 (0.5 % of R2 per step, 2.28 mV on vref) brings the typical die to 1.2009 V, so the LDO's
exact 11:4 divider gives 4.50 V. Mismatch: vref sigma 7-10 mV (0.6-0.85 %) is too much for
+-2 % at 3 sigma untrimmed (MC: 3-sigma deviation of VOUT 2.5-7 % untrimmed), so the code is
set per die at test; `bench/vout_mc.sp` models that trim (vout x vref_nom / vref, plus half a
step of quantisation). lift has no trim hardware yet (issue 19), so since issue 14 the `mc` row
holds the UNTRIMMED figure (2.08 % at 3 sigma over 200 runs, docs/mc_report.md; 2.23 % in CI's 200 draws) and is on
`spec/unmet.txt`; the trimmed figure (0.67 %) is printed beside it as a model only.

**Resistors.** Every resistor in the signal path is `res_high_po` (linear). The kit's
`res_xhigh_po` model multiplies its resistance by `1 - bp2 + bp2*sqrt(1+(bq2*V*Efac)^2)`
with bp2 < 0, which turns negative at large trial voltages: ngspice then finds
non-physical operating points (measured: vout = 6.1 V with vp = 5.1 V in one mismatch run,
vout = -4.5 V at ff/-40 C, vref running to 1e9 V in a start-up). A careful design cannot
rest on a model whose DC solution is not unique.

The pump load used in its sizing is 130 uA: 100 uA load + LDO quiescent (<= 22 uA) +
regulator divider (<= 3 uA) + margin.

## 3. The specification (fixed at this milestone)

Every row of the brief is kept at the brief's figure; no limit is relaxed. Two rows need a
precise measurement condition, which the table's note column states:

* **Ripple at the clock fundamental** is measured as twice the amplitude of the fclk
  Fourier component of vout over the last 40 clock periods of the whole-block transient
  (the total p-p over the same window, all frequencies, is our row `ripple_pp`, added in
  issue 16 with the same 2 mV limit; our row `overshoot` holds vout's start-up and
  load-release peak to the top of the VOUT window, 4.59 V).
* **Load step** is 5 -> 100 uA with a 100 ns edge (the brief gives no edge; 100 ns is
  faster than any bias change of a tuning switch).
* **Dropout** is vp - vout at the vp where vout has fallen 1 % below its value at vp = 5.1 V.

The mismatch row (`mc`) is ours, added because VOUT accuracy is driven by matching: the
fixed-seed MC's |mean +- 3 sigma - 4.5 V| must stay within 2 %, untrimmed until a trim exists
in hardware.

Since issue 14 the table also has a `sense` column (a dropout, iq, noise, undershoot or PSRR
attenuation of the wrong sign is an error, not a pass), the area row is the layout's bounding
box in every table (the sizing estimate is printed beside it as a planning figure), the oxide
row is split per device class (`oxide`: 5 V class at the brief's 5.5 V; `oxide_1v8`: the 1.8 V
devices at the kit's documented 1.95 V, `tcl/rung/oxide.tcl`), and every figure not yet met is
in the one list `spec/unmet.txt` with its issue. `spec/brief.tcl` (run by the unit tests) holds
each limit against the brief: any limit that differs needs `revised:` and a reason in its note,
and may differ by a factor of 2 at most.

## 4. Results at schematic level (make test, three PVT points)

`build/reports/spec.txt`, pasted in the milestone note. Every row passes; the tightest are
VOUT at ss/125 C/1.62 V (4.468 V, 58 mV from the limit), PSRR at ss (35.9 dB) and the area
estimate (0.116 mm2). Beside the table, the benches also report: total vout ripple p-p
including the regulator's burst (2-8 mV p-p; the row is the fclk component, 0.04-0.47 mV),
pump efficiency with the driver (about 60 % at 130 uA), the LDO line step (2-12 mV for
5.0 -> 5.3 V in 1 us), the regulator's trip points and delay, and the thesis port
(`make thesis`).

## 5. Oxide stress per device class (issue 14 item 7)

`bench/run.tcl` flattens every transient deck (`rung::mos_devices`, `tcl/rung/flat.tcl`),
measures the peak |Vgs|, |Vgd| and |Vgb| of every MOS and writes the worst **per oxide class**:
`ox5v_max` / `ox5v_where` and `ox1v8_max` / `ox1v8_where` (`{device pair t=time}`). A class
with no device in the deck writes no key. The classes and limits are one dict,
`rung::oxide_table` in `tcl/rung/oxide.tcl`:

| class | kit models | limit | source: SkyWater PDK docs, [Device Details](https://skywater-pdk.readthedocs.io/en/main/rules/device-details.html), "Operating Voltages where SPICE models are valid" |
|---|---|---|---|
| `5v` | nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt | 5.5 V | "5.0V/10.5V NMOS FET" / "PMOS FET": VGS 0 to (-)5.5 V; "5.0V native NMOS FET": VGS 0 to 5.5 V |
| `1v8` | nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt | 1.95 V | "1.8V NMOS FET", "1.8V low-VT NMOS FET": VGS 0 to 1.95 V; "1.8V PMOS FET", "1.8V low-VT PMOS FET", "1.8V high-VT PMOS FET": VGS 0 to -1.95 V |

A MOS whose model is in no class stops the bench with `status error` naming the model and the
instance, and so does an X line whose subcircuit is neither in the deck nor a kit primitive
(the flattener used to skip it, and with it every device inside). Checked on every bench
deck with the schematic set and both extracted sets: no unknown subcircuit, every MOS
classified (the netlists use six of the table's eight models: all but nfet_01v8_lvt and
pfet_01v8_hvt).

**Measured** (transient benches of the CI plan: lift_tran 0/100 uA, ldo_step, pump_load_xcoupled,
pump_load_dickson, and bgr/pumpreg on the schematic set; the post-layout set is `build/spice_pex`,
extracted cp5, cp5d, ldo45 in the schematic top, with the `pex-sim` bench list). Worst
device, pair and bench:

| point | set | 5v worst | where | 1v8 worst | where |
|---|---|---|---|---|---|
| tt_27_1.8 | schematic | 3.385 V | lift_tran 0 uA, xdut.xldo.xmc2 gd | 1.850 V | lift_tran, xdut.xclk.xn13 gs |
| ss_125_1.62 | schematic | 4.240 V | lift_tran 100 uA, xdut.xldo.xmp0 gs | 1.660 V | pump_load_dickson, xdrv.xn13 gs |
| ff_-40_1.98 | schematic | 3.632 V | pump_load_dickson 0 uA, xpmp.xmd4 gs | **2.028 V** | lift_tran, xdut.xclk.xn13 gs |
| tt_27_1.8 | post-layout (CI) | 3.074 V | lift_tran 0 uA, LDO x98 gd | 1.849 V | lift_tran, xdut.xclk.xn13 gs |
| ss_125_1.62 | post-layout (CI) | 4.211 V | lift_tran 100 uA, LDO x2 gs | 1.660 V | lift_tran, xdut.xclk.xn13 gs |
| ff_-40_1.98 | post-layout (CI) | 2.933 V | lift_tran 0 uA, LDO x98 gd | **2.026 V** | lift_tran, xdut.xclk.xn13 gs |
| sf_0_1.65, 70 uA | schematic | 3.847 V | lift_tran, xdut.xldo.xmp0 gs | 1.723 V | lift_tran, xdut.xclk.xn13 gs |
| sf_0_1.65, 70 uA | whole extracted lift | 4.102 V | lift_tran, x87 (LDO pass device) gs | 1.695 V | lift_tran, x95 (= clkdrv XN13) gd |

The 5v class keeps >= 1.26 V of margin everywhere. The 1v8 class exceeds 1.95 V only at
VIN = 1.98 V, and only by VIN itself plus about 50 mV:

* **VIN max is above the limit.** The brief's supply is 1.8 V +-10 %, 1.62..1.98 V; 1.98 V is
  30 mV above the 1.95 V of the models' valid range. Every 1.8 V device runs between vin and
  ground, so any gate driven rail to rail reads >= 1.98 V at ff_-40_1.98 (bgr: 1.981 V,
  pumpreg: 2.000 V). No sizing fixes that: the row cannot pass at 1.98 V with a 1.95 V limit.
* **The 50 mV on top is input-to-output feedthrough in the clock driver.** The worst device is
  always XN13 (phi1 output nfet of `clkdrv`), pair gs: its gate c1, output of the second
  inverter XN12/XP12 (supply vin), rises above vin for about 0.1 ns. Waveform at ff/-40/1.98
  (pump_load_xcoupled, clk rising at 3.05 us): the first inverter's output b1 rises
  0.5 -> 1.6 V in 60 ps; before XN12 pulls c1 down, the gate-drain capacitance of XN12/XP12
  couples that edge into c1, held only by the turning-off XP12, and c1 peaks at 2.032 V
  (vin + 52 mV) 0.37 ns after the clock edge, then falls. The same kick is +40 mV at ss,
  +50 mV at tt, +45..73 mV at sf/0/1.65. Other nodes see less: en (regulator output) and
  the NAND output a stay within vin + 27 mV (lift_tran, tt and ff).
* **The `en` figure of the issue (2.04 V on a 1.8 V nfet gate on `en`, whole extracted lift,
  sf, 0 C, 1.65 V, 70 uA) is not reproduced** at this design (commit c13c720 plus this
  change): the same run gives 1.695 V for the whole 1v8 class (XN13's gate c1), and the
  devices on en (gated by it: the NAND's nfet and pfet, XMh; driving it: the regulator's
  output inverter) 1.655-1.663 V. In the layout en carries 120 fF, of which about 1 fF
  couples to phi1/phi2 and 0.25 fF to clk: coupling cannot lift it by 0.39 V.

The `oxide` row of the spec holds `*.ox5v_max` to 5.5 V. The 1.8 V row (`*.ox1v8_max` to
1.95 V) fails at ff_-40_1.98 by construction (VIN), by 76-78 mV as measured. If it is to pass
at the brief's VIN, either the limit must be tied to the supply (e.g. <= VIN + 0.1 V, a
driver-overshoot bound) with the 1.95 V model range stated as exceeded by the brief's own
VIN max, or the 1.98 V points must be exempted from that row. Cutting the 50 mV kick alone
(slower b1 edge) does not make it pass.

## Matching: Pelgrom against MC (milestone 3/4)
The LDO input pair (nfet_g5v0d10v5 10/4, two units per side, ABBA): Pelgrom from the kit's
8.2 mV um per device (11.6 mV um per pair) gives 1.297 mV; the fixed-seed mismatch MC of the
pair alone gives 1.306 mV (N = 1000, ratio 1.007). The whole error amp, with its PMOS mirror
load, is 2.05 mV. Details, kit file:line references and what common-centroid does not
remove: `docs/matching.md`. The 200-run VOUT MC (`make mc RUNS=200`): `docs/mc_report.md`.
