# rung-lift sign-off

Generated 2026-12-17 02:05 UTC by `make signoff` (scripts/signoff.tcl), tag `signoff`.

- Tools/PDK: tools: ngspice-45, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, tclsh 8.6.16; PDK sky130A (sky130_fd_pr afc63d2) at /opt/pdk
- Netlist set: `build/spice_pex_lift` -- bgr (extracted), clkdrv (extracted), ldo (extracted), ldo_lg (extracted), lift (extracted), lift_dickson, pump_dickson (extracted), pump_xcoupled (extracted), pumpreg (extracted), vpres
- Netlist set content md5 27cc9b0867e44f90241e2a8f0aa480fb (newest file 2026-12-17 01:34 UTC); results run before that time are stale if those files changed.
- PVT: 45 points (corners tt ss ff sf fs x -40/27/125 C x VIN 1.62/1.8/1.98 V).
- Rows marked **all** use every point; rows marked **subset** come from the whole-block transient `lift_tran` (about 10 min per run post-layout), run only at tt_27_1.8, ss_125_1.62, ff_-40_1.98, sf_-40_1.62, fs_125_1.98.
- oxide: worst over every transient bench present at each point (`ldo_step` at all points, `lift_tran` only at the subset).
- area: the layout bounding box of lift (bench/area_layout.tcl on build/mag/lift.mag), the same at every point.
- min/typ/max are over the per-point values, each already the worst over that row's loads.
- typ = tt_27_1.8; worst = closest to or beyond the limit (spec/check.tcl), with the point (corner_temp_VIN) and load where it occurs.
- Not in this table: mc (fixed-seed mismatch Monte Carlo, `make mc`; not a PVT row).

| row | brief | our limit | points | min | typ | max | worst | where | pass/fail/missing | result |
|---|---|---|---|---|---|---|---|---|---|---|
| vin | 1.8 V +-10 % | 1.62..1.98 V | all 45 | 1.62 | 1.8 | 1.98 | 1.62 V | tt_-40_1.62 | 45/0/0 | **PASS** |
| vout | 4.5 V +-2 % | 4.41..4.59 V | subset 5 | 4.446 | 4.493 | 4.493 | 4.446 V | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| load | 0 to 100 uA | 4.41..4.59 V | subset 5 | 4.446 | 4.493 | 4.493 | 4.446 V | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| dropout | <= 400 mV | <= 400 mV | all 45 | 140.2 | 193.2 | 270.6 | 270.6 mV | ss_125_1.62, load 100e-6 A | 45/0/0 | **PASS** |
| iq | <= 30 uA | <= 30 uA | all 45 | 12.82 | 13.27 | 13.56 | 13.56 uA | sf_27_1.62, load 0 A | 45/0/0 | **PASS** |
| noise | <= 200 uVrms | <= 200 uV | all 45 | 118.6 | 134.8 | 156.4 | 156.4 uV | ss_125_1.98, load 0 A | 45/0/0 | **PASS** |
| ripple | <= 2 mV p-p | <= 2 mV | subset 5 | 0.1226 | 0.2031 | 0.2031 | 0.2031 mV | tt_27_1.8, load 100e-6 A | 5/0/0 | **PASS** |
| psrr | >= 30 dB | >= 30 dB | all 45 | 35.92 | 36.62 | 38.13 | 35.92 dB | ss_125_1.62, load 100e-6 A | 45/0/0 | **PASS** |
| pm | >= 45 deg | >= 45 deg | all 45 | 88.37 | 89.25 | 89.96 | 88.37 deg | sf_-40_1.62, load 0 A | 45/0/0 | **PASS** |
| undershoot | <= 100 mV | <= 100 mV | all 45 | 49.56 | 64.31 | 85.98 | 85.98 mV | ss_125_1.62, load 5e-6 A | 45/0/0 | **PASS** |
| startup | <= 50 us | <= 50 us | subset 5 | 15.41 | 19.32 | 34.51 | 34.51 us | sf_-40_1.62, load 100e-6 A | 5/0/0 | **PASS** |
| area | <= 0.12 mm2 | <= 0.12 mm2 | all 45 | 0.1908 | 0.1908 | 0.1908 | 0.1908 mm2 | tt_-40_1.62, load 0 A | 0/45/0 | **UNMET (listed in spec/unmet.txt, issue 18)** |
| oxide | <= 5.5 V | <= 5.5 V | all 45 | 2.673 | 3.254 | 4.303 | 4.303 V | sf_-40_1.62, lift_tran xdut.xpex.x585 gs t=3.485827e-05 | 45/0/0 | **PASS** |
| oxide_1v8 | <= 5.5 V (all oxide) | <= 1.95 V | subset 5 | 1.665 | 1.848 | 2.023 | 2.023 V | ff_-40_1.98, lift_tran xdut.xpex.x335 gb t=3.778328e-06 | 3/2/0 | **UNMET (listed in spec/unmet.txt, issue 16)** |

**Sign-off: every row passes but 2 UNMET, as spec/unmet.txt lists.**

Rail detail from lift_tran (not a row of the brief): vout mean and peak-to-peak over the last 40 clock periods (2 us; the pump regulation's burst ripple), vp mean, and the start-up peaks of vp and vout.

| point | load A | vout V | vout p-p mV | vp V | vp peak V | vout peak V |
|---|---|---|---|---|---|---|
| tt_27_1.8 | 0 | 4.49751 | 11.7 | 5.09019 | 5.47712 | 4.52934 |
| tt_27_1.8 | 100e-6 | 4.49329 | 19.9 | 5.09178 | 5.23786 | 4.52699 |
| ss_125_1.62 | 0 | 4.46928 | 13.4 | 5.05605 | 5.40276 | 4.50597 |
| ss_125_1.62 | 100e-6 | 4.46195 | 24.1 | 5.06654 | 5.16037 | 4.62549 |
| ff_-40_1.98 | 0 | 4.48923 | 15.2 | 5.09034 | 5.33081 | 4.51974 |
| ff_-40_1.98 | 100e-6 | 4.48627 | 27.1 | 5.07973 | 5.37869 | 4.52079 |
| sf_-40_1.62 | 0 | 4.47575 | 11.4 | 5.06317 | 5.17292 | 4.54337 |
| sf_-40_1.62 | 100e-6 | 4.4733 | 11.9 | 5.07821 | 5.11288 | 4.64202 |
| fs_125_1.98 | 0 | 4.45304 | 16.0 | 5.0689 | 5.59579 | 4.52343 |
| fs_125_1.98 | 100e-6 | 4.44584 | 10.3 | 5.06122 | 5.62844 | 4.51539 |

Full per-point tables: build/reports/signoff_all.txt, build/reports/signoff_lift.txt (not committed, nor are the waveforms).
