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

## Milestone-2 groundwork (lnet, vias, deep n-well, LRC, clock-driver unit)

`mk/layout2.mk` is included by the Makefile after `mk/layout.mk`. `make layout2-test` runs everything below in about 47 s, and `make layout-test` still passes (23 s).

| file | role |
|---|---|
| `tcl/rung/lnet.tcl` | The LVS reference comes from the same calls that place the leaves. `rung::inst leaf x y -nets {port net ...} ?-name -orient -mirror?` first reads `mag/leaf/<leaf>.spice` (exactly one `.subckt`, named after the leaf). It checks that `-nets` names every port exactly once, that no port is unknown and that the net names are valid. Only then does it call `place_leaf` and record `{inst leaf nets}` under Magic's edit cell. `rung::lnet_write cell ?file? -ports {..} ?-wells {..}? ?-extra lines?` writes `build/spice_layout/<cell>.spice`: each used leaf subckt (copied, so netgen compares every leaf hierarchically) and one `X` line per instance. A port that no instance uses is an error, unless it is listed in `-wells` (a ring or well net that has no device). Other procs: `lnet_add` (records without drawing), `lnet_reset`, `lnet_insts`, `lnet_leaf`. |
| `mag/leaf/<leaf>.spice` | One per leaf. The guard segments have an empty `.subckt` with no ports (they hold no device). `hvnfet_w10l0p5` has ports D G S B. `clkinv_n2p4` has ports IN OUT VDD VSS. |
| `place.tcl` additions | `rung::via from to x y` stacks contacts between any two of locali and metal1…metal5. It draws one Magic contact square per level (mcon/via1..4, from `mcon_w`, `via*_w`). Each layer gets a square pad sized by the largest of: its minimum width, √(minimum area), and each touching contact's one-direction enclosure (met1.5, via.5a, met2.5, via2.4a, met3.4, via3.5, met4.3, met5.3). It returns `{layer side ...}`. Example pads: li 0.24; m1 0.29/0.32; m2 0.32/0.37; m3 0.49; m4 0.49 (1.18 under via4); m5 2.0. `rung::dnw_ring -bbox -prefix` draws the HV n-tap guard ring (`guard_ring -kind n`), an n-well band `dnwell_nw_out`+`dnwell_nw_in` = 1.43 µm wide under it, and the Deep N-well whose edge sits inside that band (nwell.5a/7). The band's inner edge keeps `guard_clear_n` to the block. `rung::leaf_pin_rect` gives the shape under a leaf port. `rung::wire` also accepts metal5. |
| `rules.tcl` additions | A second table (duplicate names are an error): li/met4/met5 areas, met5 width and spacing, via enclosures, via3/via4 spacing, `via4_w`, `dnwell_w 3.0` / `dnwell_s 6.3` / `dnwell_nwell_s 4.5` (nwell.7), `dnwell_nw_out 0.4` / `dnwell_nw_in 1.03` (nwell.5a), and `lv_pair_gap 0.5`. |
| `mag/leaf/clkinv_n2p4.mag` (`scripts/leaf/mk_clkinv_n2p4.tcl`) | One clock-driver unit: an inverter of nfet_01v8 W=2 L=0.15 and pfet_01v8 W=4 L=0.15 from the kit generator, each with its own guard (p-tap = VSS, n-tap = VDD). The nfet has its gate contact on top only, the pfet at the bottom only. IN is a met1 line from pad to pad; the joined pads clear met1.6. OUT is met2 with two `rung::via` (via1). The sources go to the guard straps in met1. Coordinates are read from the flattened generator output. Units tile in parallel at the leaf pitch (2.11 µm; the nwells merge). |
| `tcl/rung/lrc.tcl`, `scripts/lrc.tcl` | Guard-ring check in tclsh, read from the saved `.mag` tree. |
| `scripts/leaf/wrap_guard.tcl` | Smallest wrapper of the guard leaves (see leaf checks below). |

