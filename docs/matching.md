# Matching: LDO error-amplifier input pair, Pelgrom vs Monte Carlo

The pair (`spice/ldo.sp.tpl` -> `build/spice/ldo.spice`, XM1a XM1b on fb, XM2a XM2b on vref):
four `sky130_fd_pr__nfet_g5v0d10v5` W=10 L=4 (um), one instance each (mult=1), ABBA common centroid,
bulk at vss; at tt 27 C each unit carries 1.11 uA (tail 4.44 uA), gm/Id = 15.8 V^-1, Vgs - Vth = 55 mV.

## The kit's mismatch model (files under `$PDK_ROOT/sky130A/libs.tech/combined/`, the library `bench/run.tcl` uses)

| what | where | value |
|---|---|---|
| mismatch switches in `tt_mm` | `sky130.lib.spice:292-297` | `MC_MM_SWITCH=1`, `mismatch_factor=1` (0 in `tt`) |
| Vth mismatch term of the device | `continuous/models_fet.spice:15391` | `delvto = ... + sw_mm_vth0_..nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1,1)/sqrt(l*w*mult)` |
| its coefficient | `continuous/models_global.spice:65` | `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03` ("data 11.6/sqrt(2)"), i.e. sigma(Vth) of ONE device = 8.2 mV um / sqrt(WL) |
| pair convention | `continuous/models_global.spice:56-57` | "between two devices: matching constant x sqrt(2/dimension)" -> A_VT (pair) = 11.6 mV um |
| beta / tox mismatch | `continuous/models_fet.spice:15389-15390` | commented out: this device has no current-factor mismatch in the kit |

## Pelgrom estimate

sigma(Vos) = A_VT / sqrt(W L per side) = sqrt(2) x 8.2 mV um / sqrt(2 x 10 um x 4 um)
= 11.6 mV um / sqrt(80 um2) = **1.297 mV**.
The kit has only the Vth term for this device, so Pelgrom's Vth formula is the whole of the
kit's model for the pair (no A_beta x Vov/2 term to add).

## Monte Carlo (`bench/ldo_offset_mc.sp`, tt_mm, 27 C)

Each draw: the LDO as rendered, vref held at 1.2 V by a source and vp at 5.1 V, DC operating
point -> whole-amplifier offset v(fb) - v(vref) (the divider's mismatch moves vout, not fb - vref);
then the same four units and wiring alone, tail current and drain voltage copied from that draw's
LDO operating point, differential gate voltage swept -> the voltage that balances the drain currents.

| | N | seeds | sigma | / Pelgrom |
|---|---|---|---|---|
| input pair alone | 1000 | 3216..3219 (4 x 250) | **1.306 mV** | **1.007** |
| input pair alone (`make mc-report`) | 200 | 2216..2219 (4 x 50) | 1.280 mV | 0.987 |
| whole EA (pair + PMOS mirror load + cascodes) | 1000 | 3216..3219 | 2.05 mV | - |
| whole EA, in the full chain with the bandgap (`vout_mc_chunk`) | 200 | 1216..1219 | 2.01 mV | - |

The statistical error of a sigma from N draws is 1/sqrt(2(N-1)): 2.2 % at N = 1000, 5 % at N = 200,
so MC and Pelgrom agree within it. Nominal (tt, no mismatch) pair offset is 1.5 nV; the whole
amplifier's systematic offset is 0.12 mV.
Reproduce: `tclsh bench/run.tcl -bench ldo_offset_mc -corner tt_mm -temp 27 -vin 1.8 -load 0 -tag off -params "runs=250 seed=3216"`
(and seeds 3217..3219), or `make mc-report` for the 200-draw figures.

The pair is not the largest term. The PMOS mirror load (pfet_g5v0d10v5 W=2 L=4, mult=3 per
side; `models_global.spice:71`, 12 mV um, "estimated"; `models_fet.spice:36925`) gives
sqrt(2) x 12 / sqrt(24) = 3.46 mV of load mismatch, referred to the input by
gm_load / gm_pair = 14.8 uS / 35 uS = 0.42 -> 1.47 mV. Pair and load together give
sqrt(1.30^2 + 1.47^2) = 1.96 mV, against 2.05 mV from the MC. At VOUT this is
x 3.75 = 7.7 mV (0.17 %) at 1 sigma. Per-die bandgap trim does not remove it. To reduce it,
the load area is the lever that does the most (a longer or wider L on Ml1/Ml2), before the pair.

## What common centroid does and does not remove

- ABBA puts the centroid of side A on the centroid of side B. A linear process gradient
  across the four units (oxide thickness, implant dose, stress, temperature) then moves both
  sides by the same amount and cancels to first order. Laid out side by side (AABB), the same
  gradient g would add about g x (2 unit pitches) of systematic offset. Interdigitation with
  dummies also makes the neighbours and the etch/STI environment the same for both sides.
- It does nothing for random mismatch (dopant count, line-edge roughness). Those draws are
  independent per unit, and sigma goes only with total gate area per side, 1/sqrt(WL). This is
  the 1.3 mV above, and neither the kit's AGAUSS-per-instance model nor real silicon lets a
  placement remove it. Splitting a side into units and cross-coupling them keeps the area the
  same and so keeps sigma the same.
- The schematic MC has no gradients (every instance draws independently around the same mean),
  so it cannot show what the centroid gains. That benefit is a layout property (`ldo45`
  placement). Quadratic gradients, and gradients that are not the same for the A and B
  interconnect, are not fully cancelled by a single ABBA row.
