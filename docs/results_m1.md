# Milestone 1 results (make test on a clean clone, 2026-12-16)

Schematic level, three CI PVT points, fixed-seed MC (20 runs). Regenerate with `make test` (table: `build/reports/spec.txt`).

```
rung-lift spec check (schematic, tag sch)  2026-12-16 03:31 UTC
tools: ngspice-45, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, tclsh 8.6.16; PDK sky130A (sky130_fd_pr afc63d2) at /opt/pdk
row        brief                  ours             tt_27_1.8      ss_125_1.62    ff_-40_1.98    margin     result
vin        1.8 V +-10 %           1.62..1.98 V     1.8            1.62           1.98           0          PASS  (worst: ss_125_1.62 )
vout       4.5 V +-2 %            4.41..4.59 V     4.498          4.468          4.49           0.05833    PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
load       0 to 100 uA            4.41..4.59 V     4.498          4.468          4.49           0.05833    PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
dropout    <= 400 mV              <= 400 mV        193.3          270.7          140.3          129.3      PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
iq         <= 30 uA               <= 30 uA         13.39          13.32          13.24          16.61      PASS  (worst: tt_27_1.8 tt_27_1.8_0)
noise      <= 200 uVrms           <= 200 uV        137.1          157.9          120.7          42.06      PASS  (worst: ss_125_1.62 ss_125_1.62_0)
ripple     <= 2 mV p-p            <= 2 mV          0.1131         0.03712        0.4698         1.53       PASS  (worst: ff_-40_1.98 ff_-40_1.98_100e-6)
psrr       >= 30 dB               >= 30 dB         36.58          35.89          38.03          5.889      PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
pm         >= 45 deg              >= 45 deg        59.45          63.04          56.22          11.22      PASS  (worst: ff_-40_1.98 ff_-40_1.98_0)
undershoot <= 100 mV              <= 100 mV        53.41          73.03          41.25          26.97      PASS  (worst: ss_125_1.62 ss_125_1.62_5e-6)
startup    <= 50 us               <= 50 us         22.53          34.92          29.27          15.08      PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
area       <= 0.12 mm2            <= 0.12 mm2      0.116          0.116          0.116          0.00399    PASS  (worst: tt_27_1.8 tt_27_1.8_0)
oxide      <= 5.5 V               <= 5.5 V         3.199          4.293          3.629          1.207      PASS  (worst: ss_125_1.62 lift_tran xdut.xldo.xmp0 gs t=3.226017e-05)
mc         4.5 V +-2 % (matching) <= 2 %           0.67           n/a            n/a            1.33       PASS  (worst: tt_27_1.8 tt_27_1.8_0)
SPEC CHECK: all 14 rows PASS
```

Planted faults (schematic level):

```
CAUGHT sch_cc_removed: spec pm fails on its value (margin -90.38 deg, worst at ff_-40_1.98 ff_-40_1.98_100e-6); the unplanted design passes pm
CAUGHT sch_pass_half: spec dropout fails on its value (margin -132.8 mV, worst at ss_125_1.62 ss_125_1.62_100e-6); the unplanted design passes dropout
CAUGHT sch_pumpcap_quarter: spec load fails on its value (margin -0.00995 V, worst at ss_125_1.62 ss_125_1.62_100e-6); the unplanted design passes load
```

Post-layout groundwork for milestone 2 (`make pex-sim`: the extracted cp5 in place of the schematic pump, in the whole block):

```
rung-lift spec check (post-layout pump (extracted cp5), tag pex)  2026-12-16 03:49 UTC
tools: ngspice-45, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, tclsh 8.6.16; PDK sky130A (sky130_fd_pr afc63d2) at /opt/pdk
row        brief                  ours             tt_27_1.8      ss_125_1.62    ff_-40_1.98    margin     result
vout       4.5 V +-2 %            4.41..4.59 V     4.498          4.468          4.49           0.05826    PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
load       0 to 100 uA            4.41..4.59 V     4.498          4.468          4.49           0.05826    PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
ripple     <= 2 mV p-p            <= 2 mV          0.1557         0.1263         0.4519         1.548      PASS  (worst: ff_-40_1.98 ff_-40_1.98_100e-6)
startup    <= 50 us               <= 50 us         22.51          34.99          29.18          15.01      PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
oxide      <= 5.5 V               <= 5.5 V         2.791          4.314          2.735          1.186      PASS  (worst: ss_125_1.62 lift_tran xdut.xldo.xmp0 gs t=3.181015e-05)
SPEC CHECK: all 5 rows PASS
```
