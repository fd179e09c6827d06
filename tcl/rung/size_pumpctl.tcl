# rung::size_pumpctl -- sizes of the linear pump regulator (spice/pumpctl.sp.tpl).
# Hand analysis with numbers: docs/hand_pump.md section 10.
#
# Set point: vp = vref*(Rt+Rb)/Rb = vp_set. Loop (section 10.4):
#   L(s) = gm_ea*Z_o(s) * gm_s/(G_drv + s*Cd) * Gm_A*Rout/(1 + s*Rout*C_vp) * k
#   Z_o = r_o || (Rz + 1/(s*Cc)) || 1/(s*C_gs,Ms)
# with the pump's Gm_A = dI_out/dA ~ 240 uA/V, Rout ~ 80 kohm and G_drv = dI_drv/dA
# ~ 1.2 mA/V (measured at vp = 5.1 V), k = vref/vp_set. Crossover 1.2-4.5 MHz, phase margin
# 30-52 deg at C_vp = 32 pF (measured by injection).
namespace eval rung {}

# length (um) of a res_high_po chain of width w (one head pair counted, as the removed size_pumpreg did)
# that gives R ohm at rsh ohm/sq
proc rung::hpo_len {R w {rsh 300.0}} {
    set weff [expr {$w - 0.001 - 0.0672*(0.69-$w)}]
    set rhd  [expr {345.8/($weff+0.1558)}]
    return [expr {($R - $rhd)*$weff/$rsh - 0.247}]
}

proc rung::size_pumpctl {args} {
    set o [rung::opts size_pumpctl [dict create \
        vp_set  [rung::dget vp_set] \
        vref    [rung::dget vref_nom] \
        idiv    2.2e-6 \
        rd_w    0.35 \
        ibias   4.5e-6 \
        tail_m  8 \
        rs      4.53e3 \
        rz      27e3 \
        cc      9e-12 \
        cd      5e-12 \
        rss     1e6 \
        css     3.4e-12 \
        ms_m    40 \
    ] $args]
    dict with o {}
    foreach k {tail_m ms_m} { if {![string is integer -strict [set $k]] || [set $k] < 1} {error "size_pumpctl: -$k '[set $k]' must be a positive integer"} }
    foreach k {idiv ibias rs rz cc cd rss css} { if {![string is double -strict [set $k]] || [set $k] <= 0} {error "size_pumpctl: -$k '[set $k]' must be > 0"} }
    # divider: total from the current budget at the set point (as the removed size_pumpreg), no hysteresis
    set Rtot [expr {$vp_set/$idiv}]
    set Rb   [expr {$Rtot*$vref/$vp_set}]
    set Rt   [expr {$Rtot - $Rb}]
    # bias: I = (VIN_min - Vgs)/Rbias, Vgs ~ 0.55 V (nfet W2/L4), as the removed size_pumpreg; the tail
    # carries tail_m units (18 uA): the OTA's output slews Cc at 18 uA / 6 pF = 3 V/us and
    # its full-swing current through Rz (0.72 V) moves Ms most of its range at once; 9 uA
    # let vp droop to 4.74 V on a 95 uA step at ss 125 C (section 10.6)
    set Rbias [expr {([rung::dget vin_min] - 0.55)/$ibias}]
    # MiM: C = 2 fF/um^2 * (W+0.15)*(L+0.15); Cc is 60 um long so that its footprint
    # (62 um) fits the height of the resistor row it sits over (pumpctl_lay.tcl)
    set cc_l 60
    set cc_w [expr {$cc/(2e-15*($cc_l+0.15)) - 0.15}]
    # Cd: nfet_01v8 gate, Cox ~ 8.4 fF/um^2 (tox 4.1 nm) at W = L = 10 um: ~0.84 pF per unit
    set cd_w 10; set cd_l 10
    set cd_m [expr {max(1, int(round($cd/(8.4e-15*$cd_w*$cd_l))))}]
    # soft start: Css of the same units, tau = Rss*Css ~ 3.4 us (vp rises <= 1.5 V/us, the
    # pump can follow; section 10.6)
    set css_m [expr {max(1, int(round($css/(8.4e-15*$cd_w*$cd_l))))}]
    return [dict create \
        rd_w [rung::num $rd_w] rd_dev [rung::hpo $rd_w] \
        rt_l [rung::num [rung::hpo_len $Rt $rd_w]] rb_l [rung::num [rung::hpo_len $Rb $rd_w]] \
        rbias_l [rung::num [rung::hpo_len $Rbias $rd_w]] rz_l [rung::num [rung::hpo_len $rz $rd_w]] \
        rss_l [rung::num [rung::hpo_len $rss $rd_w]] css_m $css_m rs_l [rung::num [rung::hpo_len $rs $rd_w]] \
        cc_w [rung::num $cc_w] cc_l $cc_l \
        nb_w 2 nb_l 4 tail_m $tail_m \
        in_w 2 in_l 0.5 in_m 2 ld_w 2 ld_l 1 ld_m 2 \
        ms_w 8 ms_l 0.15 ms_m $ms_m \
        cd_w $cd_w cd_l $cd_l cd_m $cd_m \
    ]
}
