# rung::size_ldo -- sizes of the capless LDO (template spice/ldo.sp.tpl).
# Hand analysis with numbers: docs/hand_ldo.md.  Returns a dict whose keys are
# exactly the template's placeholders.
#   rung::size_ldo ?-name ldo? ?-pass_fingers 16? ?-cc_um 20x20? ?-variant lg? ...
proc rung::size_ldo {args} {
    set o [rung::opts rung::size_ldo {
        name        ""
        variant     normal
        pass_fingers 16
        pass_w      1
        pass_l      2.5
        cc_um       20x20
        cc_m        4
        co_um       50x50
        co_m        8
        idiv        8e-6
        ib          0.82e-6
        tail_ratio  6
        rdiv_w      1
        div_unit_n  15
    } $args]
    dict with o {}
    set d [dict create]
    # ---- name / loop-gain variant: the loop is opened at the divider tap only.
    if {$variant eq "lg"} {
        dict set d name [expr {$name eq "" ? "ldo_lg" : $name}]
        dict set d extra_ports "fbd fbi"
        set fb_div fbd; set fb_ea fbi
    } elseif {$variant eq "normal"} {
        dict set d name [expr {$name eq "" ? "ldo" : $name}]
        dict set d extra_ports ""
        set fb_div fb;  set fb_ea fb
    } else { error "rung::size_ldo: -variant must be normal or lg" }
    dict set d fb_ea $fb_ea

    set vout [rung::dget vout_nom]
    set vref [rung::dget vref_nom]
    # res_high_po (kit model, continuous/models_resistors.spice): R = 300*(L+0.247)/weff
    # + 345.8/(weff+0.1558), weff = W - 0.001 - 0.0672*max(0.69-W,0). The linear high_po is
    # used, not xhigh_po: xhigh_po's voltage coefficient (bp2 < 0) turns its resistance
    # negative at large trial voltages, and Newton then finds non-physical roots
    # (measured: vout = 6.1 V > vp in a mismatch run, vout = -4.5 V at ff/-40 C).
    set rs 300.0
    set weffof {{w} {expr {$w - 0.001 - 0.0672*max(0.69-$w,0)}}}
    set lof {{r w} {
        set we [expr {$w - 0.001 - 0.0672*max(0.69-$w,0)}]
        expr {($r - 345.8/($we+0.1558))*$we/300.0 - 0.247}
    }}

    # ---- divider: ratio vout/vref = 3.75 = (top+bot)/bot -> top:bot = 2.75:1
    # = 11:4 unit segments (exact with 15 equal units, heads included).
    set ratio [expr {$vout / $vref}]
    set nbot 4
    set ntop [expr {round($nbot * ($ratio - 1.0))}]
    if {abs($ntop - $nbot*($ratio-1.0)) > 1e-6} {
        error "size_ldo: ratio $ratio not an integer multiple of 1/$nbot"
    }
    set ntot [expr {$ntop + $nbot}]
    # Rtot = vout/idiv; unit length from rs: R = rs*L/weff (heads ~110 Ohm ignored)
    set runit [expr {$vout / $idiv / $ntot}]
    set ldiv  [apply $lof $runit $rdiv_w]
    set lines {}
    set nodes [list vout]
    for {set i 1} {$i < $ntop} {incr i} {lappend nodes dt$i}
    lappend nodes $fb_div
    for {set i 1} {$i < $nbot} {incr i} {lappend nodes db$i}
    lappend nodes vss
    for {set i 0} {$i < $ntot} {incr i} {
        lappend lines "XRd$i [lindex $nodes $i] [lindex $nodes [expr {$i+1}]] vss [rung::hpo $rdiv_w] L=[rung::num $ldiv] mult=1 m=1"
    }
    dict set d div_block [join $lines \n]
    dict set d div_top_n $ntop
    dict set d div_bot_n $nbot

    # ---- bias: Ib = (vref - Vgs_nvt)/Rb.  Native device (nfet_05v0_nvt W/L 10/4)
    # in weak inversion: Vgs measured 0.34 V at tt (0.29..0.39 V over the CI
    # corners), so Ib moves only -4/+6 % (measured 0.73..0.80 uA) where an
    # enhancement device (Vgs ~0.8 V, -2 mV/K) would move by 2x.  Rb = 1.05 MOhm
    # as 4 series units of the 0.35 um high_po (narrow = most kOhm per um^2).
    # The tail is tail_ratio x Ib (mirror Mb3 -> Mt).
    set vgsn 0.34
    set rb [expr {($vref - $vgsn) / $ib}]
    set nrb 4
    set lrb [apply $lof [expr {$rb / $nrb}] 0.35]
    set lines {}
    set nodes [list nrb]
    for {set i 1} {$i < $nrb} {incr i} {lappend nodes rb$i}
    lappend nodes vss
    for {set i 0} {$i < $nrb} {incr i} {
        lappend lines "XRb$i [lindex $nodes $i] [lindex $nodes [expr {$i+1}]] vss [rung::hpo 0.35] L=[rung::num $lrb] mult=1 m=1"
    }
    dict set d rb_block [join $lines \n]
    dict set d bn_w 10
    dict set d bn_l 4
    # PMOS mirror unit (bias and load), 2/4: long L for ro, matching and low 1/f;
    # Vsg ~1.2 V at 2 uA keeps the mirror node d1 ~3.9 V, so every oxide sees < 4.5 V.
    dict set d mp_w 2
    dict set d mp_l 4
    dict set d ml_w 2
    dict set d ml_l 4
    dict set d ml_m [expr {$tail_ratio / 2}]
    # NMOS diode stack / tail unit 2/4 (Vgs ~0.95 V at 0.8 uA); cascode 4/1 so that
    # vcas = Vgs(Mb3)+Vgs(Mb4) ~ 2.0 V leaves the pair Vds ~0.6 V and the tail ~0.25 V.
    # tail_ratio 6 -> ~4.5 uA: UGF = beta*gm_in/(2 pi Cc) ~0.8 MHz with Cc 1.77 pF,
    # enough gate-slew current for the 5->100 uA step, PM > 65 deg at 0 load.
    dict set d mt_w 2
    dict set d mt_l 4
    dict set d mt_m $tail_ratio
    dict set d mc_w 4
    dict set d mc_l 1
    # input pair unit 10/4, 2 per side (ABBA): 80 um^2 of gate per side for 1/f;
    # gm ~17 uS per side at tt, thermal input noise ~ sqrt(16kT/(3gm)*2) ~ 50 nV/rtHz.
    dict set d in_w 10
    dict set d in_l 4

    # ---- compensation cap: cc_m footprints of cc_um, cap_mim_m3_1 and cap_mim_m3_2
    # stacked on each (4 x 2 x 0.81 pF = 6.5 pF for 4 x 20x20).  One footprint
    # (1.6 pF) was enough at schematic level (PM 59 deg at 0 uA, tt), but the extracted
    # layout adds ~60 fF on the pass gate pg (routing to 16 fingers), which alone costs
    # 12 deg (diagnosed by adding 60 fF to the schematic: PM 59 -> 47 deg) and left
    # 41.5 deg at ff/0 uA post-layout.  A larger Cc moves the output-side pole split
    # further and also speeds the load step (measured post-layout: docs/hand_ldo.md).
    # Session 5: with the caps over the rows (met1 tracks, met2 spines under the Co
    # plane) pg carries ~135 fF; 2 footprints gave 97.8 mV undershoot at ss/125 C
    # post-layout, 3 gave 90.2, 4 (a 2 x 2 block, 6.5 pF) 86.0 mV with PM >= 88.8 deg
    # and PSRR/noise unchanged (docs/hand_ldo.md). Default 4.
    # Removing Cc leaves PM < 0 (planted fault).
    lassign [split $cc_um x] ccw ccl
    if {![string is integer -strict $cc_m] || $cc_m < 1 || $cc_m > 4} { error "rung::size_ldo: -cc_m '$cc_m' must be an integer 1..4" }
    dict set d cc_w $ccw
    dict set d cc_l $ccl
    dict set d cc_m $cc_m
    # ---- output cap: co_m units of co_um per MiM layer, both layers stacked:
    # 8 x 50x50 x 2 = 80.5 pF on ~0.022 mm^2.  PSRR(fclk) ~ gm_pass*k/(2 pi fclk Co)
    # needs Co >~ 80 pF for 36 dB at 100 uA (pass in triode at vp 5.1 V).
    lassign [split $co_um x] cow col
    dict set d co_w $cow
    dict set d co_l $col
    dict set d co_m $co_m

    # ---- pass fingers: one pfet_g5v0d10v5 instance per finger (m=1).  W/L = 1/2.5
    # is deliberately weak: dropout 16 fingers = 0.27 V at ss/125 C (<= 0.3 V
    # target) while 8 fingers give 0.54 V (> 0.4 V, planted fault fails).
    set lines {}
    for {set i 0} {$i < $pass_fingers} {incr i} {
        lappend lines "XMp$i vout pg vp vp sky130_fd_pr__pfet_g5v0d10v5 W=[rung::num $pass_w] L=[rung::num $pass_l] nf=1 mult=1 m=1"
    }
    dict set d pass_block [join $lines \n]
    dict set d pass_n $pass_fingers
    return $d
}
