# rung::size_pumpreg -- sizes of the pump regulator (spice/pumpreg.sp.tpl).
# Hand analysis with numbers: docs/hand_ref.md.
#
# Rising trip (en HIGH, Rh shorted):  vp_hi = vref*(Rt+Rb+Ron)/(Rb+Ron)   -> set to vp_set
# Falling trip (en LOW, Rh in):       vp_lo = vref*(Rt+Rb+Rh)/(Rb+Rh)
# vp_hi - vp_lo ~= (vp_set - vref)*Rh/Rb  = hysteresis referred to vp.
proc rung::size_pumpreg {args} {
    set o [rung::opts size_pumpreg [dict create \
        vp_set  [rung::dget vp_set] \
        vref    [rung::dget vref_nom] \
        hyst    30e-3 \
        idiv    2.2e-6 \
        rd_w    0.35 \
        ibias   4.5e-6 \
        rsh     300.0 \
        ron_h   300.0 \
    ] $args]
    dict with o {}
    # Divider in res_high_po (300 ohm/sq; its model is a plain resistor). res_xhigh_po was
    # tried first: its voltage-coefficient term (bp2 < 0) turns the body resistance
    # negative at large |V|, and the operating point at vp = 0 converged to a false
    # solution (tap = 2772 V, sf corner). high_po W=0.35: weff = W-0.001-0.0672*(0.69-W),
    # R = 300*(L+0.247)/weff + 345.8/(weff+0.156) per device (one head).
    set weff [expr {$rd_w - 0.001 - 0.0672*(0.69-$rd_w)}]
    set rhd  [expr {345.8/($weff+0.1558)}]
    # total divider resistance from the current budget at the set point (<= 3 uA at 5.5 V)
    set Rtot [expr {$vp_set/$idiv}]
    set Rb0  [expr {$Rtot*$vref/$vp_set}]      ;# Rb+Rh_on, en HIGH
    set Rb   [expr {$Rb0 - $ron_h}]
    set Rt   [expr {$Rtot - $Rb0}]
    set Rh   [expr {$hyst*$Rb0/($vp_set - $vref - $hyst)}]
    foreach {k R} [list rt_l $Rt rb_l $Rb] {
        dict set s $k [rung::num [expr {($R - $rhd)*$weff/$rsh - 0.247}]]
    }
    # Rh (a few kohm), same resistor type and width
    set rh_w $rd_w
    dict set s rh_w $rh_w
    dict set s rh_dev [rung::hpo $rh_w]
    dict set s rh_l [rung::num [expr {($Rh + $ron_h - $rhd)*$weff/$rsh - 0.247}]]
    # compensated divider: Ct*Rt = (Cb + Cpar)*Rb; without it the tap time constant
    # (Rt||Rb ~ 400 kohm x ~60 fF) alone costs ~50 ns of the 100 ns delay budget.
    # MiM: C = 2 fF/um^2 * (W+0.15)^2; Cpar ~ 20 fF (pair gate + resistor).
    set Ct 100e-15
    set Cb [expr {$Ct*$Rt/$Rb0 - 20e-15}]
    dict set s cft_w [rung::num [expr {sqrt($Ct/2e-15) - 0.15}]]
    dict set s cfb_w [rung::num [expr {sqrt($Cb/2e-15) - 0.15}]]
    # bias: I = (VIN_min - Vgs)/Rbias, Vgs ~ 0.55 V (nfet W2/L4 at ~1.5 uA, measured)
    # (res_high_po like the divider, same weff/head formula). ibias 4.5 uA (was 1.5): the
    # burst loop's delay sets vp's swing and the burst rate; on the extracted lift the
    # 1.5 uA comparator left the bursts at 2-4 MHz, where the LDO rejects only 3-17 dB
    # (docs/hand_pump.md section 9). The real Vgs at 4.5 uA is ~0.6 V: ~4.2 uA at VIN_min.
    set rbias_w $rd_w
    set Rbias [expr {([rung::dget vin_min] - 0.55)/$ibias}]
    set rbias_l [expr {($Rbias - $rhd)*$weff/$rsh - 0.247}]
    # pair: W*L = 2 um^2 (small: tap node RC) -> sigma(Vt) = 3.36 mV/sqrt(2) = 2.4 mV per device;
    # referred to vp the offset is multiplied by vp_set/vref (~4.25).
    # mh: Ron ~ 300 ohm at Vgs = 1.62 V (nfet W4/L0.15), counted in Rb above.
    return [dict merge $s [dict create \
        rd_w [rung::num $rd_w] rd_dev [rung::hpo $rd_w] \
        mh_w 4 mh_l 0.15 \
        rbias_w $rbias_w rbias_dev [rung::hpo $rbias_w] rbias_l [rung::num $rbias_l] nb_w 2 nb_l 4 tail_m 2 \
        in_w 2 in_l 0.5 in_m 2 ld_w 1 ld_l 1 cs_w 2 cs_l 1 cs_m 1 \
        i1p_w 1 i1n_w 0.5 i2p_w 2 i2n_w 1 i_l 0.15 \
        dp_w 1 dp_l 1 dn_w 0.42 dn_l 4 md_w 0.42 md_l 0.5 \
        tp_w 1 tp_l 0.5 tn_w 1 tn_l 0.5 \
    ]]
}
