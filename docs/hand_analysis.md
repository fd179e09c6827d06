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
                 RC filtered)   devices, gated)  devices, N stages)│
                    │ vref   en ──┤ phi1/phi2 ───┤                │
                    │        pumpreg ◄── vp ─────┴─► ldo (5 V devices) ──► vout 4.5 V
                    └───────────────────────────────► vref
 CLK pin (20 MHz, 0/VIN) ──► clkdrv
```

* **Clock from a pin.** The lab owns the RF plan; a pump spur at a frequency they set and
  that does not drift with process and temperature (an on-chip ring oscillator moves by
  about +-30 % over our corners) is what such a user wants. The pin takes a 0/VIN square
  wave, nominally 20 MHz (`fclk` in `tcl/rung/design.tcl`).
* **Pump output bounded by clock gating.** An unloaded N-stage pump tends to (N+1)*VIN:
  for the cross-coupled pump with N = 4 at 1.98 V that is 9.9 V, far above the 5.5 V oxide
  limit. The regulator `pumpreg` divides vp down and compares it with vref; below
  vp_set = 5.1 V it lets the clock through, above it stops both phases (phi1 low, phi2 high:
  the cross-coupled pair then holds its charge without conducting backwards). The peak vp
  is vp_set + hysteresis + the charge of the cycles that pass during the comparator delay;
  `docs/hand_pump.md` and `docs/hand_ref.md` quantify it (target: peak <= 5.3 V at ff,
  -40 C, 1.98 V, no load), which leaves >= 0.2 V to the 5.5 V oxide limit.
  Alternatives rejected: amplitude control of the clock (needs an analog driver supply
  regulator, i.e. a second LDO); a shunt clamp (burns the full pump current at no load).
* **Why vp_set = 5.1 V.** The LDO needs vp >= 4.5 V + dropout. Dropout is held to
  <= 0.40 V (brief), designed to <= 0.30 V at ss/125 C/100 uA; 5.1 V leaves 0.3 V for the
  regulator's lower hysteresis edge and the burst ripple. Upper side: 5.1 + 0.2 V
  (hysteresis + overshoot) <= 5.3 V < 5.5 V.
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
| area | <= 0.12 mm2 | pump <= 0.06, LDO <= 0.03, bgr + regulator + driver <= 0.02 mm2, routing factor 1.6 on device footprints | `bench/area.tcl` (schematic estimate; layout box from milestone 2) |
| oxide | <= 5.5 V | vp <= 5.3 V peak by regulation; every MOS checked on every transient | every `.tran` bench |

The pump load used in its sizing is 130 uA: 100 uA load + LDO quiescent (<= 22 uA) +
regulator divider (<= 3 uA) + margin.

## 3. The specification (fixed at this milestone)

Every row of the brief is kept at the brief's figure; no limit is relaxed. Two rows need a
precise measurement condition, which the table's note column states:

* **Ripple at the clock fundamental** is measured as twice the amplitude of the fclk
  Fourier component of vout over the last 40 clock periods of the whole-block transient
  (the total p-p, which also holds the slower regulation bursts, is reported beside it).
* **Load step** is 5 -> 100 uA with a 100 ns edge (the brief gives no edge; 100 ns is
  faster than any bias change of a tuning switch).
* **Dropout** is vp - vout at the vp where vout has fallen 1 % below its value at vp = 5.1 V.

The mismatch row (`mc`) is ours, added because VOUT accuracy is driven by matching: the
fixed-seed MC's |mean +- 3 sigma - 4.5 V| must stay within 2 %.
