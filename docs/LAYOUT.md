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
| `scripts/lvs.tcl` | `tclsh scripts/lvs.tcl -cell C [-ref N] [-refcell S] [-flat 0/1] [-magdir D]`. Magic extracts into `build/lvs/C/` (`extract path` = cwd, so no `.ext` files are written beside the `.mag`). netgen then runs with `-json`. The verdict comes from the .out and the .json: final result, property errors, pin matching, device/net counts (the .out summary rows, also when netgen marks them `**Mismatch**`), the JSON top cell's device rows as netgen paired them and its unmatched pins, badnets/badelements/properties, and black boxes of own cells. Each failed check names its kind in `FAIL:` (`final-result`, `devices-count`, `nets-count`, `pins`, `properties`, `json-<key>`, `blackbox`). |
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

### Gate self-test: `tests/t_layout.tcl` (issue 14 item 4)

Every gate gets a just-past case that must fail and a just-inside case that must pass. Each verdict is read from real tool output, through the project's own gate scripts. `tclsh tests/run.tcl -only t_layout` builds everything it needs into `build/tests/layout_gates/`. It needs nothing built beforehand, and `make unit`/`make test` run it. It takes 13–15 s on one core, including from a fresh clone. Fixtures are in `tests/cases/layout_gates/`.

