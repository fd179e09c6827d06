# tcl/rung/ldo.tcl -- rung::ldo: the capless LDO laid out from leaves.
#
#   rung::ldo NAME ?-pass_fingers 16? ?-cc_um 20x20? ?-cc_m 4? ?-co_um 50x50? ?-co_m 8?
#                  ?-row_max 16? ?-outdir build/mag? ?-spicedir build/spice_layout?
#
# Devices and sizes come from rung::size_ldo called with the same options
# (the schematic spice/ldo.sp.tpl); each one is a leaf in mag/leaf
# (scripts/leaf/ldo_lib.tcl, mim_lib.tcl), checked against the sizing before
# anything is drawn. Rows, bottom to top (tcl/rung/place_ldo.tcl routes them
# on met1 tracks and met2 spines):
#   0  NMOS mirror/tail units (Mt x6 around Mb3) and the native bias device Mb1
#   1  cascodes Mc1 | input pair leaf (dummy A B B A dummy) | Mc2 Mb4
#   2  poly resistors: Rb then the divider Rd, each schematic unit as nseg
#      series segments (ldo_resmap), serpentine (ends alternate)
#   3  PMOS mirror units: Mb2 Mb5, Ml1/Ml2 interleaved (3 + 3)
#   4+ pass fingers, -row_max per row
# Over the rows (met3..met5 are free there): a grid of mimstk footprints, the
# Cc block (cc_m leaves, up to 2 x 2, T = x2, CB = CT = vout) in the first slots
# of its bottom row, the co_m Co leaves (T = vss on the column tabs, CB = CT =
# vout) in the rest. Feeds below the grid (x2, vout of Cc) and above it (the Co
# tab bar, vss; the Co plates, vout). A p-tap guard ring (vss) closes around
# all; every device also sits in its own kit guard ring (p-tap = vss, n-tap =
# vp). Pins vp vref vout vss: met2-met4 stacks at the foot of their spines.
# Writes <outdir>/NAME.mag and the LVS reference <spicedir>/NAME.spice
# (rung::lnet_write): the schematic's devices plus the two input-pair dummies
# (all terminals on vss).
namespace eval rung {
    variable ldo_here [file dirname [file normalize [info script]]]
}
foreach _f {netlist.tcl design.tcl size_ldo.tcl rules_ldo.tcl place_ldo.tcl lnet.tcl} {
    if {$_f eq "size_ldo.tcl" && [info commands ::rung::size_ldo] ne ""} continue
    if {$_f eq "design.tcl" && [info commands ::rung::dget] ne ""} continue
    if {$_f eq "netlist.tcl" && [info commands ::rung::opts] ne ""} continue
    if {$_f eq "lnet.tcl" && [info commands ::rung::inst] ne ""} continue
    if {$_f eq "place_ldo.tcl" && [info commands ::rung::ldo_plan] ne ""} continue
    if {$_f eq "rules_ldo.tcl" && [info commands ::rung::rule] ne "" && ![catch {rung::rule ldo_pin_sep}]} continue
    source [file join $rung::ldo_here $_f]
}
unset _f

namespace eval rung {
    # role -> leaf, and the size_ldo keys its W/L must equal
    variable ldo_leafmap {
        mirp  {leaf ldo_mirp_w2l4    w mp_w   l mp_l   W 2  L 4}
        mirl  {leaf ldo_mirp_w2l4    w ml_w   l ml_l   W 2  L 4}
        mirn  {leaf ldo_mirn_w2l4    w mt_w   l mt_l   W 2  L 4}
        casn  {leaf ldo_casn_w4l1    w mc_w   l mc_l   W 4  L 1}
        inp   {leaf ldo_inpair_w10l4 w in_w   l in_l   W 10 L 4}
        nvt   {leaf ldo_nvt_w10l4    w bn_w   l bn_l   W 10 L 4}
    }
    variable ldo_passleaf {leaf ldo_pass_w1l2p5 W 1 L 2.5}
    # resistor blocks: each schematic unit (model W L) is nseg series leaf
    # segments of L/nseg (netgen merges series resistors: l adds, w critical)
    variable ldo_resmap {
        rb_block  {leaf ldo_rb_hp0p35l71  model sky130_fd_pr__res_high_po W 0.35 L 71   nseg 4}
        div_block {leaf ldo_rd_hpw1l61p8  model sky130_fd_pr__res_high_po W 1    L 61.8 nseg 2}
    }
}

