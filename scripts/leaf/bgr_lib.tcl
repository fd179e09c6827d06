# scripts/leaf/bgr_lib.tcl -- leaves of the bandgap reference (rung::bgr,
# tcl/rung/bgr_lay.tcl). Every leaf is drawn by scripts/leaf/mk_<leaf>.tcl,
# which calls rung::bgr_leaf <leaf>; the table rung::bgr_leaves says what it
# holds. Primitive devices come from the kit's Magic device generators
# (guard 1, viagb 100, flattened); the interconnect inside a leaf is li/met1.
# Port convention (as scripts/leaf/ldo_lib.tcl, for the row router of
# tcl/rung/place_ldo.tcl): every port is a met1 pin; G* and P* drop up, the
# others down.
#   mos   : one 1.8 V device: S left strip, D right strip, G top gate pad
#           (gate contact on top only), B bottom guard strap (the contact
#           farthest in x from S and D).
#   snake : nx res_high_po stripes of one guard in series (met1 jumpers at
#           alternating ends): N = lower end of the first, P = upper end of
#           the last (nx odd), B = guard strap.
#   pnp   : 3 x 3 pnp_05v5_W0p68L0p68 array (kit generator): centre E1, the
#           8 outer emitters joined in met1 (E2); bases tied to the collector
#           ring in li (B = C = B port).
#   mim   : MiM footprint (drawn directly as mim_lib.tcl): stack 1 ->
#           cap_mim_m3_1 + cap_mim_m3_2 (T CB CT), stack 0 -> cap_mim_m3_1
#           only (T CB).
source [file join [file dirname [file normalize [info script]]] leaf_lib.tcl]
source [file join $rung::root tcl rung rules_ldo.tcl]
source [file join $rung::root tcl rung rules_bgr.tcl]

namespace eval rung {
    variable bgr_leaves {
        bgr_p8l8     {kind mos gen pfet_01v8_lvt w 8    l 8}
        bgr_p20l8    {kind mos gen pfet_01v8_lvt w 20   l 8}
        bgr_p1l1     {kind mos gen pfet_01v8_lvt w 1    l 1}
        bgr_p0p42l20 {kind mos gen pfet_01v8_lvt w 0.42 l 20}
        bgr_p0p42l2  {kind mos gen pfet_01v8_lvt w 0.42 l 2}
        bgr_p2l0p5   {kind mos gen pfet_01v8_lvt w 2    l 0.5}
        bgr_n8l20    {kind mos gen nfet_01v8     w 8    l 20}
        bgr_n20l20   {kind mos gen nfet_01v8     w 20   l 20}
        bgr_n0p5l20  {kind mos gen nfet_01v8     w 0.5  l 20}
        bgr_n0p42l4  {kind mos gen nfet_01v8     w 0.42 l 4}
        bgr_n0p42l2  {kind mos gen nfet_01v8     w 0.42 l 2}
        bgr_pnp9     {kind pnp}
        bgr_r1       {kind snake w 1    l 29.46  nx 3}
        bgr_r2       {kind snake w 1    l 45.78  nx 15}
        bgr_r2r      {kind snake w 1    l 28.25  nx 3}
        bgr_rn       {kind snake w 1    l 53.2   nx 5}
        bgr_rf       {kind snake w 0.35 l 45.76  nx 63}
        bgr_cf       {kind mim w 99.85 l 99.85 stack 1}
        bgr_ct       {kind mim w 21.45 l 21.45 stack 0}
    }
}

proc rung::bgr_leaf {leaf} {
    variable bgr_leaves
    if {![dict exists $bgr_leaves $leaf]} {error "bgr_leaf: unknown leaf '$leaf' (known: [dict keys $bgr_leaves])"}
    set d [dict get $bgr_leaves $leaf]
    switch [dict get $d kind] {
        mos   { bgr_draw_mos $leaf [dict get $d gen] [dict get $d w] [dict get $d l] }
        snake { bgr_draw_snake $leaf [dict get $d w] [dict get $d l] [dict get $d nx] }
        pnp   { bgr_draw_pnp $leaf }
        mim   { bgr_draw_mim $leaf [dict get $d w] [dict get $d l] [dict get $d stack] }
    }
}

