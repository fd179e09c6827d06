# rung-lift

A clean 4.5 V rail on SKY130, pumped from the 1.8 V core supply: a charge pump
(ported from the Dickson pump of Mabuza, "Charge pumps and floating gate devices for switching applications" (MEng dissertation, University of Pretoria, 2012), section 4.3, in a
`dickson` and a cross-coupled `xcoupled` style, 5 V devices), its regulation, and a
capless low-noise LDO with its own bandgap reference. The user's brief is
`../shared/BRIEF.md`; the specification we hold the design to is `spec/spec.txt`.

## On a fresh machine

```
make setup     # checks the tools (magic, netgen, ngspice, klayout, xschem, openvaf, tclsh + tcllib json, ImageMagick
               # convert, make) and the kit $PDK_ROOT/$PDK, naming each one missing; writes nothing (not even
               # build/) unless all are there. .ci/run (CI) first installs the Debian packages make, tcl,
               # tcllib, imagemagick when one is missing (apt-get, as root), then runs this and make test.
make           # main job: build the layout (scripts/build.tcl: cp5, cp5d, ldo45, bgr1, pctl1, clk1, vpres1,
               # the top lift and liftd, lift around the Dickson pump), DRC (Magic drc(full) + KLayout)
               # and sign-off LVS of lift (flat, against the simulated build/spice), every bench at
               # tt/27 C/1.8 V with the 200-draw fixed-seed MC, the spec table
make test      # the test suite (what CI runs): unit tests (every gate's edge cases, the spec
               # table held against the brief), every bench at the three PVT points,
               # the fixed-seed mismatch MC, the spec table, the planted faults (schematic and
               # layout), every block's layout test (DRC/LVS/LRC/PEX, sweeps, bad options), lift and
               # liftd, the sign-off LVS of every block against the netlists that are simulated,
               # the post-layout benches at the three PVT points, the same short post-layout
               # benches on two extractions (identical figures), the Verilog-A model against
               # them, the views (symbol, LEF, pin cross-check, datasheet into build/views/), and
               # the committed docs/datasheet.md held to that fresh one (make datasheet-check).
               # It writes nothing outside build/ (git status stays clean). Every long step prints
               # a line per finished run, "bench 14/61 done: lift_tran tt_27_1.8_100e-6 98.2s ok [3.1 min]"
               # (tcl/rung/runs.tcl), and "..., 3 running" after a minute without one.
               # Measured: 56.1 min on 2 cores (clean clone of d855dae, taskset -c 0,1, .ci/run with an empty
               # HOME, 2026-12-17, session 11, a 2-job fault run on other cores for its first 14 min), 616
               # checks. The longest steps: post-layout benches 19.6 min (lift_tran on the CI set 3.4-5.5 min
               # each: the linear regulator keeps the pump clocking every cycle, where the burst design
               # idled), schematic benches + MC 12.8 min, planted faults 11.4 min. 4 min under the 60 min
               # the brief allows. Before issue 16: 35.4 min (5a62bb1, session 10). Ends with the unmet list
               # and "N passed, N failed".
```

`make test` prints how long each step took and how many checks it ran, then the unmet list
and one closing line `N passed, N failed` (every check of every step: unit tests, spec rows
per table, faults, compares; a step with no finer count is one check). `make` and `make sim`
end the same way. Both exit non-zero if any step or check failed.

## What is not met yet: `spec/unmet.txt`

One list holds every figure of `spec/spec.txt` that the design does not meet yet; every run
prints it, and nothing else is skipped, waived or non-gating. Today:

