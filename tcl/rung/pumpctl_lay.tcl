# tcl/rung/pumpctl_lay.tcl -- rung::pumpctl: the linear pump regulator laid out from leaves.
#
#   rung::pumpctl NAME ?-outdir build/mag? ?-spicedir build/spice_layout? ?-ms_row 20? ?-cd_row 6?
#
# Devices and sizes come from rung::size_pumpctl (the schematic spice/pumpctl.sp.tpl);
# each device is a leaf in mag/leaf drawn by scripts/leaf/preg_lib.tcl, checked against
# the sizing before anything is drawn. Rows, bottom to top, placed and routed by the LDO
# row placer and channel router (tcl/rung/place_ldo.tcl: met2 pin drops, met3 channel
# tracks, met4 spines right of the widest row):
#   0       1.8 V nfets: bias diode, tail units, the pair M1 M2 M2 M1 (common centroid)
#   1..     1.8 V pfets: the lvt mirror, then the pass device Ms in units of -ms_row
#   ..      the vdrv decoupling Cd and the soft-start Css (nfet gates) in rows of -cd_row units
#   top     poly resistors: Rss, Rbias, Rz, Rs1, Rs2 (the pair's degeneration), Rb, Rt
#           (res_high_po_0p35 segment chains)
# Over the resistor row sits the MiM cap Cc (T = oz, B = vdd): its top plate fed from the
# oz spine by a met3 line under it, its bottom plate run in met3 to the vdd spine. A p-tap
# guard ring (vss) closes around all; the ports vp vref vdrv vdd vss are labelled on met4
# at the bottom ends of their spines. Writes <outdir>/NAME.mag and the LVS reference
# <spicedir>/NAME.spice (rung::lnet_write).
# Only vp and the Rt top end see more than 1.98 V (up to ~5.3 V at start-up); the
# resistor is rated for it, the MOS are 1.8 V devices whose terminals stay within vdd
# (docs/hand_analysis.md).
namespace eval rung {
    variable pctl_here [file dirname [file normalize [info script]]]
}
source [file join $rung::pctl_here preg_block.tcl]
if {[info commands ::rung::size_pumpctl] eq ""} { source [file join $rung::pctl_here size_pumpctl.tcl] }

namespace eval rung {
    # role -> leaf, the size_pumpctl keys its W/L must equal, and the leaf's W/L
    variable pctl_mosmap {
        Mb  {leaf preg_n_w2l4     w nb_w l nb_l W 2  L 4}
        Min {leaf preg_n_w2l0p5   w in_w l in_l W 2  L 0.5}
        Mld {leaf preg_pl_w2l1    w ld_w l ld_l W 2  L 1}
        Ms  {leaf preg_p_w8l0p15  w ms_w l ms_l W 8  L 0.15}
        Cd  {leaf preg_n_w10l10   w cd_w l cd_l W 10 L 10}
    }
    # resistor chains: nseg series segments of L (res_high_po_0p35, W 0.35)
    variable pctl_resmap {
        Rt    {leaf preg_rt    l rt_l    nseg 32 L 60.19}
        Rb    {leaf preg_rb    l rb_l    nseg 10 L 59.17}
        Rbias {leaf preg_rbias l rbias_l nseg 6  L 42.92}
        Rz    {leaf preg_rz    l rz_l    nseg 2  L 14.165}
        Rs    {leaf preg_rs    l rs_l    nseg 2  L 1.95}
        Rss   {leaf preg_rss   l rss_l   nseg 18 L 60.35}
    }
    variable pctl_res_w 0.35
    # MiM cap: leaf, size keys, leaf W and L, top / bottom plate nets
    variable pctl_capmap {
        Cc {leaf preg_cc w cc_w l cc_l W 74.7 L 60 T oz B vdd}
    }
    # relative size tolerance of a leaf against the sizing (grid rounding;
    # netgen's property tolerance is 1 %)
    variable pctl_tol 0.002
}

