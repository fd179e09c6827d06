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
        pass_l      2
        cc_um       20x20
        co_um       50x50
        co_m        2
        idiv        8e-6
        ib          1e-6
        tail_ratio  4
        rdiv_w      1.41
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
    # xhigh_po sheet resistance 2 kOhm/sq, effective width w-0.056 um (kit model)
    set rs 2000.0
    set weff [expr {$rdiv_w - 0.056}]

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
    set ldiv  [expr {$runit * $weff / $rs}]
    set lines {}
    set nodes [list vout]
    for {set i 1} {$i < $ntop} {incr i} {lappend nodes dt$i}
    lappend nodes $fb_div
    for {set i 1} {$i < $nbot} {incr i} {lappend nodes db$i}
    lappend nodes vss
    for {set i 0} {$i < $ntot} {incr i} {
        lappend lines "XRd$i [lindex $nodes $i] [lindex $nodes [expr {$i+1}]] vss sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $rdiv_w]] L=[rung::num $ldiv] mult=1 m=1"
    }
    dict set d div_block [join $lines \n]
    dict set d div_top_n $ntop
    dict set d div_bot_n $nbot

    # ---- bias: Ib = (vref - Vgs_nvt)/Rb.  Native device in weak inversion at
    # W/L = 10/4: Vgs ~ 0.1..0.2 V, so Rb ~ (1.2-0.15)/Ib; 4 series units of the
    # 0.35 um xhigh_po (narrow = few squares of area per kOhm).
    set vgsn 0.15
    set rb [expr {($vref - $vgsn) / $ib}]
    set nrb 4
    set lrb [expr {$rb / $nrb * 0.294 / $rs}]
    set lines {}
    set nodes [list nrb]
    for {set i 1} {$i < $nrb} {incr i} {lappend nodes rb$i}
    lappend nodes vss
    for {set i 0} {$i < $nrb} {incr i} {
        lappend lines "XRb$i [lindex $nodes $i] [lindex $nodes [expr {$i+1}]] vss sky130_fd_pr__res_xhigh_po_0p35 L=[rung::num $lrb] mult=1 m=1"
    }
    dict set d rb_block [join $lines \n]
    dict set d bn_w 10
    dict set d bn_l 4
    # PMOS mirror unit (bias and load): long L for ro and matching
    dict set d mp_w 2
    dict set d mp_l 4
    dict set d ml_w 2
    dict set d ml_l 4
    dict set d ml_m [expr {$tail_ratio / 2}]
    # NMOS diode stack / tail unit / cascodes
    dict set d mt_w 2
    dict set d mt_l 4
    dict set d mt_m $tail_ratio
    dict set d mc_w 4
    dict set d mc_l 1
    # input pair unit: 2 per side, large area for 1/f noise
    dict set d in_w 10
    dict set d in_l 4

    # ---- compensation cap
    lassign [split $cc_um x] ccw ccl
    dict set d cc_w $ccw
    dict set d cc_l $ccl
    # ---- output cap
    lassign [split $co_um x] cow col
    dict set d co_w $cow
    dict set d co_l $col
    dict set d co_m $co_m

    # ---- pass fingers
    set lines {}
    for {set i 0} {$i < $pass_fingers} {incr i} {
        lappend lines "XMp$i vout pg vp vp sky130_fd_pr__pfet_g5v0d10v5 W=[rung::num $pass_w] L=[rung::num $pass_l] nf=1 mult=1 m=1"
    }
    dict set d pass_block [join $lines \n]
    dict set d pass_n $pass_fingers
    return $d
}