# option checks and the device plan; nothing is drawn. Returns a dict.
proc rung::ldo_check {name args} {
    variable ldo_leafmap
    variable ldo_resmap
    set who "rung::ldo $name"
    set o [opts $who [list pass_fingers 16 cc_um 20x20 cc_m [dict get [size_ldo] cc_m] co_um 50x50 co_m 8 row_max 16 outdir "" spicedir ""] $args]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {error "$who: bad cell name '$name'"}
    set pf [dict get $o pass_fingers]
    if {![string is integer -strict $pf] || $pf < 4 || $pf > 64} {error "$who: -pass_fingers '$pf' must be an integer 4..64"}
    set rm [dict get $o row_max]
    if {![string is integer -strict $rm] || $rm < 4 || $rm > 64} {error "$who: -row_max '$rm' must be an integer 4..64"}
    set ccm [dict get $o cc_m]
    if {![string is integer -strict $ccm] || $ccm < 1 || $ccm > 4} {error "$who: -cc_m '$ccm' must be an integer 1..4"}
    set cm [dict get $o co_m]
    if {![string is integer -strict $cm] || $cm < 1 || $cm > 16} {error "$who: -co_m '$cm' must be an integer 1..16"}
    foreach k {cc_um co_um} {
        set v [dict get $o $k]
        if {![regexp {^([0-9.]+)x([0-9.]+)$} $v -> a b] || ![string is double -strict $a] || ![string is double -strict $b]} {
            error "$who: -$k '$v' must be WxH in um"
        }
        if {$k eq "cc_um" && ($a < [rule ldo_cc_min] || $b < [rule ldo_cc_min] || $a > [rule ldo_cc_max] || $b > [rule ldo_cc_max])} {
            error "$who: -cc_um $v does not fit: each side must be [rule ldo_cc_min]..[rule ldo_cc_max] um"
        }
        set leaf mimstk_[rung::num $a]x[rung::num $b]
        if {![file exists [file join $rung::leafdir $leaf.mag]]} {
            error "$who: -$k $v has no footprint leaf mag/leaf/$leaf.mag (draw it with scripts/leaf/mim_lib.tcl)"
        }
        dict set o ${k}_leaf $leaf
    }
    set sz [size_ldo -pass_fingers $pf -cc_um [dict get $o cc_um] -cc_m $ccm -co_um [dict get $o co_um] -co_m $cm]
    dict for {role m} $ldo_leafmap {
        foreach {k K} {w W l L} {
            set want [dict get $sz [dict get $m $k]]
            if {abs($want - [dict get $m $K]) > 1e-6} {
                error "$who: size_ldo [dict get $m $k] = $want but leaf [dict get $m leaf] ($role) has $K = [dict get $m $K]"
            }
        }
    }
    variable ldo_passleaf
    foreach line [split [dict get $sz pass_block] \n] {
        if {![regexp {sky130_fd_pr__pfet_g5v0d10v5 W=(\S+) L=(\S+)} $line -> w l]} {error "$who: cannot read size_ldo pass_block line '$line'"}
        if {abs($w-[dict get $ldo_passleaf W]) > 1e-6 || abs($l-[dict get $ldo_passleaf L]) > 1e-6} {
            error "$who: size_ldo pass finger W=$w L=$l but leaf [dict get $ldo_passleaf leaf] has W=[dict get $ldo_passleaf W] L=[dict get $ldo_passleaf L]"
        }
    }
    dict for {key m} $ldo_resmap {
        foreach line [split [dict get $sz $key] \n] {
            if {[regexp {^X\S+ \S+ \S+ \S+ (\S+)_(\d)p(\d+) L=(\S+)} $line -> model wa wb l]} {
                set w "$wa.$wb"   ;# fixed-width kit class, e.g. res_high_po_0p35 = res_high_po W=0.35
            } elseif {![regexp {^X\S+ \S+ \S+ \S+ (\S+) W=(\S+) L=(\S+)} $line -> model w l]} {error "$who: cannot read size_ldo $key line '$line'"}
            set ns [dict get $m nseg]
            if {$model ne [dict get $m model] || abs($w - [dict get $m W]) > 1e-6 || abs($l/$ns - [dict get $m L]) > 1e-6} {
                error "$who: size_ldo $key has $model W=$w L=$l but $ns x leaf [dict get $m leaf] is [dict get $m model] W=[dict get $m W] L=[expr {$ns*[dict get $m L]}]"
            }
        }
    }
    if {[dict get $sz mt_m] != 6} {error "$who: size_ldo mt_m = [dict get $sz mt_m], the row plan places 6 tail units"}
    dict set o sizes $sz
    return $o
}