# option checks and the device plan; nothing is drawn. Returns a dict.
proc rung::pumpctl_check {name args} {
    variable pctl_mosmap; variable pctl_resmap; variable pctl_capmap
    variable pctl_tol; variable pctl_res_w
    set who "rung::pumpctl $name"
    set o [preg_opts $who $name {outdir "" spicedir "" ms_row 20 cd_row 6} {*}$args]
    foreach k {ms_row cd_row} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1} {error "$who: -$k '$v' must be a positive integer (units per row)"}
    }
    set sz [size_pumpctl]
    preg_leafcheck $who size_pumpctl $sz [dict create mos $pctl_mosmap res $pctl_resmap cap $pctl_capmap \
        ints {tail_m in_m ld_m ms_m cd_m css_m} tol $pctl_tol res_w $pctl_res_w]
    dict set o sizes $sz
    return $o
}

# rows of units, n per row: {{leaf name nets} ...} -> list of item lists
proc rung::_pctl_split {items n} {
    set out {}
    for {set i 0} {$i < [llength $items]} {incr i $n} { lappend out [lrange $items $i [expr {$i+$n-1}]] }
    return $out
}

proc rung::pumpctl_rows {o} {
    variable pctl_mosmap; variable pctl_resmap
    set sz [dict get $o sizes]
    set L {{r} { upvar pctl_mosmap mm; dict get $mm $r leaf }}
    set nb [apply $L Mb]; set in [apply $L Min]
    # row 0: bias diode, tail units, the pair (M1 M2 ... M2 M1)
    set it [list [list $nb Mb0 {D nb G nb S vss B vss}]]
    for {set i 0} {$i < [dict get $sz tail_m]} {incr i} { lappend it [list $nb Mt_$i {D tl G nb S vss B vss}] }
    set im [dict get $sz in_m]
    for {set i 0} {$i < $im} {incr i} {
        set u [list $in M1_$i {D d1 G tap S s1 B vss}]; set v [list $in M2_$i {D o G vrs S s2 B vss}]
        if {$i % 2 == 0} { lappend it $u $v } else { lappend it $v $u }
    }
    set rows [list [dict create gap [rule preg_ngap] items $it]]
    # pfet rows: the mirror (M3 M4 ... M4 M3), then Ms units
    set ld {}
    for {set i 0} {$i < [dict get $sz ld_m]} {incr i} {
        set u [list [apply $L Mld] M3_$i {D d1 G d1 S vdd B vdd}]; set v [list [apply $L Mld] M4_$i {D o G d1 S vdd B vdd}]
        if {$i % 2 == 0} { lappend ld $u $v } else { lappend ld $v $u }
    }
    set ms {}
    for {set i 0} {$i < [dict get $sz ms_m]} {incr i} { lappend ms [list [apply $L Ms] Ms_$i {D vdrv G o S vdd B vdd}] }
    set prows [_pctl_split $ms [dict get $o ms_row]]
    lset prows 0 [concat $ld [lindex $prows 0]]
    foreach r $prows { lappend rows [dict create gap [rule preg_pgap] items $r] }
    # vdrv decoupling and the soft-start cap: nfet gates on vdrv / vrs, channel and body on vss
    set cd {}
    for {set i 0} {$i < [dict get $sz cd_m]} {incr i} { lappend cd [list [apply $L Cd] Cd_$i {D vss G vdrv S vss B vss}] }
    for {set i 0} {$i < [dict get $sz css_m]} {incr i} { lappend cd [list [apply $L Cd] Css_$i {D vss G vrs S vss B vss}] }
    foreach r [_pctl_split $cd [dict get $o cd_row]] { lappend rows [dict create gap [rule preg_ngap] items $r] }
    # resistors (top row)
    set R {{r} { upvar pctl_resmap rm; dict get $rm $r leaf }}
    set it [list [list [apply $R Rss] Rss {N vref E vrs B vss}] [list [apply $R Rbias] Rbias {N vdd E nb B vss}] [list [apply $R Rz] Rz {N o E oz B vss}] \
        [list [apply $R Rs] Rs1 {N s1 E tl B vss}] [list [apply $R Rs] Rs2 {N s2 E tl B vss}] \
        [list [apply $R Rb] Rb {N vss E tap B vss}] [list [apply $R Rt] Rt {N tap E vp B vss}]]
    lappend rows [dict create gap [rule preg_ngap] items $it]
    return $rows
}

