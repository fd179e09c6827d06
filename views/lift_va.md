### Verilog-A view of `lift` (views/lift.va)

`lift vin clk vout vss`, the same ports as spice/lift.sp.tpl. Build with `make va-build` (openvaf → build/views/lift.osdi). In ngspice: `pre_osdi build/views/lift.osdi`, `N1 vin clk vout 0 lm`, `.model lm lift ...`.
**Modelled:** VIN power-on (von); clock activity, taken from the duty of `clk` (a stuck clock stops the pump); start-up, following the reference (6-pole rise, 99 % `tstart` after power-on, independent of load as measured); the pumped rail vp (Thevenin pump `(N+1)·VIN·kv`, `rpump`, reservoir `cpump`, regulated at `vp_set`); the LDO as min(regulating branch `vout_nom − rout·I`, dropout branch `vp − rdo·I`), so VOUT drops out when the pump cannot hold vp; input current `iq + (N+1)·Ipump/eff`; PSRR vp→vout (exact at 1 kHz and at fclk, interpolated in load); and VOUT ripple at fclk, derived from the clock pin. `vp_ext=1` gives an LDO-only view (the vin port is vp), used for the AC PSRR.
**Parameters** (the defaults are tt/27 C/1.8 V, schematic). They come from `build/sim/sch/{lift_tran,ldo_dc,ldo_psrr,pump_load_xcoupled}` and `tclsh scripts/va_compare.tcl -fit 1` regenerates them. The source of each one is in its comment. vout_nom 4.5019 V, rout 38.4 Ω, rdo 1.93 kΩ, tstart 21.97 µs, iq 96.5 µA, eff 0.977, kv 0.988, rpump 20.7 kΩ, vp_set 5.126 V, psrr at fclk 56.8/36.6 dB and at 1 kHz 69.3/52.7 dB (0/100 µA), ripple at fclk 26/113 µV. The ss_125_1.62 card is kept in scripts/va_compare.tcl.
**Bench and compare:** bench/va_lift.sp uses the lift_tran stimulus (VIN ramp 1 µs, clk from 1 µs, 60 µs) and the same measurements. It adds AC PSRR at fclk and a DC VIN sweep for the dropout edge. `make va-compare [VA_TAG=pex] [VA_OPTS=...]` runs the model at tt_27_1.8 and ss_125_1.62 with 0 and 100 µA loads. It reads the transistor-level lift_tran (and ldo_psrr) results for the chosen tag and prints a PASS/FAIL line for each quantity. It exits 1 on any FAIL or missing result. Tolerances:

| quantity | tolerance | why |
|---|---|---|
| VOUT, vp_avg | 1 % | brief; vp: regulation band ±16 mV |
| start-up (99 %) | 20 % | brief |
| input current | 15 % | brief; lift_tran averages only 2 µs of bursty regulation |
| load regulation 0→100 µA | 1 mV abs | measured 3.8 / 7.3 mV |
| ripple at fclk | ×2 or 20 µV abs | 17–113 µV from a 40-period projection of a bursty regulator |
| PSRR at fclk | 1 dB | one AC point |

**Agreement (tag sch, 2026-12-16):** all 26 lines PASS. Worst cases: vp_avg +0.61 % (model regulates 20–30 mV above the mean), PSRR +0.42 dB (ss, 100 µA), start-up −0.2 %, ripple ×0.97. VOUT, input current and load regulation are within 0.05 %. These points are also the ones the cards were fitted at, so this run checks the model's structure and the runner. The real test is another tag (post-layout, `VA_TAG=pex`) or a design change. Model dropout edge at 100 µA: VIN 1.17 V (tt) and 1.28 V (ss), with no transistor-level reference yet. **Shown to fail:** `VA_OPTS='-set "tstart=40e-6 eff=0.75"'` gives 4 FAIL (start-up +80 % at tt; input current +26 %/+23 %) and exit 1. A missing result is a FAIL.
**Tools:** OpenVAF-reloaded (it prints no version; build 0.2–0.6 s), ngspice-45 (OSDI, `N` prefix), tclsh 8.6.16. Model run: 4–8 s per point on an idle machine, 30–90 s with 4 in parallel while the machine was loaded. One transistor-level lift_tran takes 10–16 min.
Limits: DC/op needs `clk` held at VIN/2 (it is read as "clocking"). Load interpolation covers 0–100 µA only. No noise and no load-step dynamics. Iq without a clock is not measured (the model draws `iq` whenever VIN is up).
