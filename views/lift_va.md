### Verilog-A view of `lift` (views/lift.va)

`lift vin clk vout vss`, the same ports as spice/lift.sp.tpl. Build with `make va-build` (openvaf → build/views/lift.osdi). In ngspice: `pre_osdi build/views/lift.osdi`, `N1 vin clk vout 0 lm`, `.model lm lift ...`.
**Modelled:** VIN power-on (von); clock activity, taken from the duty of `clk` (a stuck clock stops the pump); start-up, following the reference (6-pole rise, 99 % `tstart` after power-on, independent of load as measured); the pumped rail vp (Thevenin pump `(N+1)·VIN·kv`, `rpump`, reservoir `cpump`, regulated at `vp_set`); the LDO as min(regulating branch `vout_nom − rout·I`, dropout branch `vp − rdo·I`), so VOUT drops out when the pump cannot hold vp; input current `iq + (N+1)·Ipump/eff`; PSRR vp→vout (exact at 1 kHz and at fclk, interpolated in load); and VOUT ripple at fclk, derived from the clock pin. `vp_ext=1` gives an LDO-only view (the vin port is vp), used for the AC PSRR.
**Parameters** (the defaults are tt/27 C/1.8 V, post-layout CI set, tag pex). They come from `build/sim/pex/{lift_tran,ldo_dc,ldo_psrr,pump_load_xcoupled}` and `tclsh scripts/va_compare.tcl -tag pex -fit 1` regenerates them. The source of each one is in its comment. vout_nom 4.5021 V, rout 43 Ω, rdo 1.93 kΩ, tstart 16.63 µs, iq 123.4 µA, eff 0.951, kv 0.983, rpump 19.9 kΩ, vp_set 5.097 V, psrr at fclk 50.2/36.6 dB and at 1 kHz 69.3/52.7 dB (0/100 µA), ripple at fclk 4.4/42.4 µV (long window, below; session 8, on the canonical extraction of issue 15). The ss_125_1.62 card is kept in scripts/va_compare.tcl.
**Bench and compare:** bench/va_lift.sp uses the lift_tran stimulus (VIN ramp 1 µs, clk from 1 µs, 60 µs) and the same measurements. It adds AC PSRR at fclk and 1 kHz, the LDO-only view's quiescent current and dropout (as ldo_dc) and a DC VIN sweep for the dropout edge. `make va-compare [VA_TAG=pex] [VA_OPTS=...]` runs the model at tt_27_1.8 and ss_125_1.62 with 0 and 100 µA loads. It reads the transistor-level lift_tran, ldo_psrr and ldo_dc results for the chosen tag (`-sim DIR` for another results folder) and prints a PASS/FAIL line for each quantity. It exits 1 on any FAIL or missing result. Ripple and input current are compared on lift_tran's **long-window** keys (`ripple_fclk_long`, `iin_avg_long`: up to 600 clock periods from 5 µs after start-up): the 40-period figures measure which regulation burst fell into the 2 µs window, and scatter x1.2–x6.3 (ripple) and up to 28 % (input current at 0 µA) between two runs of the same extracted circuit with its element order reversed; the long ones scatter x1.23 at 0 µA in that test, 5 % at 100 µA, and 1.7 % / 0.3 %. Over Magic's own cap orders the 0-µA figure took 4.4 to 9.4 µV (x2.1; a CI run failed on it in session 7). Since issue 15 the extraction is canonical (sorted), so one commit gives one figure and the compare is repeatable; a layout change that reorders the extraction can still move the 0-µA ripple by about x2 and then needs a refit (`-fit 1`). Every tolerance is strictly inside a card parameter off by ×2 or ×0.5, a swapped sign, or the other load's figure (`tests/t_va.tcl` holds this on committed fixture results, `make unit`):

| quantity | tolerance | why |
|---|---|---|
| VOUT | 0.05 % | catches vout_nom taken at 100 µA (0.09 % tt); model 0.01 % |
| vp_avg | 1 % | the model regulates vp 0.4–0.5 % above the transistor mean at 0 µA |
| start-up (99 %) | 10 % | model start-up is load-independent; ss 0/100 µA differ 2.6 % |
| input current | 5 % (100 µA), 10 % (0 µA) | long window; iq ×2 = +100 %, eff ×0.5 = +80 % |
| load regulation 0→100 µA | 1 mV abs | 3.8 / 7.3 mV: rout ×2 / ×0.5 moves it ≥ 1.9 mV |
| ripple at fclk | ×1.6 | long window; canonical extraction, so no scatter between runs of one commit; ×2 and ×0.5 fail |
| PSRR at fclk and 1 kHz | 1 dB | a factor 2 is 6 dB; 0 vs 100 µA differ 14–17 dB; model ≤ 0.33 dB |
| LDO iq, dropout | 5 % | DC; the model reproduces them |

Not compared: kv and rpump (the pump's open-loop strength) sit behind the regulator at these points; kv ×2 and rpump ×2 or ×0.5 change none of the figures (kv ×0.5 drops VOUT out at 100 µA and fails).
**Agreement (tag pex, session 7, 2026-12-16):** all 34 lines PASS on the run the cards were fitted to, and on its element-order-reversed twin. Worst cases: vp_avg +0.50 % (tt, 0 µA), ripple ×1.22 / ×0.76 (twin, 0 µA, 8–5 µV), PSRR at fclk +0.33 dB (ss, 100 µA), start-up −2.5 % (ss, 0 µA), input current −1.7 % (twin, 0 µA). Model dropout edge at 100 µA: VIN 1.16 V (tt) and 1.28 V (ss), with no transistor-level reference yet. A missing result is a FAIL.
**Tools:** OpenVAF-reloaded (it prints no version; build 0.2–0.6 s), ngspice-45 (OSDI, `N` prefix), tclsh 8.6.16. Model run: about 0.8 s per deck (four decks for the two points) on one core. One transistor-level lift_tran on the CI set takes 1–3.5 min (one core).
Limits: DC/op needs `clk` held at VIN/2 (it is read as "clocking"). Load interpolation covers 0–100 µA only. No noise and no load-step dynamics. Iq without a clock is not measured (the model draws `iq` whenever VIN is up).