proc rung::pumpctl {name args} {
    variable pctl_capmap
    set t0 [::tcl::clock::milliseconds]
    set o [pumpctl_check $name {*}$args]
    set outdir [dict get $o outdir]; set spicedir [dict get $o spicedir]
    if {$outdir eq ""} { set outdir [file join $rung::root build mag] }
    set ports {vp vref vdrv vdd vss}
    set rows [pumpctl_rows $o]
    # spine order: vref and tap (quiet, high impedance) left, the switching vdrv between vdd and vss
    set plan [ldo_plan $rows -force {vref tap vp oz vdd vdrv vss}]
    lassign [dict get $plan bbox] bx0 by0 bx1 by1
    set spx [dict get $plan spines]
    # ---- cap geometry (checked before drawing): Cc over the resistor row, top-aligned
    # with it; its oz feed line under it
    set P [rule ldo_track_pitch]; set trw [rule ldo_track_w]; set spw [rule ldo_spine_w]
    set m [rule mim_margin]
    set ccleaf [dict get $pctl_capmap Cc leaf]
    lassign [dict get [leaf_info $ccleaf] bbox] - - ccw cch
    set rr [expr {[llength $rows]-1}]
    set rh 0
    foreach it [dict get [lindex $rows $rr] items] { lassign [dict get [leaf_info [lindex $it 0]] bbox] - ly0 - ly1; set rh [expr {max($rh,$ly1-$ly0)}] }
    set ry0 [dict get $plan rowy $rr]
    set capy [snap [expr {$ry0 + $rh - $cch}]]
    set foz  [snap [expr {$capy - $trw/2.0 - [rule preg_cap_gap]}]]
    if {$foz - $trw/2.0 < $ry0} {error "rung::pumpctl $name: the cap and its feed line do not fit over the resistor row"}
    set ccx $bx0
    set cctab [snap [expr {$ccx + $ccw/2.0}]]
    set clr [rule ldo_riser_clear]
    set xr [expr {$ccx + $ccw}]
    if {$xr > [tcl::mathfunc::min {*}[dict values $spx]] - $clr} {error "rung::pumpctl $name: the cap ($xr um) runs into the spines"}
    set ccy [snap [expr {$capy + $cch/2.0}]]
    # ---- draw
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -force
    lnet_reset $name
    set ring [guard_ring -kind p -bbox [list $bx0 $by0 $bx1 $by1] -clear [rule preg_ring_clear] -prefix gr]
    lassign $ring g0 g1 g2 g3
    set ylab [snap [expr {$g1 + $spw/2.0}]]
    set ext {}
    foreach n $ports { dict lappend ext $n $ylab }
    dict lappend ext oz $foz
    dict lappend ext vdd $ccy
    ldo_draw $plan -extend $ext
    # feed line from the oz spine
    via metal3 metal4 [dict get $spx oz] $foz
    wire metal3 [list [dict get $spx oz] $foz $cctab $foz] -width $trw
    # Cc: T = oz (met4 riser from the oz line), B = vdd (met3 from the plate to the vdd spine)
    inst $ccleaf $ccx $capy -name Cc -nets {T oz B vdd}
    via metal3 metal4 $cctab $foz
    wire metal4 [list $cctab $foz $cctab [snap [expr {$capy + $m/2.0}]]] -width $spw
    wire metal3 [list [snap [expr {$ccx + $ccw - $m/2.0}]] $ccy [dict get $spx vdd] $ccy] -width [rule mim_tab_w]
    via metal3 metal4 [dict get $spx vdd] $ccy
    return [preg_finish pumpctl $name $ports $spx $ring $ylab $outdir $spicedir $t0]
}
