// lift.va -- behavioural (Verilog-A) view of the rung-lift top block `lift`
//   ports (as spice/lift.sp.tpl): vin clk vout vss
//   vin : 1.8 V core supply         clk : 0/vin square wave, 20 MHz (pump clock pin)
//   vout: regulated 4.5 V, 0..100 uA vss : ground
// Build: openvaf views/lift.va -o build/views/lift.osdi  (make va-build)
// Use  : ngspice .control `pre_osdi build/views/lift.osdi`; instance `N1 vin clk vout 0 lm`,
//        `.model lm lift [param=value ...]`.
//
// What it models (each part named after the transistor-level block it stands for):
//  * en   : VIN presence, smooth step at VIN = von.
//  * clkon: clock activity: V(clk) low-passed (tau_det) gives the duty; on for 0.2 < duty < 0.8
//           (a stuck-low or stuck-high clock stops the pump). For a DC/op analysis hold clk at
//           DC vin/2: the model then sees "clocking" (convenience, not physics).
//  * r    : the reference (bgr + its RC filter, fast start) normalised 0..1, an S-shaped rise
//           after en (six-pole, ends sharply; a single pole would still move VOUT at 60 us); the soft start
//           of the real block (vp follows 4.25*vref, VOUT follows vref) makes VOUT start-up
//           follow vref, independent of load (measured: ss 0 and 100 uA give 35.0 / 34.9 us).
//           VOUT is at 99 % tstart after en.
//  * vp   : internal pumped rail, reservoir cpump, fed by the pump as a Thevenin source
//           (vopen = (N+1)*VIN*kv, series rpump) gated by clkon and by the regulator
//           (smooth comparator around vp_set*r, width vhys: the model's stand-in for the
//           linear regulator pumpctl, whose averages it reproduces).
//  * LDO  : output current = smooth min of the regulating branch (vout_nom*r + line/PSRR
//           term + ripple - V(vout))/rout and the dropout branch (V(vp) - V(vout))/rdo.
//           => VOUT = vout_nom - rout*I while regulated; VOUT = vp - rdo*I in dropout.
//  * PSRR : vp -> vout transfer H(s) = k_lf + k_hf*s*tau_h/(1+s*tau_h), k_lf from psrr at 1 kHz,
//           k_hf solved so |H(j*2*pi*fclk)| is exactly the measured psrr at fclk; both
//           interpolated (in dB) linearly in load between 0 and iref.
//  * ripple at fclk: the clock square wave (+-1, fundamental 4/pi) scaled so the fclk component
//           of VOUT is `ripple` p-p (interpolated in load between ripple0 and ripple), while the
//           pump runs.
//  * input current: I(vin) = en*iq + (N+1)*Ipump/eff  (Ipump: pump output current into vp; in
//           steady state = Iload, so Iin = iq + (N+1)*Iload/eff).
//  * vp_ext=1: LDO-only view: the vin port IS the pumped rail (like bench/ldo_psrr.sp: vp driven
//           by a source, vref ideal). Used for the AC PSRR bench; vin then supplies Iout+iq_ldo.
//
// Defaults: tt, 27 C, VIN 1.8 V, post-layout CI set (tag pex), measured 2026-12-17 with
// bench/run.tcl (ngspice-45, sky130A combined lib). Sources per parameter below:
//   [LT0]/[LT1] build/sim/pex/lift_tran/tt_27_1.8_{0,100e-6}.res (ripple and input current:
//               the long-window keys ripple_fclk_long, iin_avg_long, up to 600 clock periods)
//   [DC]  build/sim/pex/ldo_dc/tt_27_1.8_*.res     [PS0]/[PS1] build/sim/pex/ldo_psrr/tt_27_1.8_{0,100e-6}.res
//   [PL]  build/sim/pex/pump_load_xcoupled/tt_27_1.8_{0,130e-6}.res (regulation off)
// Other corners: scripts/va_compare.tcl holds the measured ss_125_1.62 card.
`include "constants.vams"
`include "disciplines.vams"

