# tcl/rung/pumpreg_lay.tcl -- rung::pumpreg: the pump regulator laid out from leaves.
#
#   rung::pumpreg NAME ?-outdir build/mag? ?-spicedir build/spice_layout?
#
# Devices and sizes come from rung::size_pumpreg (the schematic
# spice/pumpreg.sp.tpl); each device is a leaf in mag/leaf drawn by
# scripts/leaf/preg_lib.tcl, checked against the sizing before anything is
# drawn. Rows, bottom to top, placed and routed by the LDO row placer and
# channel router (tcl/rung/place_ldo.tcl: met2 pin drops, met3 channel tracks,
# met4 spines right of the widest row):
#   0  1.8 V nfets (Mh, bias/tail/CS units, the pair M1 M2 M2 M1, start-up, inverters)
#   1  1.8 V pfets (lvt mirror, CS, start-up, inverters)
#   2  poly resistors: Rbias, Rh, Rb, Rt (res_high_po_0p35 segment chains,
#      series joined inside the leaf; netgen merges series segments)
# Above: two met3 feed lines (vp, tap) and the MiM caps Cb (T = tap, B = vss,
# bottom plate tied to the ring) and Ct (T = vp, B = tap). A p-tap guard ring
# (vss, preg_ring_clear from the contents) closes around all. The spines of
# the ports run down to the ring's outer bottom edge, where the ports
# vp vref en vdd vss are labelled on met4. Writes <outdir>/NAME.mag and the
# LVS reference <spicedir>/NAME.spice (rung::lnet_write).
# Only vp, the Rt top end and the Ct top plate see more than 1.98 V (up to
# 5.5 V); resistors and MiM are rated for it, the MOS are 1.8 V devices whose
# terminals stay within vdd (docs/hand_analysis.md).
namespace eval rung {
    variable preg_here [file dirname [file normalize [info script]]]
}
source [file join $rung::preg_here preg_block.tcl]
if {[info commands ::rung::size_pumpreg] eq ""} { source [file join $rung::preg_here size_pumpreg.tcl] }

namespace eval rung {
    # role -> leaf, the size_pumpreg keys its W/L must equal, and the leaf's W/L
    variable preg_mosmap {
        Mh  {leaf preg_n_w4l0p15   w mh_w  l mh_l  W 4    L 0.15}
        Mb  {leaf preg_n_w2l4      w nb_w  l nb_l  W 2    L 4}
        Min {leaf preg_n_w2l0p5    w in_w  l in_l  W 2    L 0.5}
        I1n {leaf preg_n_w0p5l0p15 w i1n_w l i_l   W 0.5  L 0.15}
        I2n {leaf preg_n_w1l0p15   w i2n_w l i_l   W 1    L 0.15}
        D1n {leaf preg_n_w0p42l4   w dn_w  l dn_l  W 0.42 L 4}
        T1n {leaf preg_n_w1l0p5    w tn_w  l tn_l  W 1    L 0.5}
        Md  {leaf preg_n_w0p42l0p5 w md_w  l md_l  W 0.42 L 0.5}
        Mld {leaf preg_pl_w1l1     w ld_w  l ld_l  W 1    L 1}
        M5  {leaf preg_pl_w2l1     w cs_w  l cs_l  W 2    L 1}
        I1p {leaf preg_p_w1l0p15   w i1p_w l i_l   W 1    L 0.15}
        I2p {leaf preg_p_w2l0p15   w i2p_w l i_l   W 2    L 0.15}
        D1p {leaf preg_p_w1l1      w dp_w  l dp_l  W 1    L 1}
        T1p {leaf preg_p_w1l0p5    w tp_w  l tp_l  W 1    L 0.5}
    }
    # resistor chains: nseg series segments of L (res_high_po_0p35, W 0.35)
    variable preg_resmap {
        Rt    {leaf preg_rt    l rt_l    w rd_w    nseg 32 L 60.19}
        Rb    {leaf preg_rb    l rb_l    w rd_w    nseg 10 L 59.17}
        Rh    {leaf preg_rh    l rh_l    w rh_w    nseg 1  L 3.895}
        Rbias {leaf preg_rbias l rbias_l w rbias_w nseg 6 L 42.92}
    }
    variable preg_res_w 0.35
    variable preg_capmap {
        Ct {leaf preg_ct w cft_w W 6.92}
        Cb {leaf preg_cb w cfb_w W 12.2}
    }
    # relative size tolerance of a leaf against the sizing (grid rounding;
    # netgen's property tolerance is 1 %)
    variable preg_tol 0.002
}

