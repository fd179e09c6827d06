# scripts/leaf/preg_lib.tcl -- leaves of the linear pump regulator (rung::pumpctl; the burst comparator rung::pumpreg and its own leaves were removed in issue 16).
# Each leaf holds kit-generated primitives (Magic device generators, guard 1,
# viagb 100), flattened; ports are met1 (MOS, resistor) or met3/met4 (MiM).
#   rung::draw_preg_mos  leaf kind w l   kind n18 (nfet_01v8), p18 (pfet_01v8),
#       plvt (pfet_01v8_lvt). Ports D G S B: S = source contact, G = top gate
#       pad, B = bottom guard strap, D = drain contact; when the drain is closer
#       than 2*ldo_pin_sep to the source (short L), a met1 stub carries D right
#       so the three down-going pins S B D keep ldo_pin_sep (place_ldo.tcl).
#   rung::draw_preg_res  leaf n l    n res_high_po_0p35 segments of length l,
#       side by side (one generator call, nx n) and joined in series by met1
#       jumpers on alternate ends. Ports N (segment 1 bottom), E (last
#       segment, bottom; n even) or P (top; n odd), B (guard strap).
#   rung::draw_preg_mim  leaf w ?l?  sky130_fd_pr__cap_mim_m3_1 w x l (l = w if not given) drawn
#       directly (as mim_lib.tcl) on a (w + 2*mim_margin) x (l + 2*mim_margin) footprint: met3
#       bottom plate B over the whole footprint, met4 top plate T with a
#       mim_tab_w tab to the bottom edge. Ports T (met4) and B (met3).
# Every leaf is written to mag/leaf/<leaf>.mag with mag/leaf/<leaf>.spice.
source [file join [file dirname [file normalize [info script]]] leaf_lib.tcl]
source [file join $rung::root tcl rung rules_preg.tcl]

namespace eval rung {
    variable preg_kinds {
        n18  {gen nfet_01v8     model sky130_fd_pr__nfet_01v8}
        p18  {gen pfet_01v8     model sky130_fd_pr__pfet_01v8}
        plvt {gen pfet_01v8_lvt model sky130_fd_pr__pfet_01v8_lvt}
    }
}


proc rung::draw_preg_mos {leaf kind w l} {
    variable preg_kinds
    set who "draw_preg_mos $leaf"
    if {![dict exists $preg_kinds $kind]} {error "$who: kind '$kind' not one of [dict keys $preg_kinds]"}
    foreach n {w l} { set v [set $n]; if {![string is double -strict $v] || $v <= 0} {error "$who: $n '$v' must be > 0"} }
    load ${leaf}_g -force
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__[dict get $preg_kinds $kind gen] ${leaf}_d w $w l $l nf 1 m 1 guard 1 viagb 100
    set cuts [mag_rects [leaf_flat $leaf] viali]
    set tall {}; set flat {}
    foreach r $cuts {
        lassign $r x0 y0 x1 y1
        if {$y1-$y0 > $x1-$x0} {lappend tall $r} else {lappend flat $r}
    }
    if {[llength $tall] != 2} {error "$who: expected 2 source/drain contact strips, found [llength $tall]"}
    set tall [lsort -real -index 0 $tall]
    set flat [lsort -real -index 1 $flat]
    set ymin [lindex $flat 0 1]
    set strap [lsort -real -index 0 [lmap r $flat {if {abs([lindex $r 1]-$ymin) < 1e-6} {set r} else continue}]]
    set sx0 [lindex $strap 0 0]; set sx1 [lindex $strap end 2]
    lassign [leaf_ctr [lindex $strap 0]] - yb
    lassign [leaf_ctr [lindex $tall 0]] sx sy
    lassign [leaf_ctr [lindex $tall 1]] dx dy
    # gate pads (top: pin G; bottom: unused) grown to a via1 met1 pad square,
    # away from the channel, so met1.6 (area) and met1.2 to the S/D strips hold
    set pw [rule preg_stub_w]; set e [rule met1_mcon_enc]
    set gates [lmap r $flat {if {abs([lindex $r 1]-$ymin) < 1e-6} continue else {set r}}]
    set gtop [lindex $gates end]
    foreach r $gates {
        lassign $r x0 y0 x1 y1
        set cx [expr {($x0+$x1)/2.0}]
        if {$r eq $gtop} { set py0 [expr {$y0-$e}]; set py1 [expr {$py0+$pw}] } else { set py1 [expr {$y1+$e}]; set py0 [expr {$py1-$pw}] }
        paint_rect metal1 [snap [expr {$cx-$pw/2.0}]] [snap $py0] [snap [expr {$cx+$pw/2.0}]] [snap $py1]
        if {$r eq $gtop} { set g [list [snap $cx] [snap [expr {($py0+$py1)/2.0}]]] }
    }
    set sep [rule ldo_pin_sep]
    if {$dx - $sx >= 2*$sep - 1e-6} {
        set bx [snap [expr {($sx+$dx)/2.0}]]; set dpx $dx
    } else {
        set bx [snap [expr {$sx + $sep}]]; set dpx [snap [expr {$sx + 2*$sep}]]
        set h [expr {[rule preg_stub_w]/2.0}]
        paint_rect metal1 [lindex $tall 1 0] [snap [expr {$dy-$h}]] [snap [expr {$dpx+$h}]] [snap [expr {$dy+$h}]]
    }
    if {$bx < $sx0 || $bx > $sx1} {error "$who: body pin x $bx off the guard strap ($sx0..$sx1)"}
    label_port S metal1 $sx $sy
    label_port D metal1 $dpx $dy
    label_port G metal1 {*}$g
    label_port B metal1 $bx $yb
    leaf_write $leaf preg_lib.tcl {D G S B} [list "XM1 D G S B [dict get $preg_kinds $kind model] W=[format %g $w] L=[format %g $l] nf=1 mult=1 m=1"]
}