# generate one kit device into scratch cell ${leaf}_g, flatten it to $leaf
# (leaf_lib.tcl); return the flattened scratch copy's path
proc rung::_bgr_gen {leaf gen params} {
    load ${leaf}_g -force
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen ${leaf}_d {*}$params
    select cell ${leaf}_d
    move to 0um 0um
    select clear
    return [leaf_flat $leaf]
}

# down-dropping pins must keep ldo_pin_sep in x
proc rung::_bgr_pinsep {who pins} {
    foreach dir {up down} {
        set xs {}
        foreach {p xy} $pins {
            if {([string match {[GP]*} $p] ? "up" : "down") eq $dir} { lappend xs [list [lindex $xy 0] $p] }
        }
        set xs [lsort -real -index 0 $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {[lindex $b 0] - [lindex $a 0] < [rule ldo_pin_sep] - 1e-6} {
                error "$who: pins [lindex $a 1] and [lindex $b 1] closer than ldo_pin_sep in x"
            }
        }
    }
}

proc rung::bgr_draw_mos {leaf gen w l} {
    set who "bgr_draw_mos $leaf"
    set f [_bgr_gen $leaf $gen [list w $w l $l nf 1 m 1 guard 1 viagb 100 topc 1 botc 0]]
    set cuts [mag_rects $f viali]
    set ymin [tcl::mathfunc::min {*}[lmap r $cuts {lindex $r 1}]]
    set ymax [tcl::mathfunc::max {*}[lmap r $cuts {lindex $r 3}]]
    set bot {}; set top {}; set mid {}
    foreach r $cuts {
        lassign $r x0 y0 x1 y1
        if {abs($y0-$ymin) < 1e-6} { lappend bot $r } elseif {abs($y1-$ymax) < 1e-6} { lappend top $r } else { lappend mid $r }
    }
    set xs [lsort -real -unique [lmap r $mid {lindex [leaf_ctr $r] 0}]]
    if {[llength $xs] != 2} {error "$who: expected 2 source/drain contact columns, found [llength $xs] ($xs)"}
    lassign $xs sx dx
    set sy [lindex [leaf_ctr [lindex [lsort -real -index 1 [lmap r $mid {if {abs([lindex [leaf_ctr $r] 0]-$sx)<1e-6} {set r} else continue}]] 0]] 1]
    set dy [lindex [leaf_ctr [lindex [lsort -real -index 1 [lmap r $mid {if {abs([lindex [leaf_ctr $r] 0]-$dx)<1e-6} {set r} else continue}]] 0]] 1]
    set g [leaf_ctr [lindex [lsort -real -index 0 $top] [expr {[llength $top]/2}]]]
    set best ""; set bd -1
    foreach r $bot {
        lassign [leaf_ctr $r] bx by
        set dd [expr {min(abs($bx-$sx), abs($bx-$dx))}]
        if {$dd > $bd} { set bd $dd; set best [list $bx $by] }
    }
    if {$bd < [rule ldo_pin_sep]} {
        # short device: run the guard strap out to the left in met1 for B
        lassign $best bx by
        set lx [tcl::mathfunc::min {*}[lmap r $bot {lindex [leaf_ctr $r] 0}]]
        set nx [snap [expr {$sx - [rule ldo_pin_sep] - [rule bgr_b_ext]}]]
        wire metal1 [list $nx $by $lx $by] -width [rule bgr_jumper_w]
        set best [list $nx $by]
    }
    set pins [list S [list $sx $sy] D [list $dx $dy] G $g B $best]
    foreach {p xy} $pins { label_port $p metal1 {*}$xy }
    _bgr_pinsep $who $pins
    leaf_write $leaf bgr_lib.tcl {D G S B} [list "XM1 D G S B sky130_fd_pr__$gen W=[rung::num $w] L=[rung::num $l] nf=1 mult=1 m=1"]
}

