# PORTING.md: the thesis's Dickson pump moved to SKY130 (first version)

Source: Mabuza, "Charge pumps and floating gate devices for switching applications" (MEng dissertation, University of Pretoria, 2012) ("thesis" below), in ../shared/refs/, cited by section, equation, figure and table.
Measurements: docs/hand_pump.md, bench/thesis_dickson.sp, build/dev_pump/ (vt.sp, vt18.sp, vtf.sp, mim.sp).

## 1. What the thesis built and reports

- **Topology:** a 4-stage Dickson pump, with diode-connected NMOS at W = 10 um and L = 480 nm. The stage and load capacitors are MIM, 10 x 4.8 um, m = 4, "2.01 pF" (Figure 4.12, section 4.3, Figure B.2). The supply is 1.2 V at 20 MHz (section 4.3, Table 4.2).
- **Simulated output:** 4.5 V, where an ideal pump would give 4.8 V (section 4.3).
- **Theory:** 4.8 - 4 x 0.43 V = **3.08 V** (section 4.3, section 5.3.1).
- **Measured:** **2.96 V** (section 5.3.1, and the abstract).
  - Later the device failed at 1.5 V and then 0.6 V, after the supply and clock amplitude were raised above the 1.2 V device limit (section 5.3.1).
- **The thesis's own explanation:** process variation and IR drop on the interconnect (section 5.3.1). Its simulation showed only 0.3 V of total threshold drop, against 1.72 V expected (section 5.3.1).
- **Inconsistencies in the thesis:**
  - The Figure 4.15 run uses C_stage = 500 fF and C_load = 3.5 pF (Figure 4.15).
  - The layout caption gives one 10 x 4.8 um stage capacitor and labels only the load "(2 pF)" (Figure B.2).
  - So the fabricated stage capacitance may have been about 0.5 pF rather than 2 pF.

## 2. What changed and why

| item | thesis (IBM 8HP) | SKY130 port | reason |
|---|---|---|---|
| transfer devices | thin 1.2 V NMOS, Vt ≈ 0.43 V (section 4.3) | nfet_g5v0d10v5 / pfet_g5v0d10v5, L = 0.5 um (lmin) | Stage nodes reach 4.5-10 V. A thin oxide rated 1.2 V (section 5.3.1) is overstressed by the gate-bulk voltage of a body-grounded diode at the upper stages. The 5 V oxide family is the only one that survives. |
| clock driver | 1.2 V NOR non-overlap generator (section 2.5.1.2) | 1.8 V nfet_01v8 / pfet_01v8, supplied from VIN | The clock swing is VIN. No both-low dead time is allowed (the cross-coupled pump conducts backwards in it; TOOLS.md 1.1), so the phases are matched edges with a slight overlap (hand_pump.md §4). |
| threshold | 0.43 V | nfet_g5v0d10v5, measured (tt, W10/L0.5, BSIM): **0.838 / 1.186 / 1.395 V at Vsb = 0 / 2 / 4 V**. Constant-current method: 0.783 / 1.144 / 1.355. | A thicker oxide and higher doping give about twice the Vt. This is the price of 5 V tolerance. |
| diode body | bulk to ground (section 2.5.2): Vt rises stage by stage | isolated p-well in **deep n-well**, body to the diode's drain/gate | Removes the body effect. Forward Vbs lowers Vt: 0.749 V at +0.3 V, 0.673 V at +0.5 V. The p-well/n+ junction conducts only in the pumping direction. The DNW must sit at or above the p-well (stage output or vp). Tying the body to the output side forward-biases the junction in every blocking phase (measured: vp 0.18 V unloaded). |
| capacitor | MIM, 2.01 pF in 10 x 4.8 x 4 = 192 um^2, about 10 fF/um^2 as quoted (Figure 4.12) | cap_mim_m3_1 **2 fF/um^2** (model 2 fF*(W+0.15)(L+0.15); 40x40 = 3.224 pF measured by AC), plus cap_mim_m3_2 stacked on the same footprint: 6.45 pF per 1764 um^2 | A MOS capacitor would be denser per area, but it needs an inversion bias and a gate oxide rated for the node voltage. Its voltage coefficient is large, and its well-to-substrate parasitic is ~10-20 % of C. The MiM is linear and rated for the pump voltages. Its bottom plate (met3) to substrate is only **0.91 % of C for 40x40, 1.83 % for 10x10** (TOOLS.md 7), and that parasitic goes on the clock side, where it costs driver power, not output voltage. |
| stage | Dickson diode (drop of Vt per stage) | cross-coupled (CCVD) nfet+pfet per stage for the product; Dickson kept for comparison | The cross-coupled pair is gated with the full VIN swing. The loss per stage falls from Vt (0.7-1.4 V) to ~0.1 V of IR (measured), so 4 stages give 5.62 V at 1.62 V/130 uA/ss. A Dickson with the same capacitance per stage gives 3.59 V. |

## 3. Thesis port run

Bench: bench/thesis_dickson.sp, tt, 27 C, complementary 0/1.2 V clocks at 20 MHz, 1.2 V in.
- Circuit: 5 diodes of W=10 L=0.5, 4 stage caps and a load cap, each 2.004 pF (cap_mim_m3_1 31.5x31.5).
- Length: 30 us (600 cycles; 12.6 s wall) for CI. The values below are from 200 us runs (build/dev_pump/TH_long.log); the 30 us values are in brackets.
- The unloaded runs are still creeping at +6 mV per 40 us after 200 us. The 1 uA runs are settled.

