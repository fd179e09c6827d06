# Layout flow (milestone-2 groundwork)

Magic tiles hand-drawn leaf cells. Each leaf is one committed `.mag` file in
`mag/leaf/`, drawn once by `scripts/leaf/mk_<leaf>.tcl`. `make leaves` redraws
all of them; the redraw matches the committed files except for the timestamps.
The checks are make targets from `mk/layout.mk`. Add `include mk/layout.mk` to
the Makefile.

| file | role |
|---|---|
| `tcl/rung/rules.tcl` | `rung::rules` (name → µm) and `rung::rule_doc`. Each entry gives the rule name and its value from the DRC section of Magic's `sky130A.tech`. It holds widths, spacings and enclosures (HV diff/tap, nwell, li, met1–4, vias, MiM) and the derived guard pitch and clearances. `rung::rule name` raises an error on an unknown name. |
| `tcl/rung/place.tcl` | Magic-side procs, all in µm, with arguments checked before anything is drawn: `place_leaf leaf x y -orient 0/90/180/270 -mirror none/lr/ud -name`, `pin_xy` (where a leaf port lands after the same transform; checked against Magic's own transforms for 5 orientations), `wire layer {x y ...} -width` (Manhattan, width ≥ rule), `label_port` (needs top-level paint: draw a wire stub first), `guard_ring -kind p/n -bbox -clear`, `save_cell` (rewrites `use` paths so cells under build/ find mag/leaf), `mag_tree_check`, `mag_rects`, `leaf_info` |
| `mag/leaf/guard_{p,n}tap_{straight,corner}.mag` | HV guard segments. The MV tap is 0.29 µm wide with tap, li and met1 running to the segment ends, so abutted segments merge. Tap contacts and mcons stop 0.2 µm short of each end. Straights are 2.0 µm long (`guard_pitch`). The n segments sit in a 0.95 µm nwell (tap.19 enclosure 0.33). The corner is the lower-left L; the other three corners are mirrored copies. |
| `mag/leaf/hvnfet_w10l0p5.mag` | nfet_g5v0d10v5 W=10 L=0.5 made by the kit generator (`guard 1 viagb 100`), flattened, with met1 ports S D G B |
| `scripts/drc.tcl`, `scripts/lyrdb_count.tcl` | Magic `drc(full)`: the error tiles from `drc listall why` (the hierarchy included) are counted per rule, and the GDS is written to `build/drc/<cell>/`. KLayout runs `sky130A_mr.drc` with feol/beol/offgrid true; `lyrdb_count.tcl` counts items per rule. A missing or truncated `.lyrdb` exits 2, so a crashed run cannot pass. |
| `scripts/lvs.tcl` | `tclsh scripts/lvs.tcl -cell C [-ref N] [-refcell S] [-flat 0/1] [-magdir D]`. Magic extracts into `build/lvs/C/` (`extract path` = cwd, so no `.ext` files are written beside the `.mag`). netgen then runs with `-json`. The verdict comes from the .out and the .json: final result, property errors, pin matching, device/net counts, badnets/badelements/properties, and black boxes of own cells. |
| `scripts/pex.tcl` | C-only extraction (`cthresh 0`, no extresist: TOOLS §2/§7 double counting) into `build/pex/C/C_pex_c.spice`, plus a summary of the largest caps. The default is FLAT=1. Hierarchical extraction drops the caps inside port-less leaves: on ring_demo the 12.5 fF well cap was lost and a −0.97 fF correction cap appeared. |

All reports go to `build/reports/{drc_C_magic,drc_C_klayout,lvs_C,pex_C}.txt`, and each one starts with the line from `tclsh tcl/rung/stamp.tcl`.
Before a tool runs, every script checks with `mag_tree_check` that each subcell file exists. Magic only warns about a missing subcell and then checks the rest of the tree, so a missing subcell would otherwise pass as clean.

```
make drc CELL=lift            # default cell; also MAGDIR=dir
make lvs CELL=lift            # REF=build/spice_layout/lift.spice by default
make pex CELL=lift
make layout-test              # the whole self-test below
```

## Measured (this machine, 8 cores shared, one process at a time)

| step | time |
|---|---|
| Magic drc(full) of the leaf / ring_demo (plus ~0.4 s Magic start) | 0.68 s / 0.81 s; GDS write 0.02–0.04 s |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | about 4.3 s wall per cell |
| LVS: Magic extraction incl. start / netgen | about 0.5 s / 0.03 s |
| PEX C-only | 0.01–0.06 s plus Magic start |
| `make leaves` (5 leaves) | 2.5 s |
| `make layout-test` (everything below) | 25 s |

Results of `make layout-test`:
- `hvnfet_w10l0p5`: DRC 0 in Magic and 0 in KLayout; LVS CLEAN against `tests/cases/layout/hvnfet_w10l0p5.spice`.
- `ring_demo` (`tests/cases/layout/ring_demo.tcl`): the leaf inside a closed p-tap ring (tied to B by a `rung::wire`), inside a closed HV n-tap ring (NW). Both rings are tiled from the four guard leaves and use rotations and mirrors.
  - DRC: 0 in Magic and 0 in KLayout.
  - LVS: CLEAN both hierarchically (netgen flattens the leaf, which has no reference subckt, and compares its devices, so it is not a black box) and with `-flat 1`.
  - PEX (flat): 8 caps. NW–B is 12.47 fF; D–B and S–B are 0.95 fF each.
- The three planted faults all fail:
  - Spacing cut: a copy of the leaf with its guard tap 0.20 µm from the drain diffusion. Magic finds 14 tiles: `diff/tap.3` ×7 and `diff/tap.15b` ×7. KLayout finds 1 `difftap.3`.
  - W 10 → 12 in the reference: `FAIL: properties` with `w layout 10 reference 12 (delta=18.2%)`.
  - S–D met1 short in ring_demo: `FAIL: final-result,pins,json-badnets,json-nets`.
- The argument checks of place.tcl (`tests/cases/layout/place_args.tcl`): 15/15 raise the expected error.
- A lone guard segment is not DRC-clean (nwell.4, tap.19 at the open ends). Only closed rings are checked.

## Next step: pump stage leaves and `rung::pump`

- Leaves:
  - `pump_stage_{dickson,xcoupled}`: nfet/pfet_g5v0d10v5 from the generator, guard 1, and a `cap_mim_m3_1`. Choose the cap size from the sizing, since one leaf is needed per cap size, or tile a unit cap leaf with `m=N`.
  - Body-to-source devices need a deep-nwell leaf and its rules: dnwell.2 spacing 6.3, nwell.5a/7 overlaps. These rules are not in `rules.tcl` yet.
  - The MiM rules are in `rules.tcl` already (capm.2a 0.84, capm.3 0.14, capm.11 1.34 to unrelated met3).
  - Keep HV nwells 2.0 µm apart (nwell.8) and MV diffusion 0.825 µm from LV nwell (hvi.5). This matters for the 1.8 V clock-driver leaf beside the pump.
- `rung::pump`:
  - Place the stages in a row with `place_leaf` and route with `wire`, using metal3/metal4 for the pump nodes and metal2 for the clocks. Vias are still missing: add a `rung::via` that takes its sizes from via1_w..via3_w.
  - Then `guard_ring -kind p` around the whole pump, `label_port`, and `save_cell build/mag/<cell>`.
  - Write `build/spice_layout/<cell>.spice` from the same sizing dict, with W/L in µm (P1) and `m=N`.
- Guard-ring check in Tcl (brief: "report a missing guard ring around the pump"):
  - From the parent `.mag`, read the `use guard_*` instances and their transforms.
  - Check that they form a closed loop: 4 corners plus 2·(nx+ny) straights, with no gaps, around the pump's bounding box.
  - `guard_ring` already returns the ring bbox, and the instance names are predictable (`<prefix>_{cll,clr,cul,cur,b#,t#,l#,r#}`).
- Hierarchical LVS works, as long as each leaf has ports (netgen flattens leaves that have no reference subckt). For PEX use FLAT=1.