```
UNMET LIST (spec/unmet.txt): 4 figure(s) not yet met
  row        ours (brief)     measured               issue   where
  area       <= 0.12 mm2      0.1764 mm2             #38     lift layout bounding box 398.68 x 442.58 um (every point, every tag)
             brief: <= 0.12 mm2; cause: the blocks alone sum to about 0.14 mm2 (bgr1 0.050, cp5 0.028, ldo45 0.027, pctl1 0.018); the channel runs over the taller of pump and regulator, with empty room over the pump and over clk1 (docs/area.md)
  mc         <= 2 %           2.08 % (make mc, 200 runs); 2.23 % (CI, 200 runs) #41     tt_27_1.8, no load, untrimmed VOUT: make mc RUNS=200 (docs/mc_report.md), and CI's vout_mc (200 draws, seed 20261216) in the spec table
             brief: 4.5 V +-2 % (matching); cause: VREF mismatch (about 8 mV x 3.75 on VOUT) with no trim in hardware: lift has 4 pins and r2_trim fixed in the layout
  oxide_1v8  <= 1.95 V        2.026 V (schematic), 2.024 V (CI post-layout set), 2.007 V (whole extracted lift) #34     ff_-40_1.98, lift_tran 100 uA: the clock driver's phi1 output stage (gate node c1)
             brief: <= 5.5 V (all oxide); cause: VIN max 1.98 V (the brief's 1.8 V +-10 %) is itself above the kit's 1.95 V for 1.8 V devices, and the clock driver's XN12/XP12 edge kicks c1 about 50 mV above its supply for 0.1 ns (docs/hand_analysis.md section 5); its enable is tied to VIN; needs the user's decision (1.8 V cells at VIN <= 1.95 V, or the VIN-domain drivers in 5 V devices)
  overshoot  <= 4.59 V        ss 4.705 V, sf 4.677 V (schematic); ss 4.724 V (CI post-layout set); ss 4.711 V, sf 4.662 V (whole extracted lift, docs/signoff.md); ss -40 C 4.731 V (whole extracted lift, the unplanted run of the pump-cap fault) #29     lift_tran 100 uA, the start-up peak (the release peaks are 4.507-4.579 V)
             brief: 4.5 V +-2 % (VOUT); cause: at VIN 1.62 V with 100 uA the pump runs at full drive while vp rises (0.35 V/us) and the LDO is in dropout, its pass gate near 0.2 V; when vp passes about 4.8 V the LDO's error amplifier takes about 1 us to pull the gate back and vout follows vp for that time. Three soft starts were tried: slower RCs (tau 7.6, 10 and 13 us: sf still 4.62 and 4.59 V at the first two, and vp had not settled in the window, vout 4.414 V at ss with the third), and a current-limited PMOS ramp (ff -40 C still 4.66 V, sf did not start); docs/hand_pump.md section 10.8; issue 29 item 3 (a soft start that holds)
```

How to read it: each row names the spec row, our limit and the brief's figure (both from
`spec/spec.txt`), the value as last measured, where (PVT point, load, run), the issue meant to
close it, and the cause. In a spec table such a row prints **UNMET** instead of FAIL and does
not fail the run, but only at the points the list names (`*` = every point, patterns such as
`*_*_1.98` allowed): a failure anywhere else is a FAIL, and a listed row that now passes is
**STALE** and fails the run until it is taken off the list. A result that is missing, empty,
errored, or of the wrong physical sign (`sense` column) is an **ERROR**, listed or not.
`make release` refuses, naming the rows, while the list holds any.

Other targets:

