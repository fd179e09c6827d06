# Mismatch Monte Carlo report (`make mc-report RUNS=200`)

tt_mm (kit `*_mm` section, `mc_source` redraw), 27 C, VIN 1.8 V, no load; 200 draws per bench.
Driver `bench/mc.tcl`, benches `bench/vout_mc_chunk.sp` (bandgap + LDO start-up transient) and
`bench/ldo_offset_mc.sp` (LDO with vref from a source, DC, plus the input pair alone).
Full text with per-run file: `build/sim/mc/report.txt`, `build/sim/mc/runs.txt`.

Tools: ngspice-45, magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, tclsh 8.6.16; PDK sky130A (sky130_fd_pr afc63d2) at /opt/pdk

Seeds: 4 fixed chunks per bench, `setseed` once per chunk, then `mc_source` before every draw.
vout_mc_chunk chunk j (draws 50j..50j+49): seed 1216+j; ldo_offset_mc chunk j: seed 2216+j
(`MC_SEED0=1216`). The draws depend on RUNS, MC_CHUNKS and MC_SEED0 only, not on JOBS.
Seeds must stay below 1e6: ngspice passes `$&seed` with 6 significant digits.
Netlists: session 8 (issue 15), with the LDO input pair's two end dummies in `spice/ldo.sp.tpl`;
their mismatch draws shift every later draw, so every figure below differs from the earlier
report by sampling alone (untrimmed 3 sigma: 1.99 % and 2.12 % in earlier runs, 2.08 % here).

Run time: 34.4 s wall (4 ngspice at once) for 2 x 200 draws.

Limit: VOUT within +-2 % of 4.5 V (rows `vout`, `mc`). "Trimmed" = vout x vref_nom / vref (per-die
bandgap trim, a model: lift has no trim hardware, issue 19), plus the worst half trim step (0.095 %)
on every run and on the 3-sigma figure.

| row | mean | sigma | min | max | worst \|dev\| (run) | \|mean-nom\|+3 sigma | yield (+-2 %) |
|---|---|---|---|---|---|---|---|
| VOUT untrimmed | 4.50182 V | 30.56 mV | 4.40331 V | 4.57200 V | 2.149 % (#87) | 2.078 % -> `mc` UNMET (issue 19) | 199/200 |
| VOUT trimmed (model) | 4.50070 V | 8.39 mV | 4.47537 V | 4.52772 V | 0.711 % (#114) | 0.670 % | 200/200 |
| VREF | 1200.30 mV | 8.00 mV | 1178.24 mV | 1220.22 mV | - | - | - |
| EA offset v(fb)-v(vref), whole chain | 0.02 mV | 2.00 mV | -5.78 mV | 5.72 mV | - | - | - |
| divider vout/v(fb) | 3.7505 | 0.0033 | 3.7422 | 3.7582 | - | - | - |
| EA offset, LDO alone (ldo_offset_mc) | 0.03 mV | 2.08 mV | -4.86 mV | 5.45 mV | - | - | - |
| input pair alone | -0.20 mV | 1.30 mV | -4.03 mV | 2.72 mV | - | - | - |

Untrimmed VOUT misses the limit (3 sigma = 2.08 %, one run of 200 outside +-2 %), dominated by
VREF: 8.0 mV x 3.75 = 30 mV; trimmed it is 0.67 %, where what is left is the LDO's own error
(EA offset 2.0 mV x 3.75 = 7.5 mV, divider 0.09 %). Pelgrom comparison of the pair:
`docs/matching.md`. CI's spec row `mc` runs `bench/vout_mc.sp` with 200 draws of its own seed
(20261216): 2.23 % untrimmed in session 8.

```
histogram VOUT untrimmed (limits 4.41 / 4.59 V):
        <   4.4100 V    1 ##
    4.4100..4.4200   V    0
    4.4200..4.4300   V    0
    4.4300..4.4400   V    5 #########
    4.4400..4.4500   V    4 #######
    4.4500..4.4600   V    6 ###########
    4.4600..4.4700   V   10 ##################
    4.4700..4.4800   V   24 ##########################################
    4.4800..4.4900   V   26 #############################################
    4.4900..4.5000   V   20 ###################################
    4.5000..4.5100   V   18 ################################
    4.5100..4.5200   V   29 ##################################################
    4.5200..4.5300   V   20 ###################################
    4.5300..4.5400   V   14 #########################
    4.5400..4.5500   V   12 #####################
    4.5500..4.5600   V    8 ##############
    4.5600..4.5700   V    1 ##
    4.5700..4.5800   V    2 ####
    4.5800..4.5900   V    0
       >=   4.5900 V    0
histogram VOUT trimmed:
        <   4.4700 V    0
    4.4700..4.4750   V    0
    4.4750..4.4800   V    1 #
    4.4800..4.4850   V    5 #####
    4.4850..4.4900   V   15 #############
    4.4900..4.4950   V   25 #####################
    4.4950..4.5000   V   43 ####################################
    4.5000..4.5050   V   61 ##################################################
    4.5050..4.5100   V   28 #######################
    4.5100..4.5150   V    9 ########
    4.5150..4.5200   V   10 #########
    4.5200..4.5250   V    2 ##
    4.5250..4.5300   V    1 #
       >=   4.5300 V    0
```