proc rung::draw_preg_res {leaf n l} {
    set who "draw_preg_res $leaf"
    if {![string is integer -strict $n] || $n < 1} {error "$who: n '$n' must be an integer >= 1"}
    if {![string is double -strict $l] || $l <= 0} {error "$who: l '$l' must be > 0"}
    _ongrid $who l $l
    load ${leaf}_g -force
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${leaf}_d w 0.35 l $l nx $n guard 1 viagb 100
    set cuts [mag_rects [leaf_flat $leaf] viali]
    set tall {}; set flat {}
    foreach r $cuts {
        lassign $r x0 y0 x1 y1
        if {$y1-$y0 > $x1-$x0} {lappend tall $r} else {lappend flat $r}
    }
    if {[llength $tall] != 2*$n} {error "$who: expected [expr {2*$n}] head contacts, found [llength $tall]"}
    set tall [lsort -real -index 0 [lsort -real -index 1 $tall]]
    # columns: {bottom top} per segment, left to right
    set cols {}
    set xs [lsort -real -unique [lmap r $tall {lindex $r 0}]]
    if {[llength $xs] != $n} {error "$who: expected $n head columns, found [llength $xs]"}
    foreach x $xs {
        set c [lsort -real -index 1 [lmap r $tall {if {abs([lindex $r 0]-$x) < 1e-6} {set r} else continue}]]
        lappend cols $c
    }
    set e [rule met1_mcon_enc]
    for {set i 0} {$i < $n-1} {incr i} {
        set k [expr {$i % 2 == 0 ? 1 : 0}]   ;# top jumper after odd segment count, bottom after even
        set a [lindex $cols $i $k]; set b [lindex $cols [expr {$i+1}] $k]
        paint_rect metal1 [snap [expr {[lindex $a 0]-$e}]] [lindex $a 1] [snap [expr {[lindex $b 2]+$e}]] [lindex $a 3]
    }
    set flat [lsort -real -index 1 $flat]
    set ymin [lindex $flat 0 1]
    set strap [lsort -real -index 0 [lmap r $flat {if {abs([lindex $r 1]-$ymin) < 1e-6} {set r} else continue}]]
    label_port N metal1 {*}[leaf_ctr [lindex $cols 0 0]]
    set model sky130_fd_pr__res_high_po_0p35
    set lines {}
    set prev N
    for {set i 1} {$i <= $n} {incr i} {
        set nxt [expr {$i == $n ? ($n % 2 ? "P" : "E") : "n$i"}]
        lappend lines "XR$i $prev $nxt B $model L=[format %g $l] mult=1 m=1"
        set prev $nxt
    }
    if {$n % 2} {
        label_port P metal1 {*}[leaf_ctr [lindex $cols end 1]]
    } else {
        label_port E metal1 {*}[leaf_ctr [lindex $cols end 0]]
    }
    label_port B metal1 {*}[leaf_ctr [lindex $strap 0]]
    leaf_write $leaf preg_lib.tcl [list N $prev B] $lines
}