| target | what it does |
|---|---|
| `make netlist` | renders every block from `spice/<blk>.sp.tpl` + `tcl/rung/size_<blk>.tcl` into `build/spice/` |
| `make sim CORNER=ss TEMP=125 [VIN=1.62] [POST=0]` | every spec bench at one PVT point (tt ss ff sf fs) on the whole extracted lift (`build/spice_pex_lift`: lift_tran on the flat extraction of lift, block benches on the extracted blocks; POST=0: schematic), then its spec table (`build/reports/sim_<pt>.md`) |
| `make mc RUNS=200 [CORNER=tt]` | mismatch Monte Carlo (kit `*_mm` sections, `mc_source`, fixed seeds, parallel chunks): VOUT trimmed/untrimmed, VREF, error-amp and pair offset; mean, sigma, worst run, yield, histogram (`bench/mc.tcl`, report `build/sim/mc/report.txt`, last run in `docs/mc_report.md`) |
| `make pex-sim [POINTS="tt_27_1.8 ..."] [PEXSET=ci\|lift]` | post-layout: every pump/LDO bench on its extracted block (cp5, cp5d, ldo45) and the whole-block transient: with PEXSET=ci (CI) in the schematic top with those blocks extracted, with PEXSET=lift on the whole extracted lift (flat C extraction, top wiring included; ~5x slower), table labelled post-layout; the area row from the lift bounding box |
| `make signoff` | 5 corners x {-40, 27, 125} C x 3 VIN on the whole extracted lift (`build/spice_pex_lift`), `docs/signoff.md` (worst case per row and where) |
| `make views [CELL=lift]` | xschem symbol, LEF, pin cross-check, CACE yaml, the datasheet `build/views/datasheet.md` with PNG plots in `build/views/datasheet/`, all under `build/views/`; `make views-test`, `make va-build va-compare` (Verilog-A model by OpenVAF against the transistor level) |
| `make datasheet-docs` | the only target that rewrites the committed copies: `docs/datasheet.md` (+ the PNGs it links in `docs/datasheet/`), `views/lift.sym`, `views/lift.lef`, `views/lift_cace.yaml`, copied from `build/views/` after `make views CELL=lift TAGS="pex sch"` (refused if the page lists a missing input); commit them after |
| `make datasheet-check` | `scripts/datasheet_cmp.tcl`: the committed `docs/datasheet.md` (and `views/lift.lef`) against the fresh `build/views/` page, within the tolerances stated per quantity in the script (vout 0.2 %, noise a factor 1.5, ripple 1.8, PSRR 1.5 dB, times 10 %, MC 25 %, area exact, ...); a stale datasheet fails (last step of make test) |
| `make spec` | the spec table for the CI points (the `points:` line of `spec/spec.txt`) from the results in `build/sim/`; the area row from the lift layout's bounding box (rebuilt if a layout source changed) |
| `make unmet`, `make release` | print `spec/unmet.txt`; `make release` refuses while it holds a row, else runs `make test` and packs the views and datasheet into `build/release/` |
| `make faults` | plants each fault in a copy under `build/faults/` (netlists: pump cap quarter, pass fingers halved, Cc removed; the output-stage pump cap quarter again on the extracted cp5 (and on the whole extracted lift when that set is used), at ss/-40 C/1.62 V; layout copies of cp5: stage-node short, net open, a device mis-sized, an HV spacing cut, the guard ring removed) and requires the named check to fail for its own reason; one `CAUGHT`/`MISSED` line each |

Layout:

| target | what it does |
|---|---|
| `make build` | the user's command, `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build.tcl`: `rung::pump cp5 ...` and `rung::ldo ldo45 ...` into `build/mag/`, LVS references into `build/spice_layout/` |
| `make drc CELL=cp5` | Magic `drc(full)` error count and the kit's KLayout `sky130A_mr.drc` (feol, beol, offgrid); both must be 0 |
| `make lvs CELL=cp5` | sign-off LVS: the layout flattened against the subckt the benches simulate (every netlist of `build/spice`), Magic extraction + netgen with the kit setup; device, net, pin and property mismatches read from netgen's JSON. Blocks: `LVS_SCH` in mk/layout.mk (cp5 cp5d ldo45 bgr1 preg1 pctl1 clk1 vpres1 lift liftd); `make lvs-signoff` runs them all |
| `make lvs-layout CELL=cp5` | quick hierarchical check against the netlist the generator wrote (`build/spice_layout`); `make lvs CELL=.. REF=.. [REFCELL=.. FLAT=1]` against any netlist |
| `make pex CELL=cp5` | C extraction (flat) into `build/pex/` |
| `make lrc CELL=cp5 BLOCK='[CM]*'` | our layout rule check: closed guard ring around the pump |
| `make pump-layout-test`, `make ldo-layout-test`, `bgr-`, `pctl-`, `clk-`, `top-layout-test` | the block's DRC/LVS/PEX, a parameter sweep subset, bad options refused, planted layout faults caught |
| `make pctl-rail [PCTL_POINTS=..]`, `make rail-compare` | lift's rail with its blocks instanced in the bench (not through the lift subckt), load 5 -> 100 -> 5 uA (release in 100 ns): bgr, the linear regulator `pumpctl`, the clock driver on its supply, the pump, vpres, the LDO (`bench/pctl_rail.sp`, schematic; ~2 min of one core per point); `make rail-compare` (CI, at tt) holds lift_tran's ripple_pp and overshoot figures to it (`scripts/rail_compare.tcl`, tolerances and measured agreement in the script); `docs/hand_pump.md` section 10 |
| `make leaf-drc leaf-lvs` | every hand-drawn leaf in `mag/leaf/`, DRC 0 and LVS against its own `.spice` |