# option checks and the device plan; nothing is drawn. Returns a dict.
proc rung::pumpreg_check {name args} {
    variable preg_mosmap; variable preg_resmap; variable preg_capmap
    variable preg_tol; variable preg_res_w
    set who "rung::pumpreg $name"
    set o [preg_opts $who $name {outdir "" spicedir ""} {*}$args]
    set sz [size_pumpreg]
    preg_leafcheck $who size_pumpreg $sz [dict create mos $preg_mosmap res $preg_resmap cap $preg_capmap \
        ints {tail_m in_m cs_m} tol $preg_tol res_w $preg_res_w]
    dict set o sizes $sz
    return $o
}

proc rung::pumpreg_rows {o} {
    variable preg_mosmap; variable preg_resmap
    set sz [dict get $o sizes]
    set L {{r} { upvar preg_mosmap mm; dict get $mm $r leaf }}
    set nb [apply $L Mb]; set in [apply $L Min]
    # row 0: nfets
    set it [list [list [apply $L Mh] Mh {D nh G en S vss B vss}] [list $nb Mb0 {D nb G nb S vss B vss}]]
    for {set i 0} {$i < [dict get $sz tail_m]} {incr i} { lappend it [list $nb Mt_$i {D tl G nb S vss B vss}] }
    # pair: M1 M2 ... M2 M1 (common centroid along the row)
    set im [dict get $sz in_m]
    set a {}; set b {}
    for {set i 0} {$i < $im} {incr i} {
        set u [list $in M1_$i {D d1 G tap S tl B vss}]; set v [list $in M2_$i {D o G vref S tl B vss}]
        if {$i % 2 == 0} { lappend a $u $v } else { lappend a $v $u }
    }
    lappend it {*}$a
    for {set i 0} {$i < [dict get $sz cs_m]} {incr i} { lappend it [list $nb M6_$i {D p G nb S vss B vss}] }
    set rows [list [dict create gap [rule preg_ngap] items $it]]
    # row 1: pfets, then the start-up and inverter nfets (rows of equal width)
    set it [list [list [apply $L Mld] M3 {D d1 G d1 S vdd B vdd}] [list [apply $L Mld] M4 {D o G d1 S vdd B vdd}]]
    for {set i 0} {$i < [dict get $sz cs_m]} {incr i} { lappend it [list [apply $L M5] M5_$i {D p G o S vdd B vdd}] }
    lappend it [list [apply $L D1p] D1p {D det G vref S vdd B vdd}] [list [apply $L T1p] T1p {D lo G tap S vdd B vdd}] \
        [list [apply $L I1p] I1p {D q G p S vdd B vdd}] [list [apply $L I2p] I2p {D en G q S vdd B vdd}]
    lappend it [list [apply $L I2n] I2n {D en G q S vss B vss}] [list [apply $L I1n] I1n {D q G p S vss B vss}] \
        [list [apply $L T1n] T1n {D lo G tap S vss B vss}] [list [apply $L D1n] D1n {D det G vref S vss B vss}] \
        [list [apply $L Md] Md2 {D md G lo S vss B vss}] [list [apply $L Md] Md {D o G det S md B vss}]
    lappend rows [dict create gap [rule preg_pgap] items $it]
    # row 2: resistor chains (tap ends meet between Rb and Rt; vp end at the right)
    set R {{r} { upvar preg_resmap rm; dict get $rm $r leaf }}
    set it [list [list [apply $R Rbias] Rbias {N vdd E nb B vss}] [list [apply $R Rh] Rh {N nh P vss B vss}] \
        [list [apply $R Rb] Rb {N nh E tap B vss}] [list [apply $R Rt] Rt {N tap E vp B vss}]]
    lappend rows [dict create gap [rule preg_ngap] items $it]
    return $rows
}