proc rung::draw_preg_mim {leaf W {L ""}} {
    set who "draw_preg_mim $leaf"
    if {$L eq ""} { set L $W }
    foreach {n v} [list W $W L $L] { if {![string is double -strict $v]} {error "$who: $n '$v' is not a number"} }
    if {$W < [rule capm_w] || $W < [rule mim_tab_w] + 2*[rule cap2m_m4_s] || $L < [rule capm_w]} {error "$who: W $W x L $L um below the smallest footprint with a tab"}
    _ongrid $who W $W
    _ongrid $who L $L
    set m [rule mim_margin]
    set fw [expr {$W + 2*$m}]; set fh [expr {$L + 2*$m}]
    set e1 [rule capm_cc_enc]; set e4 [rule cap2m_m4_enc]; set tw [rule mim_tab_w]
    load ${leaf}_d -force
    set cx [snap [expr {$fw/2.0}]]
    paint_rect metal3 0 0 $fw $fh
    paint_rect metal4 [expr {$m-$e4}] [expr {$m-$e4}] [expr {$m+$W+$e4}] [expr {$m+$L+$e4}]
    paint_rect metal4 [snap [expr {$cx-$tw/2.0}]] 0 [snap [expr {$cx+$tw/2.0}]] [expr {$m+$L}]
    paint_rect mimcap $m $m [expr {$m+$W}] [expr {$m+$L}]
    paint_rect mimcapcontact [expr {$m+$e1}] [expr {$m+$e1}] [expr {$m+$W-$e1}] [expr {$m+$L-$e1}]
    set y [snap [expr {$m/2.0}]]
    label_port T metal4 $cx $y
    label_port B metal3 [snap [expr {$m/2.0}]] $y
    cellname rename ${leaf}_d $leaf
    leaf_write $leaf preg_lib.tcl {T B} [list "XC1 T B sky130_fd_pr__cap_mim_m3_1 W=[format %g $W] L=[format %g $L] mult=1 m=1"]
}

# the leaves of rung::pumpctl: name -> draw call (mk_<leaf>.tcl runs one)
namespace eval rung {
    variable preg_leaves {
        preg_n_w2l4       {mos n18 2 4}
        preg_n_w2l0p5     {mos n18 2 0.5}
        preg_pl_w2l1      {mos plvt 2 1}
        preg_rt           {res 32 60.19}
        preg_rb           {res 10 59.17}
        preg_rbias        {res 6 42.92}
        preg_p_w8l0p15    {mos p18 8 0.15}
        preg_n_w10l10     {mos n18 10 10}
        preg_rz           {res 2 14.165}
        preg_rs           {res 2 1.95}
        preg_rss          {res 18 60.35}
        preg_cc           {mim 74.7 60}
    }
}
proc rung::draw_preg_leaf {leaf} {
    variable preg_leaves
    if {![dict exists $preg_leaves $leaf]} {error "draw_preg_leaf: unknown leaf '$leaf'"}
    set d [dict get $preg_leaves $leaf]
    switch [lindex $d 0] {
        mos { draw_preg_mos $leaf {*}[lrange $d 1 end] }
        res { draw_preg_res $leaf {*}[lrange $d 1 end] }
        mim { draw_preg_mim $leaf {*}[lrange $d 1 end] }
    }
}