module lift(vin, clk, vout, vss);
    inout vin, clk, vout, vss;
    electrical vin, clk, vout, vss;
    electrical vp, r, ck, lp, r1, r2, r3, r4, r5;  // internal: pumped rail, reference state (r1..r5: its poles), clock average, PSRR high-pass

    parameter integer vp_ext = 0 from [0:1];        // 1: vin port is the pumped rail (LDO-only view)
    // defaults: POST-LAYOUT tt/27 C/1.8 V (tag pex, the CI set: extracted cp5, ldo45, pctl1), refitted
    // by scripts/va_compare.tcl -tag pex -fit 1 on 2026-12-17 (session 11: the issue-16 design, the
    // linear regulator pumpctl and vpres of 5 footprints; ripple and iq/eff from the long-window
    // keys, results of make test on the working tree before its commit); comments name the bench
    parameter real vout_nom = 4.50148 from (0:inf);  // V, VOUT at 0 uA, vout [LT0]
    parameter real rout     = 40.2 from [0:inf);  // ohm, (vout[LT0]-vout[LT1])/100 uA = (4.50148-4.49746)/100 uA
    parameter real rdo      = 1932   from (0:inf);  // ohm, dropout 0.1932 V at 100 uA [DC] / 100 uA
    parameter real tstart   = 1.708e-05 from (0:inf);  // s, en -> VOUT 99 %: t_startup 17.63 us [LT1] - 0.556 us (VIN ramp crosses von)
    parameter real von      = 1.0    from (0:inf);   // V, VIN at which the block is taken as powered (set; the bgr starts at 0.53..0.87 V, hand_ref.md)
    parameter real iq       = 0.0001825 from [0:inf);  // A, input current at 0 uA: -iin_avg_long [LT0]
    parameter real eff      = 0.9802   from (0:1];  // (N+1)*100 uA/(Iin(100u)-Iin(0)), iin_avg_long [LT1,LT0]
    parameter integer nstages = 5 from [1:inf);      // pump stages (design.tcl pump_stages)
    parameter real kv       = 0.9834 from (0:inf);  // vopen/((N+1)*VIN): vp_avg unloaded [PL]
    parameter real rpump    = 1.991e+04 from (0:inf);  // ohm, (vp_avg at 0 - vp_avg at 130 uA)/130 uA [PL]
    parameter real cpump    = 32.2e-12 from (0:inf); // F, vp reservoir: vpres, 5 stacked MiM footprints (docs/hand_pump.md 10.8)
    parameter real vp_set   = 5.1254   from (0:inf);  // V, vp_avg at 0 uA [LT0] (regulation point, design 5.1)
    parameter real vhys     = 0.016  from (0:inf);   // V, regulation smoothing (modelling choice; kept from the burst comparator's half hysteresis)
    parameter real psrr0_db = 50.18  from [0:inf);  // dB at fclk, 0 uA [PS0]
    parameter real psrr_db  = 36.62  from [0:inf);  // dB at fclk, iref [PS1]
    parameter real psrr0_lf_db = 69.26 from [0:inf);  // dB at 1 kHz, 0 uA [PS0]
    parameter real psrr_lf_db  = 52.7 from [0:inf);  // dB at 1 kHz, iref [PS1]
    parameter real ripple0  = 1.711e-06 from [0:inf);  // V p-p at fclk, 0 uA, ripple_fclk_long [LT0]
    parameter real ripple   = 1.154e-05 from [0:inf);  // V p-p at fclk, iref, ripple_fclk_long [LT1]
    parameter real iref     = 100e-6 from (0:inf);   // A, load at which psrr_db/ripple were measured
    parameter real iq_ldo   = 1.327e-05 from [0:inf);  // A, LDO quiescent from vp, iq [DC] (vp load; its input share is in iq)
    parameter real fclk     = 20e6   from (0:inf);   // Hz, clock frequency the PSRR/ripple figures refer to
    parameter real tau_det  = 200e-9 from (0:inf);   // s, clock-activity filter (modelling choice)

    real vin_v, en, duty, clkon, vopen, greg, ip, ireg0, iload, x, kl, k_lf, k_f, ar, ai, a2, k_hf;
    real tau_r, iqvp, pdb, plf, rip, sq, vtgt, ireg, ido, iout, dd, smooth_i, hp, vset;

    analog begin
        vin_v = V(vin, vss);
        smooth_i = 1e-7;                              // A, softness of the reg/dropout min
        // ---- reference state r (0..1), six-pole rise after en
        if (vp_ext) en = 1.0;
        else en = 0.5*(1.0 + tanh((vin_v - von)/0.02));
        // six equal first-order sections (Erlang-6 step response): linear, so DC is r = en with
        // no Newton trouble, and the tail is short (a single pole would still move VOUT by
        // ~200 V/s at 60 us and bias the fclk projection). 99 % at 13.1085*tau, tau = tstart/13.1085.
        tau_r = tstart/13.1085;
        I(r1) <+ V(r1) - en;     I(r1) <+ tau_r*ddt(V(r1));
        I(r2) <+ V(r2) - V(r1);  I(r2) <+ tau_r*ddt(V(r2));
        I(r3) <+ V(r3) - V(r2);  I(r3) <+ tau_r*ddt(V(r3));
        I(r4) <+ V(r4) - V(r3);  I(r4) <+ tau_r*ddt(V(r4));
        I(r5) <+ V(r5) - V(r4);  I(r5) <+ tau_r*ddt(V(r5));
        I(r)  <+ V(r) - V(r5);   I(r)  <+ tau_r*ddt(V(r));
        // ---- clock activity
        I(ck) <+ V(ck) - V(clk, vss);
        I(ck) <+ tau_det*ddt(V(ck));
        duty = V(ck)/max(vin_v, 0.1);
        clkon = 0.25*(1.0 + tanh((duty - 0.2)/0.03))*(1.0 + tanh((0.8 - duty)/0.03)) * en;
        // ---- pumped rail
        vset = vp_set*V(r);
        if (vp_ext) begin
            I(vp) <+ (V(vp) - vin_v)/1e-3;            // vp follows the vin port
            ip = 0.0;
        end else begin
            vopen = (nstages + 1)*vin_v*kv;
            greg = 0.5*(1.0 - tanh((V(vp) - vset)/vhys));
            ip = clkon*greg*max(vopen - V(vp), 0.0)/rpump;
            I(vp) <+ -ip;
            I(vp) <+ cpump*ddt(V(vp));
            iqvp = iq_ldo*V(vp)/vp_set;               // LDO bias + regulator divider on vp
            I(vp) <+ iqvp;
        end
        // ---- load estimate (for the load-interpolated PSRR and ripple): the regulating branch's
        // current, with its low-frequency vp term k_lf*(V(vp) - vset)/rout taken out (k_lf from a
        // first estimate): in the LDO-only view vp sits at 5.1 V, 35 mV off vset at ss, and that
        // term read as 3 % of iref moved the 100 uA PSRR by 0.8 dB
        ireg0 = (vout_nom*V(r) - V(vout, vss))/rout;
        x = min(max(ireg0, 0.0), iref)/iref;
        k_lf = pow(10.0, -(psrr0_lf_db + (psrr_lf_db - psrr0_lf_db)*x)/20.0);
        ireg0 = ireg0 + k_lf*(V(vp) - vset)/rout;
        iload = min(max(ireg0, 0.0), iref);           // interpolation only, no extrapolation beyond iref
        x = iload/iref;
        // ---- PSRR vp -> vout: H = k_lf + k_hf*s*tau/(1+s*tau), tau = 20/(2 pi fclk)
        pdb = psrr0_db + (psrr_db - psrr0_db)*x;
        plf = psrr0_lf_db + (psrr_lf_db - psrr0_lf_db)*x;
        k_f = pow(10.0, -pdb/20.0);
        k_lf = pow(10.0, -plf/20.0);
        kl = 20.0;                                    // fclk / high-pass corner
        ar = kl*kl/(1.0 + kl*kl); ai = kl/(1.0 + kl*kl); a2 = ar*ar + ai*ai;
        k_hf = (-k_lf*ar + sqrt(max(k_lf*k_lf*ar*ar - a2*(k_lf*k_lf - k_f*k_f), 0.0)))/a2;
        I(lp) <+ V(lp) - V(vp);
        I(lp) <+ kl/(2.0*`M_PI*fclk)*ddt(V(lp));
        hp = V(vp) - V(lp);
        // ---- ripple at fclk (square wave +-1 from the clock pin, fundamental amplitude 4/pi)
        rip = ripple0 + (ripple - ripple0)*x;
        sq = 2.0*V(clk, vss)/max(vin_v, 0.1) - 1.0;
        if (vp_ext) sq = 0.0;
        // ---- LDO output
        vtgt = vout_nom*V(r) + k_lf*(V(vp) - vset) + k_hf*hp + clkon*(rip/2.0)*(`M_PI/4.0)*sq;
        ireg = (vtgt - V(vout, vss))/rout;
        ido = 0.5*(V(vp) - V(vout, vss) + sqrt(pow(V(vp) - V(vout, vss), 2) + 1e-6))/rdo;  // >= 0: no reverse flow
        dd = ireg - ido;
        iout = 0.5*(ireg + ido - sqrt(dd*dd + smooth_i*smooth_i));
        I(vss, vout) <+ iout;
        if (vp_ext) I(vin, vss) <+ iout + iq_ldo;
        else begin
            I(vp) <+ iout;                              // the LDO output current comes from vp
            I(vin, vss) <+ en*iq + (nstages + 1)*(ip - iqvp)/eff;   // iq holds the LDO's share at 0 uA
        end
    end
endmodule
