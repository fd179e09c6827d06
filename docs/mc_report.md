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

Run time: 729 s wall (4 ngspice at once, shared machine; 25 min CPU) for 2 x 200 draws.

Limit: VOUT within +-2 % of 4.5 V (rows `vout`, `mc`). "Trimmed" = vout x vref_nom / vref (per-die
bandgap trim), plus the worst half trim step (0.095 %) on every run and on the 3-sigma figure.

| row | mean | sigma | min | max | worst \|dev\| (run) | \|mean-nom\|+3 sigma | yield (+-2 %) |
|---|---|---|---|---|---|---|---|
| VOUT untrimmed | 4.49876 V | 29.46 mV | 4.41880 V | 4.57192 V | 1.804 % (#85) | 1.991 % | 200/200 |
| VOUT trimmed | 4.49973 V | 8.24 mV | 4.48073 V | 4.52059 V | 0.553 % (#12) | 0.651 % -> `mc` PASS | 200/200 |
| VREF | 1199.74 mV | 7.74 mV | 1180.19 mV | 1220.49 mV | - | - | - |
| EA offset v(fb)-v(vref), whole chain | -0.01 mV | 2.01 mV | -5.65 mV | 4.92 mV | - | - | - |
| divider vout/v(fb) | 3.7498 | 0.0029 | 3.7407 | 3.7589 | - | - | - |
| EA offset, LDO alone (ldo_offset_mc) | 0.18 mV | 1.92 mV | -6.43 mV | 5.45 mV | - | - | - |
| input pair alone | 0.06 mV | 1.28 mV | -3.02 mV | 3.61 mV | - | - | - |

Untrimmed VOUT sits at the edge (3 sigma = 1.99 %, dominated by VREF: 7.7 mV x 3.75 = 29 mV);
trimmed it is 0.65 %, where what is left is the LDO's own error (EA offset 1.9 mV x 3.75 = 7.2 mV,
divider 0.08 %). Pelgrom comparison of the pair: `docs/matching.md`.

```
histogram VOUT untrimmed (limits 4.41 / 4.59 V):
        <   4.4100 V    0
    4.4100..4.4200   V    1 ##
    4.4200..4.4300   V    2 ####
    4.4300..4.4400   V    3 #####
    4.4400..4.4500   V    3 #####
    4.4500..4.4600   V   11 ###################
    4.4600..4.4700   V   17 #############################
    4.4700..4.4800   V    9 ###############
    4.4800..4.4900   V   30 ##################################################
    4.4900..4.5000   V   27 #############################################
    4.5000..4.5100   V   29 #################################################
    4.5100..4.5200   V   19 ################################
    4.5200..4.5300   V   24 ########################################
    4.5300..4.5400   V    9 ###############
    4.5400..4.5500   V    6 ##########
    4.5500..4.5600   V    5 #########
    4.5600..4.5700   V    4 #######
    4.5700..4.5800   V    1 ##
    4.5800..4.5900   V    0
       >=   4.5900 V    0
histogram VOUT trimmed:
        <   4.4700 V    0
    4.4700..4.4750   V    0
    4.4750..4.4800   V    0
    4.4800..4.4850   V    9 ##########
    4.4850..4.4900   V   17 ###################
    4.4900..4.4950   V   30 ################################
    4.4950..4.5000   V   47 ##################################################
    4.5000..4.5050   V   38 #########################################
    4.5050..4.5100   V   37 ########################################
    4.5100..4.5150   V   18 ####################
    4.5150..4.5200   V    2 ###
    4.5200..4.5250   V    2 ###
    4.5250..4.5300   V    0
       >=   4.5300 V    0
```
