# rung-lift sign-off

Generated 2026-12-16 18:36 UTC by `make signoff` (scripts/signoff.tcl), tag `signoff`.

- Tools/PDK: tools: ngspice-45, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, tclsh 8.6.16; PDK sky130A (sky130_fd_pr afc63d2) at /opt/pdk
- Netlist set: `build/spice_pex_lift` -- bgr (extracted), clkdrv (extracted), ldo (extracted), ldo_lg (extracted), lift (extracted), pump_dickson (extracted), pump_xcoupled (extracted), pumpreg (extracted), vpres
- Netlist set content md5 c742f72cd0b0b33ffb102b2fc3ef70a1 (newest file 2026-12-16 18:14 UTC); results run before that time are stale if those files changed.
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
| vout | 4.5 V +-2 % | 4.41..4.59 V | subset 5 | 4.446 | 4.494 | 4.494 | 4.446 V | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| load | 0 to 100 uA | 4.41..4.59 V | subset 5 | 4.446 | 4.494 | 4.494 | 4.446 V | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| dropout | <= 400 mV | <= 400 mV | all 45 | 140.2 | 193.2 | 270.6 | 270.6 mV | ss_125_1.62, load 100e-6 A | 45/0/0 | **PASS** |
| iq | <= 30 uA | <= 30 uA | all 45 | 12.82 | 13.27 | 13.56 | 13.56 uA | sf_27_1.62, load 0 A | 45/0/0 | **PASS** |
| noise | <= 200 uVrms | <= 200 uV | all 45 | 118.6 | 134.8 | 156.4 | 156.4 uV | ss_125_1.98, load 0 A | 45/0/0 | **PASS** |
| ripple | <= 2 mV p-p | <= 2 mV | subset 5 | 0.04398 | 0.08611 | 0.2123 | 0.2123 mV | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| psrr | >= 30 dB | >= 30 dB | all 45 | 35.92 | 36.62 | 38.13 | 35.92 dB | ss_125_1.62, load 100e-6 A | 45/0/0 | **PASS** |
| pm | >= 45 deg | >= 45 deg | all 45 | 88.37 | 89.25 | 89.96 | 88.37 deg | sf_-40_1.62, load 0 A | 45/0/0 | **PASS** |
| undershoot | <= 100 mV | <= 100 mV | all 45 | 49.56 | 64.31 | 85.98 | 85.98 mV | ss_125_1.62, load 5e-6 A | 45/0/0 | **PASS** |
| startup | <= 50 us | <= 50 us | subset 5 | 15.41 | 19.44 | 34.48 | 34.48 us | sf_-40_1.62, load 100e-6 A | 5/0/0 | **PASS** |
| area | <= 0.12 mm2 | <= 0.12 mm2 | all 45 | 0.1908 | 0.1908 | 0.1908 | 0.1908 mm2 | tt_-40_1.62, load 0 A | 0/45/0 | **FAIL** |
| oxide | <= 5.5 V | <= 5.5 V | all 45 | 2.673 | 3.249 | 4.304 | 4.304 V | sf_-40_1.62, lift_tran xdut.xpex.x87 gs t=3.480827e-05 | 45/0/0 | **PASS** |

**Sign-off: FAIL: 1 row(s) fail.**

Rail detail from lift_tran (not a row of the brief): vout mean and peak-to-peak over the last 40 clock periods (2 us; the pump regulation's burst ripple), vp mean, and the start-up peaks of vp and vout.

| point | load A | vout V | vout p-p mV | vp V | vp peak V | vout peak V |
|---|---|---|---|---|---|---|
| tt_27_1.8 | 0 | 4.49784 | 13.6 | 5.09179 | 5.48114 | 4.52987 |
| tt_27_1.8 | 100e-6 | 4.4939 | 19.7 | 5.09418 | 5.23691 | 4.52964 |
| ss_125_1.62 | 0 | 4.46935 | 12.3 | 5.05431 | 5.40085 | 4.50571 |
| ss_125_1.62 | 100e-6 | 4.46206 | 20.3 | 5.06639 | 5.16678 | 4.62416 |
| ff_-40_1.98 | 0 | 4.48898 | 15.1 | 5.08677 | 5.37638 | 4.51895 |
| ff_-40_1.98 | 100e-6 | 4.48596 | 20.6 | 5.07964 | 5.38847 | 4.51537 |
| sf_-40_1.62 | 0 | 4.47562 | 8.8 | 5.05663 | 5.1803 | 4.54249 |
| sf_-40_1.62 | 100e-6 | 4.47333 | 11.6 | 5.07822 | 5.11151 | 4.64213 |
| fs_125_1.98 | 0 | 4.45347 | 13.4 | 5.0641 | 5.61764 | 4.52128 |
| fs_125_1.98 | 100e-6 | 4.44574 | 9.5 | 5.06117 | 5.61282 | 4.51106 |

Full per-point tables: build/reports/signoff_all.txt, build/reports/signoff_lift.txt (not committed, nor are the waveforms).