**Guard-ring check (LRC).** `make lrc CELL=c BLOCK='<instance glob>' [BLOCKNAME=pump] [KIND=p|n] [MAGDIR=d]` or `tclsh scripts/lrc.tcl …`. The method works on tap geometry, not on instance names:
1. The block is the union of the bounding boxes of the top-level instances that match the glob.
2. The ring is the tap paint (MV/LV p- or n-tap and its contacts) of every `guard_<kind>tap_*` instance anywhere in the tree, transformed to top coordinates. Taps inside devices (a generator's own guard) do not count.
3. The plane is cut along all rectangle edges and every cell not covered by tap is flooded from the outside, 8-connected, so taps that touch only at a corner point do not close the ring. If the flood reaches the block, the ring is open.
4. The messages are:
   - `missing guard ring around <block>`: no guard tap at all, or its hull does not contain the block.
   - `guard ring around <block> open at (x,y)`: (x,y) is the middle of the gap, the flooded run inside the ring band that is closed by tap at both ends.

Exit codes: 0 pass, 1 fail, 2 bad input. The report goes to `build/reports/lrc_<cell>.txt` and a check takes about 0.35 s. Instance names and counts are not used, so the check works for rings that were not made by `guard_ring`, and a renamed segment cannot fool it.

**Leaf checks.** `make leaf-drc` (17.6 s) and `make leaf-lvs` (2.9 s) go through every `mag/leaf/*.mag`:
- A leaf that is DRC-clean alone and holds devices is checked as it is against `mag/leaf/<leaf>.spice`.
- A leaf listed in `LEAF_WRAP` (`leaf:wrapper`) is checked inside its wrapper instead. The guard segments are such leaves: a lone segment has open-end nwell.4/tap.19 errors, and Magic writes no subckt for a cell without devices. Their wrapper `wrap_guard` puts the HV nfet leaf, placed with `rung::inst`, inside a p ring tied to B inside an n ring (NW). Every guard leaf appears in it, rotated and mirrored, and its reference comes from `lnet_write`.
- A missing `.spice` fails.

Both targets fail if any cell fails; the loops use `pipefail`.

**Results (`make layout2-test`):**
- `layout2_args.tcl`: 18/18 bad calls of `via`, `dnw_ring`, `inst`, `lnet_write` and `lrc_guard` raise the expected error.
- `leaf-drc`: 6 leaves (clkinv_n2p4, hvnfet_w10l0p5, and the 4 guard leaves via wrap_guard) give 0 in Magic drc(full) and 0 in KLayout. `leaf-lvs`: all CLEAN.
- `dnw_demo` (`tests/cases/layout2/dnw_demo.tcl`): the HV nfet leaf, with body tied to source by a `rung::wire`, inside `rung::dnw_ring`.
  - DRC 0 on both decks; LVS CLEAN against the `lnet_write` reference (`XM1 D G S S`).
  - LVS cannot tell an isolated well from a grounded one, because Magic extracts the p-tap as its own net either way. C-only PEX shows the isolation: S–NW 11.1 fF (the p-well/DNW junction), NW–VSUBS 20.5 fF, and no S–VSUBS capacitance.
- `via_demo`: 10 stacks (every adjacent pair, li→m5, m5→m1, skips). DRC 0 on both decks.
- `clkinv_n2p4`: DRC 0 on both decks; LVS CLEAN (2 devices, 4 nets).
- `clkdrv_demo`: 4 units placed by `rung::inst` and strapped by `rung::wire`. DRC 0 on both decks. LVS CLEAN hierarchically and with FLAT=1 (4 devices, 4 nets at the top level).
- LRC passes on ring_demo (p ring and n ring around M1) and on wrap_guard.
- Planted faults, all caught with the expected text (copies in `build/faults_layout2/`, made by `mk_lrc_faults.tcl` and `mk_faults2.tcl`):
  - all p-ring instances removed: `missing guard ring around pump`
  - the bottom straight gp_b1 removed: `guard ring around pump open at (2.390,-0.970)`. This is the centre of the removed segment (x 1.39–3.39).
  - the upper-left corner removed: `… open at (-0.640,13.320)`
  - dnw_demo has no ring around M1 outside the device's own guard: `missing guard ring around M1`
  - dnw_demo without the n-well band: Magic `nwell.5a, 7` ×4
  - clkdrv_demo reference with U1's OUT declared on IN: LVS `FAIL: final-result,json-badnets`

**Left for the pump:**
- `rung::via` draws one cut per level; arrays for wide straps are not there yet.
- `lnet_write` nets are checked by LVS only, not by Tcl.
- DNW spacing to other wells (`dnwell_s`, `dnwell_nwell_s`) is in the rules dict but is not yet checked by a placer.