proc rung::pumpreg {name args} {
    variable preg_capmap
    set t0 [::tcl::clock::milliseconds]
    set o [pumpreg_check $name {*}$args]
    set outdir [dict get $o outdir]; set spicedir [dict get $o spicedir]
    if {$outdir eq ""} { set outdir [file join $rung::root build mag] }
    set ports {vp vref en vdd vss}
    set rows [pumpreg_rows $o]
    # spine order: en between the vdd and vss spines (supplies shield it from vref, tap and the bias nets)
    set plan [ldo_plan $rows -force {vref tap vp vdd en vss}]
    lassign [dict get $plan bbox] bx0 by0 bx1 by1
    set spx [dict get $plan spines]
    # ---- cap geometry (checked before drawing)
    set P [rule ldo_track_pitch]; set trw [rule ldo_track_w]; set spw [rule ldo_spine_w]
    set m [rule mim_margin]
    # the caps sit over the resistor row (its leaves hold nothing above met1),
    # top-aligned with the row, the feed lines under them
    set cbleaf [dict get $preg_capmap Cb leaf]; set ctleaf [dict get $preg_capmap Ct leaf]
    lassign [dict get [leaf_info $cbleaf] bbox] - - cbw cbh
    lassign [dict get [leaf_info $ctleaf] bbox] - - ctw cth
    set rr [expr {[llength $rows]-1}]
    set rh 0
    foreach it [dict get [lindex $rows $rr] items] { lassign [dict get [leaf_info [lindex $it 0]] bbox] - ly0 - ly1; set rh [expr {max($rh,$ly1-$ly0)}] }
    set ry0 [dict get $plan rowy $rr]
    set capy [snap [expr {$ry0 + $rh - max($cbh,$cth)}]]
    set ftap [snap [expr {$capy - $trw/2.0 - [rule preg_cap_gap]}]]
    set fvp [snap [expr {$ftap - $P - [rule preg_vp_sep]}]]
    if {$fvp - $trw/2.0 < $ry0} {error "rung::pumpreg $name: the caps and feed lines do not fit over the resistor row"}
    set cbx $bx0
    set ctx [snap [expr {$cbx + $cbw + [rule mim_block_gap]}]]
    set cbtab [snap [expr {$cbx + $cbw/2.0}]]; set cttab [snap [expr {$ctx + $ctw/2.0}]]
    set ctbx [snap [expr {$ctx + $m/2.0}]]
    set clr [rule ldo_riser_clear]
    set xr [expr {$ctx + $ctw}]
    if {$xr > [tcl::mathfunc::min {*}[dict values $spx]] - $clr} {error "rung::pumpreg $name: the caps ($xr um) run into the spines"}
    set top $by1
    # ---- draw
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -force
    lnet_reset $name
    set ring [guard_ring -kind p -bbox [list $bx0 $by0 $bx1 $top] -clear [rule preg_ring_clear] -prefix gr]
    lassign $ring g0 g1 g2 g3
    set ylab [snap [expr {$g1 + $spw/2.0}]]
    set ext {}
    foreach n $ports { dict lappend ext $n $ylab }
    dict lappend ext vp $fvp
    dict lappend ext tap $ftap
    ldo_draw $plan -extend $ext
    # feed lines from the spines
    via metal3 metal4 [dict get $spx vp] $fvp
    via metal3 metal4 [dict get $spx tap] $ftap
    wire metal3 [list [dict get $spx vp] $fvp $cttab $fvp] -width $trw
    wire metal3 [list [dict get $spx tap] $ftap $cbtab $ftap] -width $trw
    # Cb: T = tap (met4 riser from the tap line), B = vss (met3 to the ring, via to its met1)
    inst $cbleaf $cbx $capy -name Cb -nets {T tap B vss}
    via metal3 metal4 $cbtab $ftap
    wire metal4 [list $cbtab $ftap $cbtab [snap [expr {$capy + $m/2.0}]]] -width $spw
    set gw [guard_width p]
    set gx [snap [expr {$g0 + $gw/2.0}]]
    set gy [snap [expr {$capy + $cbh/2.0}]]
    wire metal3 [list $gx $gy $cbx $gy] -width [rule mim_tab_w]
    via metal1 metal3 $gx $gy
    # Ct: T = vp (met4 riser from the vp line), B = tap (met3 riser from the tap line)
    inst $ctleaf $ctx $capy -name Ct -nets {T vp B tap}
    via metal3 metal4 $cttab $fvp
    wire metal4 [list $cttab $fvp $cttab [snap [expr {$capy + $m/2.0}]]] -width $spw
    wire metal3 [list $ctbx $ftap $ctbx [snap [expr {$capy + $m/2.0}]]] -width $trw
    return [preg_finish pumpreg $name $ports $spx $ring $ylab $outdir $spicedir $t0]
}
