# Results, milestones 2-4 (2026-12-16)

Tools and kit: ngspice-45, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, tclsh 8.6.16;
PDK sky130A (sky130_fd_pr afc63d2). Every figure below comes from a report in `build/`
made by the targets named; nothing is typed.

## Layout (make build; make drc / lvs / pex CELL=...)

| cell | what | size (um) | mm2 | Magic drc(full) | KLayout sky130A_mr | LVS (lnet, hier.) | LVS flat vs schematic |
|---|---|---|---|---|---|---|---|
| cp5 | pump, xcoupled, 5 stages, 40x40 stacked | 430.58 x 124.58 | 0.0536 | 0 | 0 | clean | clean |
| cp5d | pump, Dickson, 5 stages | 178.58 x 200.58 | 0.0358 | 0 | 0 | clean | clean |
| ldo45 | LDO, 16 fingers, Cc 4 x 20x20, caps over the rows (session 5; was 262.58 x 272.58, 0.0716) | 162.58 x 168.58 | 0.0274 | 0 | 0 | clean | clean (+2 dummies) |
| bgr1 | bandgap | 192.58 x 246.58 | 0.0475 | 0 | 0 | clean | clean |
| preg1 | pump regulator | 78.58 x 122.58 | 0.0096 | 0 | 0 | clean | clean |
| clk1 | clock driver | 96.58 x 26.58 | 0.0026 | 0 | 0 | clean | clean |
| lift | the whole block (rung::top lift cp5 ldo45), clk over the LDO (session 5; was 552.68 x 424.58, 0.2347) | 478.68 x 398.58 | **0.1908** | 0 | 0 | clean | clean |

Guard rings (our LRC): closed around cp5, ldo45, bgr1, preg1, clk1 and lift.
Sweeps: pump 12 cases (7 built, 5 refused), LDO 8 cases (4 built, 4 refused), all built
cases DRC 0/0 and LVS clean.

## Post-layout, three PVT points (make pex-sim; extracted cp5 + cp5d + ldo45)

```
row        brief                  ours             tt_27_1.8      ss_125_1.62    ff_-40_1.98    margin     result
vout       4.5 V +-2 %            4.41..4.59 V     4.498          4.468          4.49           0.05825    PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
load       0 to 100 uA            4.41..4.59 V     4.498          4.468          4.49           0.05825    PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
dropout    <= 400 mV              <= 400 mV        193.2          270.6          140.2          129.4      PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
iq         <= 30 uA               <= 30 uA         13.27          13.2           13.12          16.73      PASS  (worst: tt_27_1.8 tt_27_1.8_0)
noise      <= 200 uVrms           <= 200 uV        137.2          157.9          120.8          42.11      PASS  (worst: ss_125_1.62 ss_125_1.62_0)
ripple     <= 2 mV p-p            <= 2 mV          0.1238         0.094          0.4167         1.583      PASS  (worst: ff_-40_1.98 ff_-40_1.98_100e-6)
psrr       >= 30 dB               >= 30 dB         36.91          36.24          38             6.245      PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
pm         >= 45 deg              >= 45 deg        76.17          77.62          74.8           29.8       PASS  (worst: ff_-40_1.98 ff_-40_1.98_0)
undershoot <= 100 mV              <= 100 mV        66.14          88.58          51.63          11.42      PASS  (worst: ss_125_1.62 ss_125_1.62_5e-6)
startup    <= 50 us               <= 50 us         22.76          35.09          29.41          14.91      PASS  (worst: ss_125_1.62 ss_125_1.62_100e-6)
oxide      <= 5.5 V               <= 5.5 V         3.114          4.285          3.409          1.215      PASS  (worst: ss_125_1.62 lift_tran xdut.xldo.xpex.x0 gs t=3.231032e-05)
SPEC CHECK: all 11 rows PASS
area       <= 0.12 mm2            <= 0.12 mm2      0.2347         0.2347         0.2347         -0.1147    FAIL  (lift bounding box)
```

Pump alone on its extraction (pump_load_*, open loop, 130 uA): xcoupled vp 8.03 / 6.26 /
9.30 V (tt / ss / ff), efficiency 0.68 / 0.60 / 0.72; Dickson 4.56 / 4.33 / 5.44 V,
0.39 / 0.42 / 0.42 (the Dickson style cannot supply the 4.77 V the LDO needs at tt/ss;
it is the thesis comparison, as at schematic level, docs/hand_pump.md).
Whole lift extracted at once (spot check, tt/27 C/1.8 V, 0 uA; 25 min of ngspice):
VOUT 4.4975 V, start-up 24.7 us, fclk ripple 21 uV.

## Sign-off, 45 points (make signoff; docs/signoff.md)
All rows pass at all points except **startup: 52.6 us at sf/-40 C/1.62 V** (limit 50 us)
and **area: 0.2347 mm2** (limit 0.12 mm2). Root cause of the start-up: the bandgap core
comes up slowly at slow-PMOS/cold/low VIN: vbg stays 0.29 V above vref while M3's current
charges the 1.5 kHz filter capacitor through Rf (vbg 0.37 -> 0.74 V between 5 and 40 us,
vs 30 us to settle at tt). A stronger start-up pull-down (Mst 0.42/2 -> 2/0.5, 4/0.5) does
not help (slower); the compensation cap Co does not set it either (co_m 3 -> 1: same slope).
The next step is the replica precharge path (vr stays at 0.80 V while en is low).
Session 4: fixed by the start-up kick Mk (docs/hand_ref.md section 2); see the end of this file.