`make drc`, `make lvs`, `make pex` with no CELL act on `lift`.
The layout flow is described in `docs/LAYOUT.md`.

## Where things are

| folder | holds |
|---|---|
| `spice/` | one SPICE template per block (`bgr`, `pumpctl`, `clkdrv`, `pump_dickson`, `pump_xcoupled`, `ldo`, `vpres`, `lift`); sizes are `@key@` placeholders |
| `tcl/rung/` | `design.tcl` (system numbers), `size_<blk>.tcl` (sizing procs), `netlist.tcl` (render), `flat.tcl` (flattener for the oxide scan and area; refuses an unknown subcircuit), `oxide.tcl` (MOS oxide classes 5v/1v8, their limits and source), `stamp.tcl` (tool/PDK versions); the layout generators `pump.tcl`, `ldo.tcl`, `bgr_lay.tcl`, `pumpctl_lay.tcl` (the linear pump regulator of issue 16), `clkdrv_lay.tcl`, `vpres.tcl` (vp's reservoir, MiM over the bandgap's rows) and `top.tcl` |
| `bench/` | ngspice control decks (`*.sp`), the runner `run.tcl` (one point; oxide scan per class: `ox5v_max`/`ox5v_where`, `ox1v8_max`/`ox1v8_where`; results file), `plan.tcl` (which runs), `area.tcl` |
| `spec/` | `spec.txt` (the table: brief figure, our limit, sense, reason; the CI `points:`), `unmet.txt` (the one list of figures not yet met), `check.tcl` (tclsh checker), `unmet.tcl` (prints the list; `-release 1` refuses), `brief.tcl` (holds the table against the brief and against what CI runs) |
| `faults/` | planted faults (`sch_*.tcl` on the schematic netlists, `pex_*.tcl` on the post-layout set, `layout_plant.tcl` on layout copies) and their runners |
| `docs/` | `hand_analysis.md` (system) with `hand_*.md` per block, `PORTING.md` |
| `tests/` | `run.tcl` runs every `t_*.tcl` (each sources `lib.tcl`): `t_mech` (mechanism), `t_spec` (every spec row's edges, result kinds, the unmet list), `t_brief` (the table against the brief), `t_oxide` (oxide classes, a real ngspice scan), `t_layout` (each layout gate, DRC Magic/KLayout, LVS, LRC, with a just-past case that must fail and a just-inside one that must pass, from real tool output), `t_runs` (the parallel runner of the bench steps: a failed run fails the step, bad calls refused), `t_pctl` (the linear pump regulator's sizing and its generator's checks before drawing); `t_rail` (scripts/rail_compare.tcl, the rail bench against lift_tran for ripple_pp and overshoot, on committed results in `tests/cases/rail/`); `cases/` (inputs we wrote: sweeps, layout demos, checker cases, `layout_gates/`), `fixtures/` (inputs from elsewhere: `BRIEF.md`, a byte copy of `../shared/BRIEF.md`) |
| `mag/leaf/` | hand-drawn Magic leaves, one `.mag` each with its `.spice`; `scripts/leaf/mk_<leaf>.tcl` drew each once |
| `mk/` | make fragments for the layout flow (included by the Makefile) |
| `build/` | everything generated (ignored by git) |

Results: `build/sim/<tag>/<bench>/<corner>_<temp>_<vin>_<load>.res`; reports in `build/reports/`.
Every report is stamped with the tool and PDK versions (`build/stamp.txt`).

## Tools

magic 8.3.629, netgen 1.5.321, ngspice-45, KLayout 0.30.8, tclsh 8.6, sky130A
(`$PDK_ROOT`, default `/opt/pdk`). No package is installed from a language registry; `.ci/run` installs only Debian packages
(make, tcl, tcllib, imagemagick) and only when one is missing; no substitute was needed.