| version | no load | 1 uA load | thesis figure |
|---|---|---|---|
| nfet_g5v0d10v5, body at ground | 2.24 V (1.94) | 1.32 V | – |
| nfet_g5v0d10v5, body = drain/gate (deep n-well) | **4.37 V** (4.02) | 3.38 V | simulated 4.5 V (section 4.3) |
| nfet_01v8 (thin, Vt 0.63 V), body at ground | 2.77 V (2.53) | 1.99 V | theory 3.08 V, measured 2.96 V (section 4.3, section 5.3.1) |
| ideal (N+1)*VDD | 6.0 V | | 4.8 V as the thesis counts it (section 4.3) |

- The thin device loses 0.63-0.95 V of Vt per stage as body effect builds up (measured 0.625/0.814/0.953 V at Vsb = 0/1/2 V).
- Its gate-to-bulk voltage reaches about vp, far above its 1.8 V rating, so the oxide scan flags it. This matches the kind of damage the thesis saw (section 5.3.1).

## 4. Which parasitics explain the thesis's shortfall (4.5 V simulated, 2.96 V measured)

1. **Unloaded simulation vs loaded measurement.**
   - With no load, a diode Dickson creeps up on subthreshold current towards (N+1)·VDD. Its output is set by leakage balance, not by Vt (here 4.37 V with 0.67-0.84 V Vt devices).
   - The thesis's 4.5 V simulation with "0.3 V drop due to threshold voltages" (section 5.3.1) is that regime.
   - A microampere of load (probe, pad and ESD leakage, the on-chip clock generator's coupling) restores the full Vt drop per stage: 4.37 V falls to 3.38 V here.
   - The measured 2.96 V lies close to the Vt-limited theory of 3.08 V (section 5.3.1). That is what a loaded diode pump gives.
2. **Body effect with the bulk at ground (section 2.5.2).**
   - Vt grows stage by stage (here 0.84 V rises to 1.4 V at 4 V), and eq. (2.42) (section 2.5.2) uses Vth(N).
   - The thesis's 3.08 V uses a constant 0.43 V. The measured 0.12 V shortfall against it is within the body-effect increase.
3. **Top-plate parasitic Cs.**
   - The swing per stage is V_CLK·C/(C+Cs) (eq. 2.40, section 2.5.2), and Cs/C = α (eq. 2.53-2.54, section 2.5.6).
   - With 0.5 pF stage caps (Figure 4.15, Figure B.2) instead of 2 pF, the diode junction and gate capacitances (W = 10 um, Figure B.2) and the wiring make α several percent to ~10 %. That costs 0.05-0.1 V per stage.
4. **Clock amplitude from the on-chip generator.**
   - The pump could not be measured separately from its clock generator (section 5.3.1). A driver that does not reach the full 1.2 V into 4 x 2 pF (dynamic load computed in section 4.2) lowers V_CLK in eq. 2.40 directly.
5. **Interconnect IR drop**, as the thesis names it (section 5.3.1). At microampere loads this is small, so it is the least likely of the five.

## 5. Status

Measured so far:
- the Vt table (tt)
- MiM capacitance (AC)
- the port table above (tt)
- the product CCVD and the Dickson at ss/tt/ff (hand_pump.md §5)

Still to come:
- the real bottom-plate ratio and Cs from extraction
- CCVD and Dickson deep-n-well layout
- port runs at other corners

## 5. Bottom-plate ratio from the layout (first extraction)

`make pex CELL=cp5` then `tclsh tcl/rung/bp_ratio.tcl -file build/pex/cp5/cp5_pex_c.spice`
reads the clock-side (met3 bottom plate) capacitance to substrate of the drawn pump:
about 155 fF per phase on 32.2 pF of pump capacitance per phase, a ratio of **0.49 %**,
half of the 0.91 % of a lone 40x40 cap_mim_m3_1 (TOOLS.md 7), because the stacked
cap_mim_m3_2 doubles C on the same met3 footprint. The bottom plate hangs on the clock, so
its effect on VOUT is indirect: it costs driver charge (0.49 % of the pumped charge per
edge) and slows the phase edges, i.e. at most a few mV of VOUT at 130 uA. 
Milestone 2 closes the loop: `rung::size_pump -bp_ratio auto` (the default) reads the ratio
with `rung::bp_ratio` from `build/pex/cp5/cp5_pex_c.spice` (or `$RUNG_PEX_PUMP`); the bench
targets depend on that extraction (`make bp-pex`, issue 15) and a bench that needs the ratio
without it is a status error, never a silent 0. No number is typed. The schematic pump
benches (`bench/pump_load_*.sp`, `pump_hold_xcoupled.sp`) get `cbp` = ratio x the MiM on
each phase from `bench/run.tcl` (0.157 pF per phase for cp5; it was a typed 0.24 pF
before). Benches on the extracted pump carry their own bottom plates (cbp ~ 0).
Effect on VOUT, tt/27 C/1.8 V/130 uA, open-loop pump: see the table below.

| bottom plate per phase | vp at 130 uA (open loop) |
|---|---|
| 0 (no parasitic) | 7.9807 V |
| 0.157 pF (extracted ratio 0.486 %) | 7.9794 V |

So the bottom plate moves VOUT of the pump by -1.3 mV at 130 uA (the clock driver holds its
edges), and nothing at the LDO output, which regulates. Its cost is driver charge:
0.157 pF x 1.8 V x 20 MHz x 2 phases = 11 uA of input current.