## Mismatch (make mc RUNS=200; docs/mc_report.md, docs/matching.md)
VOUT trimmed: mean 4.49973 V, sigma 8.24 mV, 3-sigma deviation 0.651 % (limit 2 %), yield
200/200. Untrimmed: 1.991 %. Input pair: Pelgrom 1.297 mV, MC 1.306 mV (N = 1000).

## Planted faults (make faults)
CAUGHT: pump cap quarter (schematic, spec load), pass fingers halved (spec dropout), Cc
removed (spec pm), stage-node short (LVS nets 18 vs 19), net open (LVS nets 20 vs 19),
mis-sized device (LVS property l 0.55 vs 0.5 on MN3y), HV spacing cut (Magic diff/tap.3
"MV Diffusion to MV tap spacing", KLayout difftap.3), guard ring left out (LRC "missing
guard ring around pump").
CAUGHT (session 4): the pump cap quarter on the extracted layout (`faults/pex_pumpcap_quarter.tcl`, output stage C5x0.T) at ss/-40 C/1.62 V, where the extracted pump's headroom is least: VOUT 4.109 V against 4.491 V unplanted (at ss/125 C it was not caught: the point was wrong, not the check)

## LDO change after extraction
Cc is now 2 footprints of the brief's 20x20 (docs/hand_ldo.md section 6): the extraction
added ~60 fF on the pass gate and phase margin fell to 41.5 deg at ff/0 uA.

## Session 4 (2026-12-16): start-up fixed, extracted pump-cap fault caught
- bgr start-up kick Mk (3 x nfet W0.42/L2, drain vdd, gate y, source o1): the slow
  cold start was o1 slewing 0.65 V into Co on the start-up tail current. bgr1 DRC 0/0,
  LVS clean (lnet and flat vs schematic), 0.0475 -> 0.0504 mm2; lift DRC 0/0, LVS clean,
  0.2347 -> 0.2389 mm2.
- Post-layout start-up to 99 % (clean-clone extraction, 100 uA): tt/27/1.8 16.9 us,
  ss/125/1.62 17.7 us, ff/-40/1.98 15.4 us, sf/-40/1.62 29.4 us (was 52.6 us, FAIL),
  fs/125/1.98 16.4 us, ss/-40/1.62 28.1 us.
- Cost: start-up overshoot, now reported as lift_tran `vout_peak`: up to 4.88 V at
  tt/27/1.8/100 uA (4.60 V before the kick, same bench), for a few us around t = 11 us;
  oxide scan unchanged in kind (every gate < 5.5 V). Not a spec row; a soft-start of the
  reference is the next step if the switches need less.
- Pump-capacitor quarter faults now on the output stage (stage 5): schematic caught at
  ss/125/1.62 (4.337 V), extracted caught at ss/-40/1.62 (4.109 V vs 4.491 V unplanted).
  Inner stages are not caught at any point tried (docs/hand_pump.md).

## Session 6 (2026-12-16): the regulation-burst ripple on the rail

The ripple at fclk (the brief's row) was always small; what moved the rail was the pump
regulation's bursts, which the LDO passes at 2-4 MHz (not a row of the brief; now printed
in docs/signoff.md as "rail detail"). Two changes, both without area:

| step | what | whole extracted lift, tt/27 C/1.8 V/100 uA, 20 us window |
|---|---|---|
| session 5 | — | vp 261 mV p-p, vout 69.8 mV p-p, 14.4 mV rms |
| vpres | 9 stacked 40x40 MiM footprints (58 pF) on vp, laid over bgr1's lower rows (`rung::vpres`, `rung::top -res`) | vp 161, vout 58.6 p-p, 11.7 rms |
| comparator bias | pumpreg bias 1.5 -> 4.5 uA (Rbias 6 x 42.92 um) | vp 106, vout 22.2 p-p, 6.8 rms |

- Layout: lift 478.68 x 398.58 um = 0.1908 mm2 (unchanged), Magic drc(full) 0 and
  KLayout 0, LVS clean hierarchical and flat against the schematic, LRC closed; every
  leaf DRC 0 / LVS clean (63 leaves).
- Sign-off, 45 points on the whole extracted lift (docs/signoff.md): every row passes but
  area; ripple at fclk worst 0.756 -> 0.212 mV, start-up worst 44.2 -> 34.5 us, vout p-p
  over 40 clock periods 8.8-20.6 mV at the five lift_tran points (session 5: 22-70 mV).
- `rung::top` now checks every met4 drop through the channel against the others: the
  smaller preg1 had put its en drop 1.06 um from the pump's vp riser (a short that LVS
  would have reported only as a merged net); the preg's vp spine is now put on that riser.
- `bench/area.tcl -overlay`: the schematic-stage estimate lets a MiM-only block claim only
  its host's MOS rows (unit-tested); it is what limits vpres to 9 footprints.
- Open: area 0.1908 against 0.12 mm2 (docs/area.md); the remaining 2-4 MHz beat of the
  bursts against the clock (docs/hand_pump.md sections 8-9); start-up peaks of vout up to
  4.64 V (sf/-40, ss/125) and of vp up to 5.62 V (fs/125/1.98; every gate oxide stays
  below 4.31 V).