proc rung::bgr_draw_snake {leaf w l nx} {
    set who "bgr_draw_snake $leaf"
    if {$nx % 2 == 0} {error "$who: nx $nx must be odd (P at the top)"}
    if {abs($w-0.35) < 1e-6} {
        set params [list w $w l $l nx $nx guard 1 viagb 100]
        set model sky130_fd_pr__res_high_po_0p35; set wp ""
    } else {
        set params [list w $w l $l wmax $w nx $nx guard 1 viagb 100]
        set model sky130_fd_pr__res_high_po; set wp "W=[rung::num $w] "
    }
    set f [_bgr_gen $leaf res_high_po_0p35 $params]
    set cuts [mag_rects $f viali]
    set heads {}; set flat {}
    foreach r $cuts {
        lassign $r x0 y0 x1 y1
        if {$y1-$y0 > $x1-$x0} { lappend heads $r } else { lappend flat $r }
    }
    if {[llength $heads] != 2*$nx} {error "$who: expected [expr {2*$nx}] head contacts, found [llength $heads]"}
    set xs [lsort -real -unique [lmap r $heads {lindex [leaf_ctr $r] 0}]]
    set ys [lsort -real -unique [lmap r $heads {lindex [leaf_ctr $r] 1}]]
    if {[llength $xs] != $nx || [llength $ys] != 2} {error "$who: head grid is [llength $xs] x [llength $ys]"}
    lassign $ys yb yt
    set jw [rule bgr_jumper_w]
    for {set i 0} {$i < $nx-1} {incr i} {
        set y [expr {$i % 2 == 0 ? $yt : $yb}]
        wire metal1 [list [lindex $xs $i] $y [lindex $xs [expr {$i+1}]] $y] -width $jw
    }
    set nxy [list [lindex $xs 0] $yb]
    set pxy [list [lindex $xs end] $yt]
    set fy [tcl::mathfunc::min {*}[lmap r $flat {lindex $r 1}]]
    set best ""; set bd -1
    foreach r $flat {
        if {abs([lindex $r 1]-$fy) > 1e-6} continue
        lassign [leaf_ctr $r] bx by
        set dd [expr {abs($bx-[lindex $xs 0])}]
        if {$dd > $bd} { set bd $dd; set best [list $bx $by] }
    }
    set pins [list N $nxy P $pxy B $best]
    foreach {p xy} $pins { label_port $p metal1 {*}$xy }
    _bgr_pinsep $who $pins
    set sp {}
    for {set i 1} {$i <= $nx} {incr i} {
        set a [expr {$i == 1 ? "N" : "s[expr {$i-1}]"}]
        set b [expr {$i == $nx ? "P" : "s$i"}]
        lappend sp "XR$i $a $b B $model ${wp}L=[rung::num $l] mult=1 m=1"
    }
    leaf_write $leaf bgr_lib.tcl {P N B} $sp " -- $nx stripes in series"
}

