# rung::size_bgr -- sizes of the bandgap reference (spice/bgr.sp.tpl).
# Hand analysis with numbers: docs/hand_ref.md.
#
# Topology: PMOS-mirror bandgap. Q1 (1x) and R1+Q2 (Nx) carry the same current I,
# forced by the error amplifier to va = vb, so I = VT*ln(N)/R1 (PTAT).
# Output branch: vbg = VBE3 + I*R2 = VBE3 + (R2/R1)*VT*ln(N).
# Zero TC: R2/R1 = -dVBE/dT / ((k/q)*ln N).
proc rung::size_bgr {args} {
    set o [rung::opts size_bgr {
        ibias     2e-6
        n         8
        dvbe_dt   -1.44e-3
        r2_trim   -9
        rsh_hpo   300.0
        r_w       1
        cf_pf     40
        fc_hz     1500
        rf_w      0.35
        t_fast    40e-6
        rep_k     8
        pd_k      1
    } $args]
    dict with o {}
    set k_q 8.617e-5        ;# Boltzmann/q, V/K
    set T0  300.15
    set VT  [expr {$k_q*$T0}]
    # --- R1 sets the PTAT current: I = VT ln N / R1  (2 uA: 4 such branches +
    #     a half branch + start-up stay below the 15 uA budget at 125 C, where I is ~1.25x)
    set R1 [expr {$VT*log($n)/$ibias}]
    # res_high_po: R = rsh*(L+0.247)/W + 345.8/(W+0.156)   (kit model: body + one head)
    set rhead [expr {345.8/($r_w+0.1558)}]
    set r1_l [expr {($R1-$rhead)*$r_w/$rsh_hpo - 0.247}]
    # --- R2 from the zero-TC condition; dvbe_dt is the slope of VBE of the
    #     W0p68 PNP at 2 uA measured from -40 to 125 C, calibrated on the full
    #     circuit (PMOS mirror Vds mismatch and resistor TC included), see hand_ref.md.
    #     r2_trim: trim code, signed integer, 0.5 % of R2 per step (~2.2 mV on vref),
    #     -20..+20 = resistor tap selection on R2 (see hand_ref.md, trim).
    #     Default -9: the untrimmed core gives 1.2214 V at tt/27 C; code -9 brings the
    #     typical die to 1.2009 V = vref_nom (+0.08 %), so the LDO's integer 11:4 divider
    #     gives 4.50 V. Per-die trim at test picks the code that cancels mismatch
    #     (bench/vout_mc.sp models it; docs/hand_ref.md, trim).
    set ratio [expr {-$dvbe_dt/($k_q*log($n))}]
    set R2 [expr {$ratio*$R1*(1.0 + 0.005*$r2_trim)}]
    set r2_l [expr {($R2-$rhead)*$r_w/$rsh_hpo - 0.247}]
    # fast-start replica resistor: R2/rep_k as ONE short segment (it only has to carry
    # rep_k x the branch current for tens of us; matching is irrelevant), not rep_k
    # parallel copies of R2 (which cost rep_k x 700 um of poly)
    set r2r_l [expr {($R2/$rep_k-$rhead)*$r_w/$rsh_hpo - 0.247}]
    # --- amplifier NMOS load: W8/L20 x4, source degeneration Rn = 80 kohm (res_high_po
    #     W=1 L=266: 300*(266.2)/1 + 300 = 80 kohm) cuts its 1/f and white noise by
    #     (1+gm*Rn); high_po, not xhigh_po: a short xhigh_po's voltage coefficient turns
    #     negative at large |V| and one MC operating point converged to sn2 = 1.5e8 V.
    # --- filter: fc = 1/(2 pi Rf Cf). Cf = two stacked MiM layers (cap_mim_m3_1 + _2,
    #     2 fF/um^2 each) on one footprint; Rf = res_high_po W0.35 (fits under the MiM).
    #     Not xhigh_po: its voltage-coefficient term goes negative at large |V| and an ss
    #     start-up transient ran away to 1e9 V on vref.
    set cf_one [expr {$cf_pf/2.0}]
    set cf_side [expr {sqrt($cf_one*1e-12/2e-15) - 0.15}]
    set Rf [expr {1.0/(2*acos(-1)*$fc_hz*$cf_pf*1e-12)}]
    set weff [expr {$rf_w - 0.001 - 0.0672*(0.69-$rf_w)}]
    set rf_l [expr {($Rf - 345.8/($weff+0.1558))*$weff/$rsh_hpo - 0.247}]
    # --- fast start: tc rises at I_t/Ct; the replica (k x output branch) is cut
    #     once tc passes ~VDD-|Vtp|; I_t = I * (tm_w/tm_l)/(mp_w*mp_m/mp_l).
    # --- start-up kick (Mk, kk_m x nfet W0.42/L2, gate y, vdd -> o1): while y is high
    #     (core below ~1/4 of its current) it sources current into o1, which the amplifier
    #     alone slews at its start-up tail current into Co (~10 pF): that slew set the
    #     cold, slow-PMOS start-up (sf -40 C 1.62 V: 60+ us). y = 0 in operation, so Mk
    #     is off with Vgs = -o1 and leaves vref untouched (docs/hand_ref.md, start-up).
    set mp_w 8; set mp_l 8; set mp_m 2
    set tm_w 0.42; set tm_l 20
    set It [expr {$ibias*($tm_w/$tm_l)/($mp_w*$mp_m/$mp_l)}]
    set ct_f [expr {$It*$t_fast/0.9}]    ;# en flips when tc crosses the inverter threshold ~0.9 V
    set ct_side [expr {sqrt($ct_f/2e-15) - 0.15}]
    return [dict create \
        mp_w $mp_w mp_l $mp_l mp_m $mp_m pd_m [expr {$mp_m*$pd_k}] n3_m [expr {2*4*$pd_k}] rn3_m [expr {2*$pd_k}] \
        q1_m 1 q2_m $n \
        r_w [rung::num $r_w] r_dev [rung::hpo $r_w] r1_l [rung::num $r1_l] r2_l [rung::num $r2_l] \
        pa_w 20 pa_l 8 pa_m 4 \
        nl_w 8 nl_l 20 nl_m 4 rn_w 1 rn_dev [rung::hpo 1] rn_l 266 \
        co_w 20 co_l 20 co_m 3 \
        sp_w 0.5 sp_l 20 sp_a [rung::num [expr {0.5*0.29}]] sp_p [rung::num [expr {2*(0.5+0.29)}]] s1_m [expr {4*$mp_m}] yi_pw 1 yi_pl 1 yi_nw 0.42 yi_nl 4 st_w 0.42 st_l 2 kk_w 0.42 kk_l 2 kk_m 3 \
        rf_w [rung::num $rf_w] rf_dev [rung::hpo $rf_w] rf_l [rung::num $rf_l] \
        cf_w [rung::num $cf_side] cf_l [rung::num $cf_side] cf_m 1 \
        tm_w $tm_w tm_l $tm_l ct_w [rung::num $ct_side] ct_l [rung::num $ct_side] \
        sw_w 2 sw_l 0.5 su_w 0.42 su_l 20 iv_w 0.42 iv_l 2 rep_m [expr {$rep_k*$mp_m}] r2r_l [rung::num $r2r_l] rep_q [expr {$rep_k*1}] \
    ]
}