| gate | case | verdict |
|---|---|---|
| Magic `scripts/drc.tcl` | met1 strip 1.0 µm long, 0.135 µm wide (`mk_drc_pair.tcl`, gates_m1_bad) | exit 1, `total 1`, `Metal1 width < 0.14um (met1.1)` |
| | the same strip, 0.140 µm wide (gates_m1_ok) | exit 0, `total 0` |
| KLayout `make drc-klayout` + `lyrdb_count.tcl` | GDS of gates_m1_bad | target fails; lyrdb_count exit 1, `total 1`, `m1.1` |
| | GDS of gates_m1_ok | target passes; exit 0, `total 0` |
| | the bad .lyrdb cut in half / a .mag file / a missing file | exit 2 |
| `scripts/lvs.tcl` | copy of clkinv_n2p4 vs its own reference | exit 0 `CLEAN` |
| | pfet missing in the reference (`inv_dev_missing.spice`) | `FAIL: devices-count,…,json-devices,…` |
| | extra nfet XMX in the reference (`inv_dev_extra.spice`) | `FAIL: devices-count,final-result,json-badelements,json-badnets,json-devices` |
| | nfet gate on a new net GN (`inv_net.spice`) | `FAIL: …json-nets,…,nets-count,…` (no device kind) |
| | pin OUT renamed Y / extra pin EN / VDD not a pin | each `FAIL: final-result,json-pins,pins` |
| | nfet W 2 → 2.024 (delta 1.19 %; the kit's tolerance on w is 1 %, read from `sky130A_setup.tcl` by the test) | `FAIL: json-properties,properties` |
| | nfet W 2 → 2.016 (delta 0.80 %) | exit 0 `CLEAN` |
| `scripts/lrc.tcl` | ring_demo (copied as gates_ring), p ring around M1 | `PASS: … closed (94 tap rectangles)` |
| | all gp_* removed / gp_b1 removed / gp_cul removed (`mk_lrc_faults.tcl -src … -out …`) | `missing guard ring around pump` / `open at (2.390,-0.970)` / `open at (-0.640,13.320)` |
| | gp_b1 moved 5 nm along the ring (_slit) | `open at (1.393,-0.970)` |
| | gp_b1 moved 5 nm across the ring, ends still touching (_offset) | `PASS` |

Before this test, `lvs.tcl` failed all these cases, but it did not always give the reason. When netgen marks a count row `**Mismatch**`, the summary regex missed it, so `devices-count` and `nets-count` never appeared. The JSON checks for `devices` and `pins` expected `[n, m]`, but netgen writes per-class rows and name lists, so those checks never fired. Both are fixed. With the fix, the leaves, the demos and every block stay CLEAN, hierarchically and flat. The blocks checked are cp5, px4s30, pd3s30, ldo45, bgr1, preg1, clk1 and lift, through `make layout-test layout2-test pump- ldo- bgr- preg- clk- top-layout-test` (pctl1, the linear pump regulator of issue 16, later: `make pctl-layout-test`).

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

## Pump layout (milestone 2)

`rung::pump` (`tcl/rung/pump.tcl`) builds the charge pump from leaves and writes its LVS reference with `rung::lnet_write`. `mk/pump.mk` holds the make targets (the Makefile already has `-include mk/pump.mk`).

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build.tcl   # or: make pump-build
make drc CELL=cp5 ; make lvs CELL=cp5 ; make pex CELL=cp5 ; make lrc CELL=cp5 BLOCK='[CM]*' BLOCKNAME=pump
tclsh tcl/rung/bp_ratio.tcl -file build/pex/cp5/cp5_pex_c.spice            # or: make bp-ratio CELL=cp5
make pump-layout-test      # < 2 min
make pump-sweep            # all of tests/cases/pump_sweep.txt, ~3 min
```

`scripts/build.tcl` is the user's entry. It sources `tcl/rung/*.tcl` (except `stamp.tcl`) and calls `rung::pump cp5 -stages 5 -style xcoupled -cap_um 40x40 -clk twophase`, the brief's line. The user's `-stages 5` is kept even though `size_pump -stages auto` would pick 4. The `rung::ldo ldo45 …` and `rung::top lift cp5 ldo45` hooks run when those procs exist and are skipped otherwise. `BUILD_ONLY=pump|ldo|top` builds a single block.

**Call.** `rung::pump NAME -stages 2..8|auto -style xcoupled|dickson -cap_um WxL -clk twophase ?-cap_m auto|n? ?-cres_fp auto|n? ?-outdir? ?-spicedir?`
- `rung::pump_plan` checks every option before anything is drawn. The following are errors that name the option, and nothing is written:
  - an unknown option or a bad style or clock;
  - stages out of range;
  - a cap over 40x40 ("does not fit") or a cap size that has no footprint leaf;
  - device W/L from `size_pump` that the leaves do not implement;
  - no stage leaf for the Dickson diode multiplicity.
- The sizes come from `rung::size_pump` called with the same options: stages, caps per node (`cap_m`), reservoir footprints (`cres_m`) and the Dickson diode count `dm`.
- **Pins are `vin phi1 phi2 vp vss`. The clock driver is not included** (see "left" below).
- It returns a dict with the cell, size, area, instance count, run time and `lrc_block` (`[CM]*`).

**Leaves (new).** Each is drawn once by `scripts/leaf/mk_<leaf>.tcl` and has a matching `.spice`. All are DRC 0 on both decks and LVS clean alone (`make leaf-drc leaf-lvs` now covers 12 leaves). `make leaves` redraws them identically apart from the timestamps.

| leaf | content | ports |
|---|---|---|
| `hvpfet_w20l0p5` | pfet_g5v0d10v5 W20/L0.5, kit generator, guard 1 (`hvdev_lib.tcl`) | D G S B |
| `ccvd_stage` | Cross-coupled stage. nfets (W10/L0.5, hvnfet leaf) with body = S = A, inside a `dnw_ring` (isolated p-well, DNW tied to B). pfets (W20/L0.5) with body = S = B, placed `dnwell_nwell_s` away. met2 drops from every pin to met3 tracks: A and B at the bottom, X and Y on top. Drawn by `rung::stage_draw xcoupled`, then flattened (`stage_lib.tcl`). | A B X Y |
| `dkstage_m3` | Dickson diode group: 3 nfets with D = G = body = IN (size_pump `-dbody in`, `dm` 3), in a DNW ring tied to OUT. IN track below, OUT track above it. | IN OUT |
| `mimstk_{40x40,30x30,20x20}` | Stacked footprint (`mim_lib.tcl`, drawn directly because the kit generator stops at 30 µm): cap_mim_m3_1 (met3 CB, capm, met4 T) plus cap_mim_m3_2 (met4 T, cap2m, met5 CT) on the same W×L. Footprint (W+2)×(L+2). met3 and met5 cover the whole footprint, so abutted leaves share the clock. The met4 plate has a 2 µm tab to the top and bottom edges, so stacked leaves share T. | T CB CT |

**Floorplan.** The layout has three bands: the phi1 footprints (`cap_m` rows), the device strip, and the phi2 footprints.
- **xcoupled.** One column per stage (pitch max(footprint, stage leaf + 4.5 µm)). The X cap sits below the strip and the Y cap above it. Their met4 tab routes land on the leaf's X and Y tracks, which are extended to the column centre.
- **Dickson.** Two diode groups per column. The odd nodes' caps (phi1) sit under the column centre. The even nodes' caps (phi2) sit over the column boundary, with the phi2 row offset by half a column. This is where each node's met3 jog joins the OUT track to the IN track.
- **Node chain.** vin, s1/n1 … vp run on the bottom met3 track.
- **Clock rows.** Each clock row is a single met3 and met5 sheet. A met3–met5 via stack and the pin sit at its left end. Gaps between footprints (when the stage is wider than the cap) are filled with met3/met5.
- **Reservoir.** The reservoir (vp/vss) sits `mim_block_gap` to the right, with `cap_m` rows below and above a channel. A met4 bar (vp) in the channel joins the tabs. The vss sheets are tied met3–met5 and strapped to the ring.
- **Guard ring.** A p-tap guard ring (vss, `guard_ring -kind p`) closes around everything.
- **Rules.** The new rules are in `rules.tcl`, appended as `rule_table3`: MiM2 enclosure/spacing, MiM footprint margin, tab and route widths, track pitch, strip margin, block gap and `hv_pair_gap`.

**cp5 results** (this machine, shared; one process):

| check | result | time |
|---|---|---|
| build (`scripts/build.tcl`) | 5 `ccvd_stage` + 10 stacked 40x40 pump footprints + 23 reservoir footprints + 852 ring segments. 724.6 × 124.6 µm = **0.090 mm²** | 1.1–1.6 s |
| `make drc CELL=cp5` | Magic drc(full) **0**, KLayout sky130A_mr (feol, beol, offgrid) **0** | 31 s (KLayout 21 s of it) |
| `make lvs-layout CELL=cp5` | **CLEAN** against the `lnet_write` reference (38 devices, 19 nets, hierarchical, leaves compared) | 3 s |
| `make lvs CELL=cp5` (sign-off) | **CLEAN**, flat, against `pump_xcoupled` of `build/spice` (the netlists the benches simulate, `make netlist`). Same devices, W/L and m: 42 devices after netgen's parallel merge (the reservoir is m=23). No property errors. | 1.2 s |
| `make lrc CELL=cp5 BLOCK='[CM]*'` | PASS: p ring closed (4244 tap rectangles) | 6.5 s |
| `make pex CELL=cp5` | 83 caps. **bp_ratio = 0.00486** (phi1 155.5 fF / 32.24 pF, phi2 158.2 fF / 32.24 pF); top-plate cs_max = 0.0041 | 1.2 s |

`tcl/rung/bp_ratio.tcl` (tclsh script, or `source` then `rung::bp_ratio ?-file? ?-clk? ?-gnd?` → dict):
- It sums the extracted C between each clock net and vss and divides by the model C (2 fF/µm²·(w+0.15)(l+0.15)·m) of every MiM device on that clock. The result is the mean over the clocks.
- The extractor's CT–CB overlap coupling (~260 fF per footprint, TOOLS §7 double counting) is not counted.
- With stacked footprints the ratio is about half of the single-cap 0.009 that `size_pump -bp_ratio` and the bench's `Cbp1/2 0.24p` use. For cp5 the extracted bottom plate is 155 fF per phase. The lead can feed `[dict get [rung::bp_ratio] ratio]` to `size_pump`; the sizing procs were not changed here.

**Sweep** (`tests/cases/pump_sweep.txt`, `make pump-sweep`, 3 min 07 s):
- Every built case gets DRC on both decks, LVS against its lnet reference, flat LVS against its own rendered schematic, and LRC.
- All 7 built cases pass on all four checks:

| case | style, stages, cap | size µm | area mm² |
|---|---|---|---|
| px3 | xcoupled 3, 40x40 (cap_m 3, cres 44) | 472.6 × 292.6 | 0.138 |
| px4s30 | xcoupled 4, 30x30 (cap_m 2, cres 39) | 458.6 × 168.6 | 0.077 |
| px7s20 | xcoupled 7, 20x20 (cap_m 3, cres 77) | 500.6 × 172.6 | 0.086 |
| pd3s30 | dickson 3, 30x30 (cap_m 2, dm 3) | 120.6 × 160.6 | 0.019 |
| pd4 | dickson 4, 40x40 | 178.6 × 200.6 | 0.036 |
| pd6s20 | dickson 6, 20x20 | 188.6 × 120.6 | 0.023 |
| pd7 | dickson 7, 40x40 (cres 6) | 262.6 × 200.6 | 0.053 |

- 6 bad cases (`bad_style`, `bad_cap` 50x50, `bad_stages` 12, `bad_opt`, `bad_leaf` 35x35, `bad_clk`) are rejected with the expected message, and no file is written.

**`make pump-layout-test`** (88 s): runs the following and exits non-zero on any failure.
- pump-build;
- cp5 DRC (both decks), LVS (lnet and rendered schematic), LRC, PEX and bp_ratio;
- sweep sets px4s30 and pd3s30 (DRC/LVS/LRC);
- bad_style and bad_cap rejected;
- two planted faults (`tests/cases/pump_faults.tcl` → `build/faults_pump/`), both caught:
  - `cp5_short`: a met3 strap between stage 2's X and Y tracks, so x2–y2 are shorted. LVS gives `FAIL: final-result,json-badnets,json-nets`.
  - `cp5_noring`: all 852 `gp_*` ring instances removed. LRC gives `missing guard ring around pump`.

`make layout-test` (24 s) and `make layout2-test` (95 s) still pass.

**Left / for the lead:**
- **Clock driver not drawn.** `clkdrv` needs 348 pfet and 37 nfet fingers of W = 2 µm (final stage p 103 / n 11: a 9.4:1 ratio that `clkinv_n2p4` units cannot build).
  - A check with the sizing's own knob (scratch render only) shows the driver is not far oversized: `size_clkdrv -tedge 12e-9` (about ¼ of the devices: final p 26 / n 3) gives `pump_load_xcoupled` at ss/125 °C/1.62 V/130 µA **vp 5.03 V**, against 5.62 V with the default sizes. `-tedge 30e-9` collapses to 0.92 V.
  - So the driver stays about this size. It needs multi-finger 1.8 V leaves with their own S/D/gate straps (the generator's nf > 1 device comes out unwired) and a `rung::clkdrv` placer. The pump then takes it on phi1/phi2 with `mvdiff_lvnw_s` clearance.
- Area: cp5 is 0.090 mm² against the 0.06 mm² pump+driver estimate in hand_pump.md. The cause is that the 23-footprint reservoir leaves a ~39 µm channel across 12 columns, and the device strip spans the whole row. A denser reservoir (full-height columns with the vp bar on top) would recover about 0.02 mm².
- The Dickson layout implements `-dbody in` only, with a stage leaf for `dm` = 3. Other `dm` values need `mk_dkstage_m<n>.tcl`, a three-line file.
- `bench/pump_load_*.sp` still uses `Cbp 0.24p`. The extracted value for cp5 is 0.155 pF per phase (bp 0.486 % of the stacked C).

## LDO layout (milestone 3)

`rung::ldo` (`tcl/rung/ldo.tcl`) builds the capless LDO from leaves; the row placer and channel router are in `tcl/rung/place_ldo.tcl`, the LDO's layout numbers in `tcl/rung/rules_ldo.tcl` (merged into `rung::rules`; a name already in `rules.tcl` is an error). `mk/ldo.mk` holds the targets.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build_ldo.tcl   # or make ldo-build; scripts/build.tcl also runs it
make drc CELL=ldo45 ; make lvs CELL=ldo45 ; make pex CELL=ldo45   # lvs: sign-off, flat vs build/spice ldo
make lvs-layout CELL=ldo45                                       # quick check vs the lnet reference
make lrc CELL=ldo45 BLOCK='[MRC]*' BLOCKNAME=ldo
make ldo-sweep            # tests/cases/ldo_sweep.txt, ~70 s
make ldo-layout-test      # ~41 s
```

**Call.** `rung::ldo NAME ?-pass_fingers 16? ?-cc_um 20x20? ?-co_um 50x50? ?-co_m 8? ?-row_max 16? ?-outdir? ?-spicedir?`. `rung::ldo_check` runs first and draws nothing. It raises an error that names the option for: an unknown option, `-pass_fingers` outside 4..64, `-row_max`, `-co_m`, a malformed size, a cc side outside `ldo_cc_min`..`ldo_cc_max` ("does not fit"), or a cc/co size that has no `mimstk_WxL` leaf. It then calls `rung::size_ldo` with the same options and checks that every W/L and resistor model/W/L there equals the leaf that implements it. If `size_ldo` changes, the build stops with a message that names the key and the leaf, so a stale leaf can never produce a wrong layout.

**Leaves** (`scripts/leaf/ldo_lib.tcl`: kit-generated primitives, guard 1, viagb 100, flattened; met1 ports found from the mcon rectangles). All are DRC 0 on both decks and LVS clean alone (`make leaf-drc leaf-lvs` now covers 21 leaves: 104 s / 14 s).

| leaf | devices | role (size_ldo key) |
|---|---|---|
| `ldo_pass_w1l2p5` | pfet_g5v0d10v5 1/2.5 | pass finger (pass_block) |
| `ldo_mirp_w2l4` | pfet_g5v0d10v5 2/4 | PMOS mirror unit Mb2 Mb5 Ml1 Ml2 (mp, ml) |
| `ldo_mirn_w2l4` | nfet_g5v0d10v5 2/4 | NMOS mirror/tail unit Mb3 Mt (mt) |
| `ldo_casn_w4l1` | nfet_g5v0d10v5 4/1 | cascodes Mb4 Mc1 Mc2 (mc) |
| `ldo_nvt_w10l4` | nfet_05v0_nvt 10/4 | native bias device Mb1 (bn) |
| `ldo_inpair_w10l4` | 6 × nfet_g5v0d10v5 10/4 in the order dummy A B B A dummy | input pair, common centroid (ABBA) with an end dummy on each side (in) |
| `ldo_rb_hp0p35l71` | res_high_po_0p35 L 71 | Rb segment; 4 in series = one schematic unit W 0.35 L 284 |
| `ldo_rd_hpw1l61p8` | res_high_po W 1 L 61.8 (drawn by the 0p35 generator with `wmax`) | Rd segment; 2 in series = one unit W 1 L 123.6 |
| `mimstk_50x50` (`mim_lib.tcl`) | cap_mim_m3_1 + cap_mim_m3_2 stacked | output-cap footprint Co; Cc uses `mimstk_20x20/30x30/40x40` |

- The kit guards in a multi-device leaf touch the same p-substrate and extract as one body net, so such a leaf has a single body port `B`.
- Ports named G* and P* drop up into the channel above their row and all other ports drop down. Pins of different nets that drop the same way are at least `ldo_pin_sep` apart; the leaf script checks this.

**Floorplan.** Rows from bottom to top:
1. Mt ×6 around the Mb3 diode, then Mb1.
2. Mc1 | pair | Mc2 Mb4.
3. Rb then Rd as series segments, serpentine: the segment ends alternate, so each internal node stays in one channel.
4. Mb2 Mb5 with Ml1 and Ml2 interleaved.
5. The pass fingers, `-row_max` per row.

Each row has a channel below it and one above it. A channel holds met3 tracks assigned by left-edge. Pins drop to them in met2, with via1/via2 from `rung::via`. Same-net via2 pads closer than a pad plus `met2_s` are bridged in met2. A net that appears in more than one channel, plus vp vref vout vss x2, gets a met4 spine to the right of the rows.

Above the rows, four met3 feed lines run to the caps:
- **Cc** (`T = x2`, `CB = CT = vout`): met4 riser into the tab; met3–met5 tie on the left.
- **Co** (2 rows of `co_m/2` footprints, `T = vout` through a met4 bar under the tabs, `CB = CT = vss`): tie on the right.

Every device sits in its own kit guard ring (p-tap = vss, n-tap = vp). A `guard_ring -kind p` (vss, tied to the vss spine by a met1–met4 stack) closes around everything. The pins vp, vref, vout and vss are met4 labels on the spines.

**Reference vs schematic.** `rung::lnet_write` writes the LVS reference from the leaves' `.spice`. It holds exactly the devices of `spice/ldo.sp.tpl` as rendered by `size_ldo`, with these differences:
- (a) It adds the 2 pair dummies (nfet 10/4, all terminals on vss).
- (b) Each resistor unit is split into series segments (netgen merges them: `l` adds, `w` critical, tolerance 1 %).
- (c) The m=3/m=6 devices appear as single units (netgen merges parallel devices).

The sign-off (`make lvs CELL=ldo45`, issue 15) compares the flat layout with `ldo` of `build/spice`, the netlist that is simulated; it is CLEAN with no property errors. The template holds what the layout holds: the 2 pair dummies (XMd1, XMd2), the 0.35 um resistors as `res_high_po_0p35` (the class Magic extracts for that width, same kit model; `rung::hpo`), and the stacked `cap_mim_m3_2` ends as built (`XCc2 vout x2`, `XCo2 vout vss`: on one footprint the met4 is c0 of the m3_1 and c1 of the m3_2, and netgen does not permute MiM terminals).

**Results** (this machine, shared, one process):

| check | result | time |
|---|---|---|
| build ldo45 (`-pass_fingers 16 -cc_um 20x20`) | 91 leaves (16 pass, 8 mirp, 7 mirn, 3 casn, 1 pair, 1 nvt, 16 Rb + 30 Rd segments, Cc, 8 Co), 76 tracks, 13 spines. 240.6 × 272.6 µm = **0.066 mm²**; devices and routing take 159 × 157 µm, the Co block (8 × 52 × 52) and Cc take the rest | 0.75 s + Magic start |
| `make drc CELL=ldo45` | Magic drc(full) **0**, KLayout sky130A_mr (feol, beol, offgrid) **0** | 12 s (KLayout 9 s) |
| `make lvs CELL=ldo45` | **CLEAN**: 91 devices, 57 nets, hierarchical, leaves compared | 2.1 s |
| flat LVS vs schematic + dummies | **CLEAN**: 21 devices and 14 nets after netgen's series/parallel merge, no property errors | 2 s |
| LRC (`BLOCK='[MRC]*'`) | PASS: p ring closed | 2.2 s |
| `make pex CELL=ldo45` | 352 caps. vout–vss 3.30 pF and vout–x2 80 fF are mostly the extractor's MiM overlap double count (TOOLS §7, about 4.3 % of Co 80.5 pF and Cc 1.77 pF). pg–vss 33 fF, pg–vp 28 fF | 0.9 s |

**Sweep** (`tests/cases/ldo_sweep.txt`, 70 s). Every ok case passes DRC on both decks, LVS against the lnet reference and flat LVS against the schematic with dummies:

| case | options | size µm | mm² |
|---|---|---|---|
| ldo_p8 | 8 fingers, cc 20x20 | 240.6 × 272.6 | 0.066 |
| ldo_p12 | 12, cc 30x30 | 250.6 × 272.6 | 0.068 |
| ldo_p24 | 24 (2 pass rows), cc 40x40 | 260.6 × 282.6 | 0.074 |
| ldo_p32 | 32 (2 rows), cc 30x30, co_m 4 | 164.6 × 282.6 | 0.047 |

The 4 bad cases are refused with the expected text and write no file:
- `-cc_um 50x50 does not fit`
- `unknown option '-fingers'`
- `-pass_fingers '2'`
- `-cc_um 25x25 has no footprint leaf`

**`make ldo-layout-test`** (41 s) runs the following and exits non-zero on any failure:
- build ldo45;
- DRC;
- LVS (lnet and flat against the schematic);
- LRC;
- PEX;
- sweep set ldo_p8;
- the bad_cc and bad_opt cases;
- one planted fault: the 8-finger layout against the 16-finger schematic gives `FAIL: json-properties,properties`.

**Left / for the lead:**
- **Area.** The brief's 0.12 mm² is not met with the pump: cp5 is 0.090 mm² and ldo45 is 0.066 mm². Co alone (80.5 pF stacked) is 0.022 mm², and the rows leave about 0.017 mm² of white space beside and under the caps. Putting Co beside the device rows, or using fewer and larger units, would recover part of it.
- **Template fixes** (see the reference note above): the `cap_mim_m3_2` terminal order and `res_high_po_0p35`.
- **Leaves are tied to the current sizing.** `size_ldo` changed from xhigh_po to high_po during this work, and new resistor leaves were drawn for it. A future change stops `rung::ldo` with a message; redraw with `scripts/leaf/mk_ldo_*.tcl` (`ldo_resmap` and `ldo_leafmap` in `ldo.tcl`).
- **The lg variant** (`-variant lg`, loop opened at the divider) has no layout.
- **Routing.** Spines and channels are in plain metal. No shielding of vref/fb from pg or the supply was done.
- **Not in the top level yet.** The LDO is not yet placed in `rung::top`.

## The vp reservoir `vpres` (milestone 4, session 6; cut to 5 footprints in issue 16)

`rung::vpres NAME ?-n 5? ?-cols 3? ?-rows 2? ?-cap_um 40x40?` (`tcl/rung/vpres.tcl`, sizes from
`rung::size_vpres`, schematic `spice/vpres.sp.tpl`) tiles the pump's stacked MiM footprint
leaf `mimstk_40x40` by abutment, n footprints in cols columns filled bottom up (the last
column may be part full): the met3 plates merge (vss), the met5 frames merge (vss),
and the met4 tabs of each column meet (vp). A met4 bar under the grid joins the columns
(port vp); a met3 + met5 patch under the last column, right of its tab, carries the
met3-met5 stack (port vss). No device, so no guard ring of its own. Since issue 16 it is
vp's only reservoir (5 footprints, 126 x 88 um; it was 9 beside the pump's own 10): the pump
cells cp5 and cp5d are drawn with `-cres_fp 0`, and end just right of their last stage.

`rung::top ... -res vpres1` lays it at bgr1's lower-left corner, over rows routed on
met1/met2 only, and drops vp and vss in met4 to their channel tracks. Before drawing it
checks that the grid, with `top_res_clear`, stays left of bgr1's bottom pins and inside
bgr1. Magic extracts the overlap without trouble: lift DRC 0 on both decks, LVS clean
hierarchical and, for sign-off, flat against `lift` of `build/spice` (`make lvs`).

## Linear pump regulator `pumpctl` (issue 16, session 10)

`rung::pumpctl pctl1` (tcl/rung/pumpctl_lay.tcl, options `-ms_row 20 -cd_row 6`, checked before
drawing by `rung::pumpctl_check`, tests/t_pctl.tcl) places the leaves of spice/pumpctl.sp.tpl
with the LDO's row placer and channel router (place_ldo.tcl):
row 0 the nfets (bias diode, 8 tail units, the pair M1 M2 M2 M1), then the pfets (the lvt
mirror M3 M4 M4 M3 and the pass device Ms, 40 leaves of pfet W8/L0.15 in rows of 20), the
nfet-gate capacitors (Cd on vdrv, Css on the soft-start node) in rows of 6, and the resistor
row (Rss, Rbias, Rz, the pair's degeneration Rs1 Rs2, Rb, Rt). Cc (MiM 74.7 x 60 um, 9 pF:
60 um long so that its footprint fits the resistor row's height) sits over the resistor row,
top plate on the oz spine through a met3 feed line under it, bottom plate in met3 to the vdd
spine. Leaves: scripts/leaf/preg_lib.tcl (mag/leaf/preg_*; the burst comparator `pumpreg`,
preg1, and the 14 leaves only it used were removed in issue 16). pctl1 is 108.58 x 166.58 um
(0.0181 mm2), DRC 0 on both decks, LVS clean against its layout netlist and, flat, against
build/spice pumpctl, its guard ring closed (`make pctl-layout-test`, ~20 s). Other shapes
tried for lift's floorplan (`-ms_row/-cd_row`): 150.58 x 152.58 um (30/10, 24/10, 20/10),
176.58 x 136.58 and 176.58 x 152.58 um (44/10, 40/10, 40/6); none fits the 142 um beside
the pump, so lift keeps the default.

## lift with the linear regulator (issue 16, session 11)

`rung::top lift cp5 ldo45` (`-ctl pctl1 -res vpres1` by default) wires spice/lift.sp.tpl:
`Xctl vp vref vdrv vin vss pumpctl` and `Xclk clk vin phi1 phi2 vdrv vss clkdrv` (the clock
driver's supply is the regulator's output, its enable is vin). Floorplan:
- bottom row: cp5 (222.58 x 124.58 um without its reservoir), the vp riser, then pctl1 turned
  upside down (`ud`) so that its met4 spine ends face up to the channel; the channel runs over
  the taller of the two (pctl1, 166.58 um), leaving 42 um of empty height over the pump;
- top row: ldo45 with clk1 over it (turned 180 degrees), bgr1 with vpres1 over its lower rows,
  the vref riser;
- left column: the vdrv riser (3 um, top_vin_w: it carries the clock driver's supply current)
  from the clk1 vdd junction track down to the vdrv channel track; the vss and vin rails; the
  vin rail now rises over clk1 to take its en; the two phi risers.

lift is 398.68 x 442.58 um = 0.1764 mm2 (was 478.68 x 398.58 = 0.1908), liftd (the Dickson
rail) 398.68 x 476.58 = 0.1900 mm2 (was 0.2262). `make build`, `make drc CELL=lift|liftd`,
`make lvs CELL=lift|liftd|cp5|vpres1` on 2026-12-17 (session 11): DRC 0 on both decks, LVS
clean (flat, against build/spice).