proc rung::bgr_draw_pnp {leaf} {
    set who "bgr_draw_pnp $leaf"
    set n [expr {int([rule bgr_pnp_n])}]
    set f [_bgr_gen $leaf pnp_05v5_W0p68L0p68 [list nx $n ny $n]]
    # drop the kit cell's labels (dimension notes, Base/Collector/Emitter
    # names with [i|j] in them) and its comment paint: the ports are ours
    select top cell
    erase labels
    erase comment
    select clear
    # emitters: the pdiff contacts, one per device
    set em [lmap r [mag_rects $f pdiffc] {leaf_ctr $r}]
    if {[llength $em] != $n*$n} {error "$who: expected [expr {$n*$n}] emitter contacts, found [llength $em]"}
    set xs [lsort -real -unique [lmap p $em {lindex $p 0}]]
    set ys [lsort -real -unique [lmap p $em {lindex $p 1}]]
    lassign $xs xl xc xr; lassign $ys yb yc yt
    # bases (nsubdiff ring, li) to the collector ring (li) on the left of each device
    set bl [rule bgr_pnp_bridge_l]; set bh [rule bgr_pnp_bridge_h]; set bo [rule bgr_pnp_base_dx]
    foreach x $xs { foreach y $ys {
        paint_rect locali [snap [expr {$x-$bo-$bl}]] [snap [expr {$y-$bh/2.0}]] [snap [expr {$x-$bo}]] [snap [expr {$y+$bh/2.0}]]
    } }
    # (the kit cell already has the emitter mcons and a met1 pad)
    set ew [rule bgr_jumper_w]
    # outer ring of emitters, open between bottom-centre and bottom-right
    wire metal1 [list $xc $yb $xl $yb $xl $yt $xr $yt $xr $yb] -width $ew
    # centre escape: right by half a pitch, then down to the bottom row
    set xe [snap [expr {($xc+$xr)/2.0}]]
    wire metal1 [list $xc $yc $xe $yc $xe $yb] -width $ew
    # collector contact (li -> met1) in the bottom collector bar, left
    set c [mag_rects $f psubdiffcont]
    set cy [tcl::mathfunc::min {*}[lmap r $c {lindex [leaf_ctr $r] 1}]]
    set cx [tcl::mathfunc::min {*}[lmap r $c {if {abs([lindex [leaf_ctr $r] 1]-$cy)<1e-6} {lindex [leaf_ctr $r] 0} else continue}]]
    set cx [snap [expr {$cx + [rule bgr_pnp_cdx]}]]
    via locali metal1 $cx $cy
    set pins [list E1 [list $xe $yb] E2 [list $xc $yb] B [list $cx $cy]]
    foreach {p xy} $pins { label_port $p metal1 {*}$xy }
    _bgr_pinsep $who $pins
    set sp {}
    set k 0
    foreach x $xs { foreach y $ys {
        incr k
        set e [expr {$x == $xc && $y == $yc ? "E1" : "E2"}]
        lappend sp "XQ$k B B $e sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=1 m=1"
    } }
    leaf_write $leaf bgr_lib.tcl {E1 E2 B} $sp " -- 3x3 array, E1 = centre"
}

proc rung::bgr_draw_mim {leaf W L stack} {
    set m  [rule mim_margin]
    set fw [expr {$W + 2*$m}]; set fh [expr {$L + 2*$m}]
    set e1 [rule capm_cc_enc]; set e2 [rule cap2m_cc_enc]; set e4 [rule cap2m_m4_enc]
    set tw [rule mim_tab_w]
    load ${leaf}_d -force
    set cx [snap [expr {$fw/2.0}]]
    set tx0 [snap [expr {$cx - $tw/2.0}]]; set tx1 [snap [expr {$cx + $tw/2.0}]]
    paint_rect metal3 0 0 $fw $fh
    paint_rect metal4 [expr {$m-$e4}] [expr {$m-$e4}] [expr {$m+$W+$e4}] [expr {$m+$L+$e4}]
    paint_rect metal4 $tx0 0 $tx1 [expr {$m+$L}]
    paint_rect mimcap $m $m [expr {$m+$W}] [expr {$m+$L}]
    paint_rect mimcapcontact [expr {$m+$e1}] [expr {$m+$e1}] [expr {$m+$W-$e1}] [expr {$m+$L-$e1}]
    if {$stack} {
        paint_rect metal5 0 0 $fw $fh
        paint_rect mimcap2 $m $m [expr {$m+$W}] [expr {$m+$L}]
        paint_rect mimcap2contact [expr {$m+$e2}] [expr {$m+$e2}] [expr {$m+$W-$e2}] [expr {$m+$L-$e2}]
    }
    set y [snap [expr {$m/2.0}]]
    label_port T metal4 $cx $y
    label_port CB metal3 [snap [expr {$m/2.0}]] $y
    set ports {T CB}
    set sp [list "XC1 T CB sky130_fd_pr__cap_mim_m3_1 W=[rung::num $W] L=[rung::num $L] mult=1 m=1"]
    if {$stack} {
        label_port CT metal5 [snap [expr {$fw-$m/2.0}]] $y -w [rule met5_w] -h [rule met5_w]
        lappend ports CT
        lappend sp "XC2 CT T sky130_fd_pr__cap_mim_m3_2 W=[rung::num $W] L=[rung::num $L] mult=1 m=1"
    }
    cellname rename ${leaf}_d $leaf
    leaf_write $leaf bgr_lib.tcl $ports $sp
}
