# rung-lift

A clean 4.5 V rail on SKY130, pumped from the 1.8 V core supply: a charge pump
(ported from the Dickson pump of `../shared/refs/000_a818559e757c1161.txt`, in a
`dickson` and a cross-coupled `xcoupled` style, 5 V devices), its regulation, and a
capless low-noise LDO with its own bandgap reference. The user's brief is
`../shared/BRIEF.md`; the specification we hold the design to is `spec/spec.txt`.

## On a fresh machine

```
make setup     # checks the tools and the kit (everything is part of the machine; nothing is downloaded)
make           # main job: render the netlists, run every bench at tt/27 C/1.8 V, print the spec table
make test      # the test suite (what CI runs): unit tests, every bench at the three PVT points,
               # the fixed-seed mismatch MC, the spec table, and the planted faults
```

`make test` prints how long each step took. Other targets:

| target | what it does |
|---|---|
| `make netlist` | renders every block from `spice/<blk>.sp.tpl` + `tcl/rung/size_<blk>.tcl` into `build/spice/` |
| `make sim CORNER=ss TEMP=125 [VIN=1.62]` | every bench at one PVT point, then its spec table |
| `make mc RUNS=200 [CORNER=tt]` | mismatch Monte Carlo (kit `*_mm` sections, `mc_source`, fixed seed) of VOUT |
| `make spec` | the spec table for the three CI points from the results in `build/sim/` |
| `make faults` | plants each fault in a copy of the netlists under `build/faults/` and requires its row to fail |

Layout (`rung::pump`, `rung::ldo`, `rung::top`, `make drc lvs pex views`) is milestones 2 to 4.

## Where things are

| folder | holds |
|---|---|
| `spice/` | one SPICE template per block (`bgr`, `pumpreg`, `clkdrv`, `pump_dickson`, `pump_xcoupled`, `ldo`, `lift`); sizes are `@key@` placeholders |
| `tcl/rung/` | `design.tcl` (system numbers), `size_<blk>.tcl` (sizing procs), `netlist.tcl` (render), `flat.tcl` (flattener for the oxide scan and area), `stamp.tcl` (tool/PDK versions) |
| `bench/` | ngspice control decks (`*.sp`), the runner `run.tcl` (one point; oxide scan; results file), `plan.tcl` (which runs), `area.tcl` |
| `spec/` | `spec.txt` (the table: brief figure, our limit, reason) and `check.tcl` (tclsh checker) |
| `faults/` | planted faults (`sch_*.tcl`) and their runner |
| `docs/` | `hand_analysis.md` (system) with `hand_*.md` per block, `PORTING.md` |
| `tests/` | `run.tcl` (unit tests of the mechanism), `cases/` (inputs we wrote), `fixtures/` (inputs from elsewhere) |
| `build/` | everything generated (ignored by git) |

Results: `build/sim/<tag>/<bench>/<corner>_<temp>_<vin>_<load>.res`; reports in `build/reports/`.
Every report is stamped with the tool and PDK versions (`build/stamp.txt`).

## Tools

magic 8.3.629, netgen 1.5.321, ngspice-45, KLayout 0.30.8, tclsh 8.6, sky130A
(`$PDK_ROOT`, default `/opt/pdk`). No package is installed from a registry; no substitute was needed.