# rows of the LDO (place_ldo.tcl format) from the checked options
proc rung::ldo_rows {o} {
    variable ldo_leafmap
    variable ldo_passleaf
    variable ldo_resmap
    set sz [dict get $o sizes]
    set L {{r} { upvar ldo_leafmap lm; dict get $lm $r leaf }}
    set mirn [apply $L mirn]; set casn [apply $L casn]; set mirp [apply $L mirp]
    set ng [rule ldo_ngap]; set pg [rule ldo_pgap]
    # row 0: tail units around the diode Mb3, then the native bias device
    set it {}
    for {set i 0} {$i < 3} {incr i} { lappend it [list $mirn Mt_$i {D tail G nb3 S vss B vss}] }
    lappend it [list $mirn Mb3 {D nb3 G nb3 S vss B vss}]
    for {set i 3} {$i < 6} {incr i} { lappend it [list $mirn Mt_$i {D tail G nb3 S vss B vss}] }
    lappend it [list [apply $L nvt] Mb1 {D pb G vref S nrb B vss}]
    set rows [list [dict create gap $ng items $it]]
    # row 1: cascodes and the common-centroid pair (dummy A B B A dummy)
    set dn {D vss G vss S vss}; set an {D x1 G fb S tail}; set bn {D x2 G vref S tail}
    set pn {B vss}
    foreach i {1 2 3 4 5 6} n [list $dn $an $bn $bn $an $dn] { foreach {p v} $n { lappend pn $p$i $v } }
    set it [list [list $casn Mc1 {D d1 G vcas S x1 B vss}] [list [apply $L inp] MP $pn] \
                 [list $casn Mc2 {D pg G vcas S x2 B vss}] [list $casn Mb4 {D vcas G vcas S nb3 B vss}]]
    lappend rows [dict create gap $ng items $it]
    # row 2: resistors, serpentine
    set it {}
    foreach key {rb_block div_block} {
        set leaf [dict get $ldo_resmap $key leaf]
        set ns [dict get $ldo_resmap $key nseg]
        set i 0
        foreach line [split [dict get $sz $key] \n] {
            lassign $line xn a b
            set u [string range $xn 1 end]
            for {set k 0} {$k < $ns} {incr k} {
                set na [expr {$k == 0 ? $a : "${u}_s$k"}]
                set nb [expr {$k == $ns-1 ? $b : "${u}_s[expr {$k+1}]"}]
                if {$i % 2 == 0} { set nets [list N $na P $nb B vss] } else { set nets [list P $na N $nb B vss] }
                lappend it [list $leaf ${u}_$k $nets]
                incr i
            }
        }
    }
    lappend rows [dict create gap $ng items $it]
    # row 3: PMOS mirror units
    set it [list [list $mirp Mb2 {D pb G pb S vp B vp}] [list $mirp Mb5 {D vcas G pb S vp B vp}]]
    set ml [dict get $sz ml_m]
    for {set i 0} {$i < $ml} {incr i} {
        lappend it [list $mirp Ml1_$i {D d1 G d1 S vp B vp}] [list $mirp Ml2_$i {D pg G d1 S vp B vp}]
    }
    lappend rows [dict create gap $pg items $it]
    # pass rows
    set pf [dict get $o pass_fingers]; set rm [dict get $o row_max]
    set it {}
    for {set i 0} {$i < $pf} {incr i} {
        lappend it [list [dict get $ldo_passleaf leaf] Mp_$i {D vout G pg S vp B vp}]
        if {[llength $it] == $rm || $i == $pf-1} { lappend rows [dict create gap $pg items $it]; set it {} }
    }
    return $rows
}

