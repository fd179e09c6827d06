# Area of `lift`: where it stands, and what the 0.12 mm² row needs

The area row is the lift layout's bounding box (`bench/area_layout.tcl`), against the
brief's ≤ 0.12 mm². It fails; spec/unmet.txt lists it with every other row not met.

## Session 5: 0.2389 → 0.1908 mm²

| step | lift | block change |
|---|---|---|
| session 4 | 562.68 × 424.58 µm = 0.2389 | — |
| LDO caps over its rows | 552.68 × 400.58 = 0.2214 | ldo45 0.0716 → 0.0274 mm² |
| clk under the pump's left end | 462.68 × 436.58 = 0.2020 | — |
| clk over the LDO, turned 180° | 478.68 × 398.58 = **0.1908** | — |

- The LDO rows are now routed on met1 tracks and met2 spines. That leaves met3..met5 free,
  so Co and Cc sit in a 3 × 3 grid of footprints over the rows.
- The electrical cost and its fix are in `docs/hand_ldo.md` §7: Co is turned (plane on
  vout) and Cc goes from 2 to 4 footprints.
- The top keeps one full-height column of met4 at the left: the en riser, the vss and vin
  rails, and both phi risers.
  - The pump and the top row start right of that column.
  - clk sits over the LDO, turned 180°, so that its phi pins face the risers.

## Issue 16 (session 11): 0.1908 → 0.1764 mm²

The linear pump regulator (pctl1) replaces the burst comparator (preg1), and the reservoirs
that only tamed the bursts are cut: the pump's own 10 footprints go, vpres1 over the bandgap
goes from 9 to 5 footprints and is vp's only reservoir (0.0088 mm² of footprint, over bgr1's
rows, so no area of its own).

| block | before | after |
|---|---|---|
| cp5 | 430.58 × 124.58 µm (0.0536 mm²) | 222.58 × 124.58 µm (0.0277 mm²) |
| regulator | preg1 76.58 × 122.58 µm (0.0094 mm²) | pctl1 108.58 × 166.58 µm (0.0181 mm²) |
| vpres1 | 9 footprints, 126 × 130 µm, over bgr1 | 5 footprints, 126 × 88 µm, over bgr1 |
| lift | 478.68 × 398.58 µm = 0.1908 mm² | 398.68 × 442.58 µm = **0.1764 mm²** |
| liftd | 476.68 × 474.58 µm = 0.2262 mm² | 398.68 × 476.58 µm = 0.1900 mm² |

pctl1 sits in the bottom row right of the pump, turned upside down so that its pins face the
channel; the channel runs over the taller of the two (pctl1), which leaves 42 µm of empty
height over the pump. The top row (ldo45 with clk1, bgr1) sets the width. Other pctl1 shapes
(docs/LAYOUT.md) are wider than the 142 µm beside the pump. Measured by `make build` on
2026-12-17 (session 11); the dense floorplan is issue 38.

## Blocks (drawn, session 5)

| block | size µm | mm² | MiM footprint (capm) mm² | poly + diff mm² | MiM over devices? |
|---|---|---|---|---|---|
| cp5 (pump) | 430.58 × 124.58 | 0.0536 | 0.0320 (20 stacked 40 × 40: 10 stage, 10 reservoir) | 0.0005 | no: caps in two rows, devices in a strip between |
| ldo45 | 162.58 × 168.58 | 0.0274 | 0.0216 (8 Co 50 × 50, 4 Cc 20 × 20) | 0.0035 | yes, all |
| bgr1 | 192.58 × 246.58 | 0.0475 | 0.0104 (Cf 100 × 100, Ct) | 0.0185 | partly: Cf/Ct over the top-left rows; about 0.036 mm² of rows have nothing above met2 |
| preg1 | 78.58 × 122.58 | 0.0096 | 0.0002 | 0.0014 | — |
| clk1 | 96.58 × 26.58 | 0.0026 | — | 0.0003 | — |
| vpres1 (session 6) | 126.00 × 130.00 | 0 (over bgr1) | 0.0151 (9 stacked 40 × 40, vp–vss) | — | yes: over bgr1's lower rows |
| sum | | 0.1407 | 0.0642 | | |

The blocks alone add up to 0.141 mm². That is more than the limit before any channel,
rail or ring, so no floorplan of these five cells can reach 0.12 mm². The lift bbox is
0.1908, which puts 74 % of it in the blocks.

## What 0.12 mm² needs

The design holds 0.064 mm² of MiM. Stacking doubles the density, but it is already used
everywhere. The devices, with their kit guard rings and routing, take about 0.06–0.07 mm²
beside that. The design therefore fits 0.12 mm² only if nearly all MiM lies over devices,
as it now does in the LDO. Planned, largest gain first:

**Session 6: the bandgap's free rows now hold `vpres1`** (9 footprints, the second vp
reservoir, docs/hand_pump.md section 8): it halves the vp swing of the burst regulation,
and the worst post-layout vout p-p with it, at no area cost. That room is therefore no
longer free for item 1 as written: about 3 footprints' worth is left there. Moving the
pump's own 10 reservoir footprints into the top level now means finding other room (the
empty 80 × 126 µm over preg1 holds 3, the 163 × 46 µm over clk1 none with the bar), or
giving back the ripple gain. The two rows pull the reservoir in opposite directions while
the pump is regulated in bursts; a linear (burst-free) pump regulation would let both
reservoirs shrink and is the change that serves area and ripple together.

1. **Pump reservoir to the top level, over the bandgap rows.**
   - The vp–vss reservoir (10 footprints, 0.0176 mm²) closes the regulation loop with
     preg, and that loop only closes in lift anyway. The bandgap has about 0.036 mm² of rows
     with nothing above met2.
   - The pump then keeps its 10 stage footprints: 5 columns, about 220 × 130 µm instead of
     431 × 125 µm.
   - Schematic: `spice/pump_*.sp.tpl` lose XCR1/XCR2 and lift gains a `vpres` block. The
     pump-only benches instantiate `vpres`.
   - Estimate: about 0.165 mm² with a two-column floorplan: pump and clk, then the LDO, in
     one column; bgr and preg in the other.
2. **Pump stage caps over devices.**
   - The pump's own devices are small: 0.0005 mm² of poly and diff.
   - The stage caps could sit over the LDO or bandgap rows only if those blocks give up
     their own caps' place. That requires a top level that owns one MiM "roof" over every
     block's device rows (blocks routed on li/met1/met2 only).
3. **Bandgap rows.**
   - About 40 % of bgr1 is channels and the spine field (20 spines). Row 0's resistor
     stripes (45–53 µm long) set a 70 µm row.
   - Shorter stripes in more columns would cut about 20 µm of height. That is worth about 5 %
     of lift.

Items 1 and 2 change the block partition (the reservoir leaves the pump subckt), so the
schematics, the LVS references, the pump benches and the pump faults all follow. They
are the next step for issue 5. The spec row stays at 0.12 mm², because the brief's table
is fixed after the first milestone.
