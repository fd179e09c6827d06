# rung-lift sign-off

Generated 2026-12-17 12:58 UTC by `tclsh scripts/signoff.tcl -tag signoff -netlists build/spice_pex_lift -points {tt_27_1.8 ss_125_1.62 ff_-40_1.98 sf_-40_1.62 fs_125_1.98} -report docs/signoff.md -run 0` (`make signoff` runs it) on commit 7363d25, tag `signoff` (-run 0: this report only, from the results already under build/sim/signoff; the netlist set's md5 below names what they ran on).

- Tools/PDK: tools: ngspice-45, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, tclsh 8.6.16; PDK sky130A (sky130_fd_pr afc63d2) at /opt/pdk
- Netlist set: `build/spice_pex_lift` -- bgr (extracted), clkdrv (extracted), ldo (extracted), ldo_lg (extracted), lift (extracted), lift_dickson, pump_dickson (extracted), pump_xcoupled (extracted), pumpctl (extracted), vpres
- Netlist set content md5 24ec5c1ff416da975f991c932aff6f06 (newest file 2026-12-17 11:07 UTC); results run before that time are stale if those files changed.
- PVT: 5 points (subset: tt_27_1.8, ss_125_1.62, ff_-40_1.98, sf_-40_1.62, fs_125_1.98).
- Rows marked **all** use every point; rows marked **subset** come from the whole-block transient `lift_tran` (about 10 min per run post-layout), run only at tt_27_1.8, ss_125_1.62, ff_-40_1.98, sf_-40_1.62, fs_125_1.98.
- oxide: worst over every transient bench present at each point (`ldo_step` at all points, `lift_tran` only at the subset).
- area: the layout bounding box of lift (bench/area_layout.tcl on build/mag/lift.mag), the same at every point.
- min/typ/max are over the per-point values, each already the worst over that row's loads.
- typ = tt_27_1.8; worst = closest to or beyond the limit (spec/check.tcl), with the point (corner_temp_VIN) and load where it occurs.
- Not in this table: mc (fixed-seed mismatch Monte Carlo, `make mc`; not a PVT row).

| row | brief | our limit | points | min | typ | max | worst | where | pass/fail/missing | result |
|---|---|---|---|---|---|---|---|---|---|---|
| vin | 1.8 V +-10 % | 1.62..1.98 V | all 5 | 1.62 | 1.8 | 1.98 | 1.62 V | ss_125_1.62 | 5/0/0 | **PASS** |
| vout | 4.5 V +-2 % | 4.41..4.59 V | subset 5 | 4.445 | 4.494 | 4.494 | 4.445 V | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| load | 0 to 100 uA | 4.41..4.59 V | subset 5 | 4.445 | 4.494 | 4.494 | 4.445 V | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| dropout | <= 400 mV | <= 400 mV | all 5 | 140.2 | 193.2 | 270.6 | 270.6 mV | ss_125_1.62, load 100e-6 A | 5/0/0 | **PASS** |
| iq | <= 30 uA | <= 30 uA | all 5 | 12.82 | 13.27 | 13.54 | 13.54 uA | sf_-40_1.62, load 0 A | 5/0/0 | **PASS** |
| noise | <= 200 uVrms | <= 200 uV | all 5 | 119 | 134.8 | 155 | 155 uV | fs_125_1.98, load 0 A | 5/0/0 | **PASS** |
| ripple | <= 2 mV p-p | <= 2 mV | subset 5 | 0.0266 | 0.02766 | 0.03209 | 0.03209 mV | fs_125_1.98, load 0 A | 5/0/0 | **PASS** |
| psrr | >= 30 dB | >= 30 dB | all 5 | 35.92 | 36.62 | 38.13 | 35.92 dB | ss_125_1.62, load 100e-6 A | 5/0/0 | **PASS** |
| pm | >= 45 deg | >= 45 deg | all 5 | 88.37 | 89.25 | 89.96 | 88.37 deg | sf_-40_1.62, load 0 A | 5/0/0 | **PASS** |
| undershoot | <= 100 mV | <= 100 mV | all 5 | 49.56 | 64.31 | 85.98 | 85.98 mV | ss_125_1.62, load 5e-6 A | 5/0/0 | **PASS** |
| startup | <= 50 us | <= 50 us | subset 5 | 15.76 | 19.45 | 34.54 | 34.54 us | sf_-40_1.62, load 100e-6 A | 5/0/0 | **PASS** |
| area | <= 0.12 mm2 | <= 0.12 mm2 | all 5 | 0.1764 | 0.1764 | 0.1764 | 0.1764 mm2 | tt_27_1.8, load 0 A | 0/5/0 | **UNMET (listed in spec/unmet.txt, issue 38)** |
| oxide | <= 5.5 V | <= 5.5 V | all 5 | 2.819 | 3.086 | 4.313 | 4.313 V | sf_-40_1.62, lift_tran xdut.xpex.x628 gs t=3.480853e-05 | 5/0/0 | **PASS** |
| oxide_1v8 | <= 5.5 V (all oxide) | <= 1.95 V | subset 5 | 1.646 | 1.827 | 2.007 | 2.007 V | ff_-40_1.98, lift_tran xdut.xpex.x0 gs t=1.205118e-05 | 3/2/0 | **UNMET (listed in spec/unmet.txt, issue 34)** |
| ripple_pp | <= 2 mV p-p (at fclk) | <= 2 mV | subset 5 | 0.123 | 0.123 | 0.505 | 0.505 mV | fs_125_1.98, load 100e-6 A | 5/0/0 | **PASS** |
| overshoot | 4.5 V +-2 % (VOUT) | <= 4.59 V | subset 5 | 4.546 | 4.575 | 4.711 | 4.711 V | ss_125_1.62, load 100e-6 A | 3/2/0 | **UNMET (listed in spec/unmet.txt, issue 29)** |

**Sign-off: every row passes but 3 UNMET, as spec/unmet.txt lists.**

Rail detail from lift_tran (not a row of the brief): the settled window is the 40 clock periods (2 us) before the load release at 50 us; vp peak over the whole run; vout peaks at start-up and after the 100 -> 5 uA release (100 uA runs only).

| point | load A | vout V | vout p-p mV | vp V | vp p-p mV | vp peak V | vout peak start-up V | vout peak release V |
|---|---|---|---|---|---|---|---|---|
| tt_27_1.8 | 0 | 4.4977 | 0.061 | 5.1205 | 2.088 | 5.1257 | 4.5177 | - |
| tt_27_1.8 | 100e-6 | 4.4936 | 0.123 | 5.1008 | 10.618 | 5.5049 | 4.5147 | 4.5753 |
| ss_125_1.62 | 0 | 4.469 | 0.055 | 5.1093 | 2.449 | 5.3735 | 4.4897 | - |
| ss_125_1.62 | 100e-6 | 4.4618 | 0.123 | 5.0738 | 10.481 | 5.3706 | 4.7113 | 4.5794 |
| ff_-40_1.98 | 0 | 4.4889 | 0.093 | 5.1065 | 2.416 | 5.1147 | 4.5061 | - |
| ff_-40_1.98 | 100e-6 | 4.4863 | 0.168 | 5.0886 | 14.701 | 5.3091 | 4.5038 | 4.5464 |
| sf_-40_1.62 | 0 | 4.4761 | 0.162 | 5.0849 | 3.246 | 5.1018 | 4.5202 | - |
| sf_-40_1.62 | 100e-6 | 4.4737 | 0.304 | 5.0443 | 28.781 | 5.3514 | 4.662 | 4.537 |
| fs_125_1.98 | 0 | 4.4531 | 0.463 | 5.2901 | 2.984 | 5.3275 | 4.5088 | - |
| fs_125_1.98 | 100e-6 | 4.4454 | 0.505 | 5.0833 | 7.717 | 5.423 | 4.5026 | 4.5571 |

Full per-point tables: build/reports/signoff_all.txt, build/reports/signoff_lift.txt (not committed, nor are the waveforms).