proc rung::ldo {name args} {
    set t0 [::tcl::clock::milliseconds]
    set o [ldo_check $name {*}$args]
    set sz [dict get $o sizes]
    set outdir [dict get $o outdir]; set spicedir [dict get $o spicedir]
    if {$outdir eq ""} { set outdir [file join $rung::root build mag] }
    set rows [ldo_rows $o]
    set plan [ldo_plan $rows -force {vp vref vout vss x2}]
    lassign [dict get $plan bbox] bx0 by0 bx1 by1
    set spx [dict get $plan spines]
    # ---- cap geometry (checked before drawing). The rows are routed on met1
    # tracks and met2 spines, so met3..met5 are free over them: the caps sit
    # over the rows in a grid of Co footprints (abutted: CB/CT = vout merge along
    # rows, the T = vss tabs along columns), the first slots of grid row 0
    # holding the Cc row.
    # Below the grid (a strip over the bottom channel): the met4 pins and the
    # x2 / vout feeds of Cc; above it: the met4 bar joining the Co column tabs
    # and the vss / vout feeds of Co. Co's plates are turned so that the met3
    # plane over the rows is vout, not vss: the pass gate pg couples to it
    # (~90 fF of spine and tracks) and, tied to vout, that coupling pulls pg
    # down when vout drops under a load step instead of loading pg to ground
    # (measured: ss/125 undershoot 100.5 mV with a vss plane, docs/hand_ldo.md).
    set m [rule mim_margin]; set ext [rule mim_end_ext]; set tw [rule mim_tab_w]; set P [rule ldo_track_pitch]
    set trw [rule ldo_track_w]; set clr [rule ldo_riser_clear]
    set ccleaf [dict get $o cc_um_leaf]; set coleaf [dict get $o co_um_leaf]
    lassign [dict get [leaf_info $ccleaf] bbox] - - ccw cch
    lassign [dict get [leaf_info $coleaf] bbox] - - cow coh
    set cm [dict get $o co_m]; set ccm [dict get $o cc_m]
    # the Cc block (ccr rows x ccc columns of abutted footprints: T = x2 shared
    # along columns, plates vout merged) and its tie take the first ncc slots of grid row 0
    set ccr [expr {$ccm > 2 && 2*$cch + [rule mim_block_gap] <= $coh + 1e-6 ? 2 : 1}]; set ccc [expr {int(ceil(double($ccm)/$ccr))}]
    set ncc [expr {int(ceil(($ccc*$ccw + $ext + [rule mim_block_gap])/$cow - 1e-9))}]
    if {$ccr*$cch + [rule mim_block_gap] > $coh + 1e-6} {
        error "rung::ldo $name: the Cc block ($ccr x $ccleaf high) is taller than a Co slot $coleaf"
    }
    set ncol [expr {max($ncc, int(ceil(sqrt($cm + $ncc))))}]
    set slots {}
    for {set k $ncc} {$k < $cm + $ncc} {incr k} { lappend slots [list [expr {$k % $ncol}] [expr {$k / $ncol}]] }
    set yp  [snap [expr {$by0 + [rule ldo_pin_y]}]]          ;# pins (met2-met4 stacks on the spines)
    set ya  [snap [expr {$yp + $P}]]                         ;# x2 feed (Cc T)
    set yb  [snap [expr {$ya + $P}]]                         ;# vout feed (Cc CB/CT)
    set capy [snap [expr {$yb + $trw/2.0 + [rule ldo_grid_clear]}]]
    set gx0 [snap $bx0]
    set coltop {}
    for {set c 0} {$c < $ncol} {incr c} { dict set coltop $c $capy }
    foreach s $slots { lassign $s c r; dict set coltop $c [snap [expr {$capy + ($r+1)*$coh}]] }
    dict for {c yt} $coltop { if {$yt == $capy} {error "rung::ldo $name: grid column $c holds no Co footprint (-co_m $cm, $ncol columns)"} }
    set gtop [tcl::mathfunc::max {*}[dict values $coltop]]
    set bar0 [snap [expr {$gtop + [rule ldo_bar_gap]}]]; set bar1 [snap [expr {$bar0 + $tw}]]
    set coT vss; set coB vout                                      ;# Co tabs / plates
    set y1 [snap [expr {$bar1 + [rule ldo_grid_clear] + $trw/2.0}]]  ;# vss feed (Co T)
    set y2 [snap [expr {$y1 + $P}]]                                  ;# vout feed (Co CB/CT)
    set tabx {}
    for {set c 0} {$c < $ncol} {incr c} { lappend tabx [snap [expr {$gx0 + $c*$cow + $cow/2.0}]] }
    set xc1 [snap [expr {$gx0 + $ncol*$cow}]]                ;# grid right edge: plate tie ext
    set xe  [snap [expr {$xc1 + $ext/2.0}]]
    set cctabs {}
    for {set i 0} {$i < $ccc} {incr i} { lappend cctabs [snap [expr {$gx0 + ($i+0.5)*$ccw}]] }
    set ccx1 [snap [expr {$gx0 + $ccc*$ccw}]]
    set cce  [snap [expr {$ccx1 + $ext/2.0}]]
    foreach n {vp vref vout vss x2} {
        if {[dict get $spx $n] > $xc1 - $clr} {error "rung::ldo $name: spine $n (x [dict get $spx $n]) under the plate tie of the cap grid (right edge $xc1)"}
    }
    if {[lindex $tabx 1] > [tcl::mathfunc::min [dict get $spx $coT] [dict get $spx $coB]] - $clr} {error "rung::ldo $name: Co riser column at x [lindex $tabx 1] not left of the $coT/$coB spines"}
    if {[dict get $spx $coB] >= [dict get $spx $coT]} {error "rung::ldo $name: the $coB spine must lie left of the $coT spine (the $coT feed runs left, the $coB feed right)"}
    if {$cce > [tcl::mathfunc::min {*}[lmap n {vp vref vout vss} {dict get $spx $n}]] - $clr} {error "rung::ldo $name: the Cc tie reaches the pin spines"}
    # ---- draw
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -force
    lnet_reset $name
    set ext_y [dict create x2 [list $ya] vout [list $yp $yb] vss [list $yp] vp [list $yp] vref [list $yp]]
    dict lappend ext_y $coT $y1
    dict lappend ext_y $coB $y2
    ldo_draw $plan -track metal1 -spine metal2 -extend $ext_y
    foreach {n y} [list x2 $ya vout $yb $coT $y1 $coB $y2] { via metal2 metal3 [dict get $spx $n] $y }
    # pins: met2-met4 stacks at the foot of the spines
    foreach n {vp vref vout vss} { via metal2 metal4 [dict get $spx $n] $yp }
    # Cc: T = x2 (met4 risers from the x2 feed), CB = CT = vout (met3/met5 tie right of it)
    for {set i 0} {$i < $ccm} {incr i} {
        inst $ccleaf [snap [expr {$gx0 + ($i % $ccc)*$ccw}]] [snap [expr {$capy + ($i / $ccc)*$cch}]] -name [expr {$i ? "Cc_$i" : "Cc"}] -nets {T x2 CB vout CT vout}
    }
    wire metal3 [list [lindex $cctabs 0] $ya [dict get $spx x2] $ya] -width $trw
    foreach t $cctabs {
        via metal3 metal4 $t $ya
        paint_rect metal4 [snap [expr {$t-$tw/2.0}]] [snap [expr {$ya-$tw/2.0}]] [snap [expr {$t+$tw/2.0}]] $capy
    }
    set ccy1 [snap [expr {$capy + $ccr*$cch}]]
    paint_rect metal3 $ccx1 $capy [snap [expr {$ccx1+$ext}]] $ccy1
    paint_rect metal5 $ccx1 $capy [snap [expr {$ccx1+$ext}]] $ccy1
    via metal3 metal5 $cce [snap [expr {($capy+$ccy1)/2.0}]]
    wire metal3 [list [dict get $spx vout] $yb $cce $yb $cce [snap [expr {$capy + $m/2.0}]]] -width $trw
    # Co grid: T = coT (column tabs joined by the met4 bar above), CB = CT = coB
    set k 0
    foreach s $slots {
        lassign $s c r
        inst $coleaf [snap [expr {$gx0 + $c*$cow}]] [snap [expr {$capy + $r*$coh}]] -name Co_$k -nets [list T $coT CB $coB CT $coB]
        incr k
    }
    paint_rect metal4 [snap [expr {[lindex $tabx 0]-$tw/2.0}]] $bar0 [snap [expr {[lindex $tabx end]+$tw/2.0}]] $bar1
    dict for {c yt} $coltop { set t [lindex $tabx $c]; paint_rect metal4 [snap [expr {$t-$tw/2.0}]] $yt [snap [expr {$t+$tw/2.0}]] $bar0 }
    set rx [lindex $tabx 1]
    wire metal3 [list [dict get $spx $coT] $y1 $rx $y1] -width $trw
    via metal3 metal4 $rx $y1
    paint_rect metal4 [snap [expr {$rx-$tw/2.0}]] $bar1 [snap [expr {$rx+$tw/2.0}]] [snap [expr {$y1+$tw/2.0}]]
    set ey1 [dict get $coltop [expr {$ncol-1}]]
    paint_rect metal3 $xc1 $capy [snap [expr {$xc1+$ext}]] $ey1
    paint_rect metal5 $xc1 $capy [snap [expr {$xc1+$ext}]] $ey1
    via metal3 metal5 $xe [snap [expr {($capy+$ey1)/2.0}]]
    wire metal3 [list [dict get $spx $coB] $y2 $xe $y2 $xe [snap [expr {$ey1 - $m/2.0}]]] -width $trw
    # ---- guard ring (vss) around everything, tied to the vss spine at the bottom
    set top [snap [expr {$y2 + $trw/2.0}]]
    set ring [guard_ring -kind p -bbox [list $bx0 $by0 [expr {max($bx1,$xc1+$ext)}] [expr {max($by1,$top)}]] -prefix gr]
    lassign $ring g0 g1 g2 g3
    set gy [snap [expr {$g1 + [guard_width p]/2.0}]]
    set sv [dict get $spx vss]
    wire metal2 [list $sv $gy $sv $yp] -width [rule ldo_spine_w]
    via metal1 metal2 $sv $gy
    foreach n {vp vref vout vss} {
        label_port $n metal4 [dict get $spx $n] $yp
    }
    set f [save_cell [file join $outdir $name]]
    set net [lnet_write $name {*}[expr {$spicedir ne "" ? [list [file join $spicedir $name.spice]] : {}}] -ports {vp vref vout vss}]
    set t1 [::tcl::clock::milliseconds]
    set W [expr {$g2-$g0}]; set H [expr {$g3-$g1}]
    set info [dict create cell $name mag $f spice $net pass_fingers [dict get $o pass_fingers] cc_um [dict get $o cc_um] \
        co [list [dict get $o co_um] $cm] size_um [list [format %.2f $W] [format %.2f $H]] \
        area_mm2 [format %.4f [expr {$W*$H*1e-6}]] insts [llength [lnet_insts $name]] spines [dict size $spx] ms [expr {$t1-$t0}]]
    puts "ldo $name: $info"
    return $info
}
