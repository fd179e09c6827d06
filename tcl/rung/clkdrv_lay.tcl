# tcl/rung/clkdrv_lay.tcl -- rung::clkdrv: the pump clock driver laid out from leaves.
#
#   rung::clkdrv NAME ?-outdir build/mag? ?-spicedir build/spice_layout? ?-tedge 8e-9?
#
# Schematic spice/clkdrv.sp.tpl, sizes from rung::size_clkdrv (-tedge goes to it;
# every other sizing knob at its default). Every m-multiplied W=2 device is
# realised as parallel leaf fingers (netgen merges parallel devices, so W/L/m
# match the schematic):
#   clk_p4w2      pfet_01v8 W=2 L=0.15 nf=4  (p count must be a multiple of 4)
#   clk_n1w2      nfet_01v8 W=2 L=0.15 nf=1
#   clk_p1w2p405  pfet_01v8 W=2.405 L=0.15   (NAND pull-ups, nand_wp on the 5 nm grid)
# (scripts/leaf/clk_lib.tcl). Ports of every leaf: D G S B.
#
# Floorplan (y up), two strips mirrored about the shared n-well:
#   nA row | channel A | pA row || pB row | channel B | nB row
#   strip A (phi1): NAND | I1 | I2 | I3        strip B (phi2): TG | J2 | J3
# Segments of one stage sit over each other (p leaves over n leaves). In a
# segment the cell draws the S / D met2 lines and the gate met1 line across its
# leaves; the stage output rises in met3 from the n D line to the p D line
# (one riser per p leaf in the last stage), and reaches the next stage's gates
# through a met2 track in the channel (via1 to a met1 gate drop). Supplies:
# met4 buses over the rows (vss over each n row, one vdd bus over both p rows),
# fed by via stacks on every supply S line and guard strap, tied to met3 spines
# left of the rows (pins vdd / vss at the top edge). phi1 / phi2: met4 straps
# over each channel, via3 on every last-stage riser, out through the right
# edge (pins there). clk / en: met3 risers to the bottom edge. A p-tap guard
# ring (vss) closes around everything, clk_ring_clear (>= hvi.5) from the
# n-well. Writes <outdir>/NAME.mag and <spicedir>/NAME.spice (rung::lnet_write).
namespace eval rung {
    variable clk_here [file dirname [file normalize [info script]]]
}
if {[info commands ::rung::opts] eq ""} { source [file join $rung::clk_here netlist.tcl] }
if {[info commands ::rung::dget] eq ""} { source [file join $rung::clk_here design.tcl] }
if {[info commands ::rung::size_pump] eq ""} { source [file join $rung::clk_here size_pump.tcl] }
if {[info commands ::rung::size_clkdrv] eq ""} { source [file join $rung::clk_here size_clkdrv.tcl] }
if {[info commands ::rung::rule] eq "" || [catch {rung::rule clk_sd_in}]} { source [file join $rung::clk_here rules_clk.tcl] }
if {[info commands ::rung::inst] eq ""} { source [file join $rung::clk_here lnet.tcl] }

namespace eval rung {
    # leaf -> {type W L nf}; must match mag/leaf/<leaf>.spice
    variable clk_leaves {
        clk_p4w2     {p 2 0.15 4}
        clk_n1w2     {n 2 0.15 1}
        clk_p1w2p405 {p 2.405 0.15 1}
    }
}

# -- option check and plan (no Magic needed; nothing drawn) ----------------------
proc rung::clkdrv_plan {name args} {
    variable clk_leaves
    variable root
    set who "rung::clkdrv $name"
    set o [opts $who [dict create outdir [file join $root build mag] spicedir [file join $root build spice_layout] tedge 8e-9] $args]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {error "$who: bad cell name '$name'"}
    set te [dict get $o tedge]
    if {![string is double -strict $te] || $te <= 0} {error "$who: -tedge '$te' must be a positive number (s)"}
    foreach k {outdir spicedir} { if {[dict get $o $k] eq ""} {error "$who: -$k is empty"} }
    set sz [size_clkdrv -tedge $te]
    # the leaves must implement the sizing's W/L
    lassign [dict get $clk_leaves clk_p4w2] - pw pl pnf
    lassign [dict get $clk_leaves clk_n1w2] - nw nl nnf
    lassign [dict get $clk_leaves clk_p1w2p405] - aw al anf
    if {abs([dict get $sz w]-$pw) > 1e-9 || abs([dict get $sz l]-$pl) > 1e-9} {
        error "$who: size_clkdrv w/l [dict get $sz w]/[dict get $sz l] but leaves clk_p4w2/clk_n1w2 have W=$pw L=$pl"
    }
    if {abs([dict get $sz nand_wn]-$nw) > 1e-9} {error "$who: size_clkdrv nand_wn [dict get $sz nand_wn] but leaf clk_n1w2 has W=$nw"}
    # the NAND pull-up is drawn on the 5 nm grid: within netgen's 1 % W tolerance
    set wp [dict get $sz nand_wp]
    if {abs($wp-$aw) > [rule grid]} {error "$who: size_clkdrv nand_wp $wp but leaf clk_p1w2p405 has W=$aw"}
    set cnt {}
    foreach k {m1n m1p m2n m2p m3n m3p mtn mtp} {
        set m [dict get $sz $k]
        if {[string index $k end] eq "p"} {
            if {$m % $pnf} {error "$who: size_clkdrv $k = $m is not a multiple of the clk_p4w2 fingers ($pnf)"}
            dict set cnt $k [expr {$m / $pnf}]
        } else {
            dict set cnt $k [expr {$m / $nnf}]
        }
    }
    dict set o sizes $sz
    dict set o count $cnt
    return $o
}

# -- helpers (Magic) ----------------------------------------------------------------
# pin of an instance placed at (x,y) with mirror mir
proc rung::_cpin {leaf pin x y mir} { return [pin_xy $leaf $pin $x $y -mirror $mir] }
proc rung::_cleaf_w {leaf} { lassign [dict get [leaf_info $leaf] bbox] a b c d; return [snap [expr {$c-$a}]] }
proc rung::_cleaf_h {leaf} { lassign [dict get [leaf_info $leaf] bbox] a b c d; return [snap [expr {$d-$b}]] }
# met2 line through the given x's at y (nothing for a single point)
proc rung::_cline {layer xs y w} {
    set xs [lsort -real $xs]
    if {[lindex $xs end] > [lindex $xs 0]} { wire $layer [list [lindex $xs 0] $y [lindex $xs end] $y] -width $w }
}

# One stage segment: np p leaves over nn n leaves from x0 in strip st.
# nets: dict pS pD pG nS nD nG; sup: list of S kinds tied to the buses (p n).
# risers: indices of the p leaves whose D x gets an output riser.
# Returns dict: pdrop {x y} (p gate line end), nrise {x y}, risers {x ...}
proc rung::_clk_seg {st tag x0 np nn nets sup risers} {
    variable clkst
    set mir [dict get $st mir]
    set pl clk_p4w2; set nl clk_n1w2
    set wp [_cleaf_w $pl]; set wn [_cleaf_w $nl]
    set py [dict get $st py]; set ny [dict get $st ny]
    set P {}; set N {}
    for {set k 0} {$k < $np} {incr k} {
        set x [snap [expr {$x0+$k*$wp}]]
        inst $pl $x $py -name P${tag}$k -mirror $mir -nets [list D [dict get $nets pD] G [dict get $nets pG] S [dict get $nets pS] B vdd]
        lappend P $x
    }
    for {set k 0} {$k < $nn} {incr k} {
        set x [snap [expr {$x0+$k*$wn}]]
        inst $nl $x $ny -name N${tag}$k -mirror $mir -nets [list D [dict get $nets nD] G [dict get $nets nG] S [dict get $nets nS] B vss]
        lappend N $x
    }
    set pin {}
    foreach {leaf xs y rk} [list $pl $P $py p $nl $N $ny n] {
        foreach p {S D G B} {
            dict set pin $rk$p [lmap x $xs {_cpin $leaf $p $x $y $mir}]
        }
    }
    set rx [lmap k $risers {lindex [dict get $pin pD] $k 0}]
    # lines
    foreach rk {p n} {
        set sy [lindex [dict get $pin ${rk}S] 0 1]
        _cline metal2 [lmap q [dict get $pin ${rk}S] {lindex $q 0}] $sy [rule clk_line_w]
        set dy [lindex [dict get $pin ${rk}D] 0 1]
        _cline metal2 [concat [lmap q [dict get $pin ${rk}D] {lindex $q 0}] $rx] $dy [rule clk_line_w]
        set gy [lindex [dict get $pin ${rk}G] 0 1]
        _cline metal1 [lmap q [dict get $pin ${rk}G] {lindex $q 0}] $gy [rule clk_gbar_w]
        # supplies: guard strap always, S line when it is the supply
        set bus [expr {$rk eq "p" ? "vdd" : "vss_[dict get $st name]"}]
        if {$rk eq "n" || [dict get $st name] eq "A"} {
            foreach q [dict get $pin ${rk}B] { via metal1 metal4 {*}$q; dict lappend clkst $bus [lindex $q 1] }
        }
        dict lappend clkst ${rk}B_[dict get $st name] [lindex [dict get $pin ${rk}B] 0 1]
        if {$rk in $sup} { foreach q [dict get $pin ${rk}S] { via metal2 metal4 {*}$q; dict lappend clkst $bus [lindex $q 1] } }
    }
    # output risers n D -> p D
    set ndy [lindex [dict get $pin nD] 0 1]; set pdy [lindex [dict get $pin pD] 0 1]
    foreach x $rx {
        wire metal3 [list $x $ndy $x $pdy] -width [rule clk_vert_w]
        via metal2 metal3 $x $ndy
        via metal2 metal3 $x $pdy
    }
    return [dict create pdrop [lindex [dict get $pin pG] 0] nrise [lindex [dict get $pin nG] end] risers $rx pin $pin]
}

# gate drop / rise: met1 from (x,y) to the track, via1 there; records the track point
proc rung::_clk_gate {st q tr net} {
    variable clktr
    lassign $q x y
    set ty [lindex [dict get $st tracks] $tr]
    wire metal1 [list $x $y $x $ty]
    via metal1 metal2 $x $ty
    dict lappend clktr [dict get $st name],$tr,$net $x
}
# riser x joins the track of net (via2)
proc rung::_clk_tap {st x tr net} {
    variable clktr
    set ty [lindex [dict get $st tracks] $tr]
    via metal2 metal3 $x $ty
    dict lappend clktr [dict get $st name],$tr,$net $x
}

proc rung::clkdrv {name args} {
    variable clkst
    variable clktr
    set t0 [::tcl::clock::milliseconds]
    set o [clkdrv_plan $name {*}$args]
    set c [dict get $o count]
    set outdir [dict get $o outdir]; set spicedir [dict get $o spicedir]
    set pl clk_p4w2; set nl clk_n1w2; set al clk_p1w2p405
    set wp [_cleaf_w $pl]; set wn [_cleaf_w $nl]; set wa [_cleaf_w $al]
    set hp [_cleaf_h $pl]; set hn [_cleaf_h $nl]; set ha [_cleaf_h $al]
    set pitch [rule clk_track_pitch]; set cm [rule clk_chan_m]
    set hch [snap [expr {2*$cm + 2*$pitch}]]
    set vw [rule clk_vert_w]
    set pad3 [via_pad metal3 [list [list [rule via2_w] [rule via2_m3_enc]] [list [rule via3_w] [rule via3_m3_enc]]]]
    set pad4 [via_pad metal4 [list [list [rule via3_w] [rule via3_m4_enc]]]]
    set pad2 [via_pad metal2 [list [list [rule via2_w] [rule via2_m2_enc]] [list [rule via1_w] [rule via1_m2_enc]]]]
    # strips
    set nyA 0.0
    set pyA [snap [expr {$nyA + $hn + $hch}]]
    set pyB [snap [expr {$pyA + max($hp,$ha)}]]
    set nyB [snap [expr {$pyB + $hp + $hch}]]
    set trA {}; set trB {}
    for {set i 0} {$i < 3} {incr i} {
        lappend trA [snap [expr {$nyA + $hn + $cm + $i*$pitch}]]
        lappend trB [snap [expr {$nyB - $cm - $i*$pitch}]]
    }
    set stA [dict create name A mir none py $pyA ny $nyA tracks $trA]
    set stB [dict create name B mir ud py $pyB ny $nyB tracks $trB]

    file delete -force $name.mag
    load $name -force
    lnet_reset $name
    set clkst {}; set clktr {}

    # ---- strip A: NAND -------------------------------------------------------
    set ng [rule clk_nand_gap]
    set xa2 [snap [expr {$wn + $ng}]]
    inst $nl 0 $nyA -name NA1 -nets {D a G clk S n_a B vss}
    inst $nl $xa2 $nyA -name NA2 -nets {D n_a G en S vss B vss}
    inst $al 0 $pyA -name PA1 -nets {D a G clk S vdd B vdd}
    inst $al $xa2 $pyA -name PA2 -nets {D a G en S vdd B vdd}
    foreach i {NA1 NA2 PA1 PA2} leaf [list $nl $nl $al $al] x [list 0 $xa2 0 $xa2] y [list $nyA $nyA $pyA $pyA] {
        foreach p {S D G B} { set Q($i,$p) [_cpin $leaf $p $x $y none] }
    }
    # supplies
    foreach q [list $Q(NA1,B) $Q(NA2,B)] { via metal1 metal4 {*}$q; dict lappend clkst vss_A [lindex $q 1] }
    via metal2 metal4 {*}$Q(NA2,S); dict lappend clkst vss_A [lindex $Q(NA2,S) 1]
    dict lappend clkst pB_A [lindex $Q(PA1,B) 1]
    foreach q [list $Q(PA1,B) $Q(PA2,B) $Q(PA1,S) $Q(PA2,S)] {
        via [expr {[lindex $q 1] == [lindex $Q(PA1,B) 1] ? "metal1" : "metal2"}] metal4 {*}$q
        dict lappend clkst vdd [lindex $q 1]
    }
    _cline metal2 [list [lindex $Q(PA1,S) 0] [lindex $Q(PA2,S) 0]] [lindex $Q(PA1,S) 1] [rule clk_line_w]
    _cline metal2 [list [lindex $Q(PA1,D) 0] [lindex $Q(PA2,D) 0]] [lindex $Q(PA1,D) 1] [rule clk_line_w]
    # node a: riser right of NA1's stacks, through both strips to the TG S lines
    set xa [snap [expr {[lindex $Q(NA1,S) 0] + $pad3/2.0 + [rule met3_s] + $vw/2.0}]]
    lassign $Q(NA1,D) dx dy
    wire metal2 [list $dx $dy $xa $dy] -width [rule clk_line_w]
    # n_a: NA1 S -> NA2 D in met2, jog right of the a stub
    set xm [snap [expr {$xa + $pad2/2.0 + [rule met2_s] + [rule clk_line_w]/2.0}]]
    lassign $Q(NA1,S) sx sy
    lassign $Q(NA2,D) ex ey
    wire metal2 [list $sx $sy $xm $sy $xm $ey $ex $ey] -width [rule clk_line_w]
    # clk / en: one met1 gate column n -> p through the channel, track, riser down
    set xclk [snap [expr {$wn + $ng/2.0}]]
    set xen  [snap [expr {$xa2 + $wn + $ng/2.0}]]
    foreach net {clk en} n {NA1 NA2} p {PA1 PA2} tr {0 1} xr [list $xclk $xen] {
        lassign $Q($n,G) gx gy
        lassign $Q($p,G) hx hy
        set ty [lindex $trA $tr]
        wire metal1 [list $gx $gy $gx $ty]
        wire metal1 [list $hx $hy $hx $ty]
        via metal1 metal2 $gx $ty
        _clk_tap $stA $xr $tr $net
        dict lappend clktr A,$tr,$net $gx
        set pinx($net) $xr
    }
    # ---- strip A: I1 I2 I3 ---------------------------------------------------------
    set x0 [snap [expr {2*($wn+$ng)}]]
    set stages [list \
        1 [dict get $c m1p] [dict get $c m1n] a b1 2 0 \
        2 [dict get $c m2p] [dict get $c m2n] b1 c1 0 1 \
        3 [dict get $c m3p] [dict get $c m3n] c1 phi1 1 {} ]
    set segA {}
    foreach {k np nn in out trin trout} $stages {
        set last [expr {$out eq "phi1"}]
        set ris [expr {$last ? [lsearch -all [lrepeat $np x] x] : [list [expr {$np-1}]]}]
        set s [_clk_seg $stA I$k $x0 $np $nn [dict create pS vdd pD $out pG $in nS vss nD $out nG $in] {p n} $ris]
        _clk_gate $stA [dict get $s pdrop] $trin $in
        _clk_gate $stA [dict get $s nrise] $trin $in
        if {abs([lindex [dict get $s pdrop] 0]-[lindex [dict get $s nrise] 0]) < $pad2 + [rule met1_s] && [lindex [dict get $s pdrop] 0] != [lindex [dict get $s nrise] 0]} {
            error "rung::clkdrv $name: stage I$k gate drop and rise too close"
        }
        if {$trout ne ""} { _clk_tap $stA [lindex [dict get $s risers] end] $trout $out }
        dict set segA $k $s
        set x0 [snap [expr {$x0 + max($np*$wp, $nn*$wn)}]]
    }
    set xendA $x0
    # the a riser joins track 2 of strip A (to I1's gates)
    _clk_tap $stA $xa 2 a
    # ---- strip B: TG J2 J3 --------------------------------------------------------
    set ntp [dict get $c mtp]; set ntn [dict get $c mtn]
    set s [_clk_seg $stB T 0 $ntp $ntn [dict create pS a pD b2 pG vss nS a nD b2 nG vdd] {} [list [expr {$ntp-1}]]]
    set tgpin [dict get $s pin]
    # TG p gates = vss: track 0, riser up to the vss_B bus at the n S line
    _clk_gate $stB [dict get $s pdrop] 0 vss
    set xv [lindex [dict get $tgpin nD] [expr {min(1,$ntn-1)}] 0]
    set nsy [lindex [dict get $tgpin nS] 0 1]
    _clk_tap $stB $xv 0 vss
    wire metal3 [list $xv [lindex $trB 0] $xv $nsy] -width $vw
    via metal3 metal4 $xv $nsy; dict lappend clkst vss_B $nsy
    # TG n gates = vdd: track 1, riser down to the vdd bus at the p S line
    _clk_gate $stB [dict get $s nrise] 1 vdd
    set xd [lindex [dict get $tgpin pD] [expr {min(1,$ntp-1)}] 0]
    set psy [lindex [dict get $tgpin pS] 0 1]
    _clk_tap $stB $xd 1 vdd
    wire metal3 [list $xd [lindex $trB 1] $xd $psy] -width $vw
    via metal3 metal4 $xd $psy; dict lappend clkst vdd $psy
    _clk_tap $stB [lindex [dict get $s risers] end] 2 b2
    # a riser: NA1 D (strip A) up to the TG n S line (strip B)
    lassign [lindex [dict get $tgpin nS] 0] - tny
    wire metal3 [list $xa $dy $xa $tny] -width $vw
    foreach y [list $dy [lindex $Q(PA1,D) 1] [lindex [dict get $tgpin pS] 0 1] $tny] { via metal2 metal3 $xa $y }
    set x0 [snap [expr {max($ntp*$wp, $ntn*$wn)}]]
    set segB {}
    foreach {k np nn in out trin trout} [list \
        2 [dict get $c m2p] [dict get $c m2n] b2 c2 2 0 \
        3 [dict get $c m3p] [dict get $c m3n] c2 phi2 0 {} ] {
        set last [expr {$out eq "phi2"}]
        set ris [expr {$last ? [lsearch -all [lrepeat $np x] x] : [list [expr {$np-1}]]}]
        set s [_clk_seg $stB J$k $x0 $np $nn [dict create pS vdd pD $out pG $in nS vss nD $out nG $in] {p n} $ris]
        _clk_gate $stB [dict get $s pdrop] $trin $in
        _clk_gate $stB [dict get $s nrise] $trin $in
        if {$trout ne ""} { _clk_tap $stB [lindex [dict get $s risers] end] $trout $out }
        dict set segB $k $s
        set x0 [snap [expr {$x0 + max($np*$wp, $nn*$wn)}]]
    }
    set xendB $x0
    set xend [expr {max($xendA,$xendB)}]
    # ---- channel tracks --------------------------------------------------------------
    dict for {key xs} $clktr {
        lassign [split $key ,] sn tr net
        set ty [lindex [expr {$sn eq "A" ? $trA : $trB}] $tr]
        _cline metal2 $xs $ty [rule clk_track_w]
    }
    # ---- p guard straps of both rows (vdd): one met1 band (pB row has no B stacks)
    set gh [expr {[rule clk_gbar_w]/2.0}]
    set yb0 [tcl::mathfunc::min {*}[dict get $clkst pB_A] {*}[dict get $clkst pB_B]]
    set yb1 [tcl::mathfunc::max {*}[dict get $clkst pB_A] {*}[dict get $clkst pB_B]]
    paint_rect metal1 0 [snap [expr {$yb0-$gh}]] [snap $xend] [snap [expr {$yb1+$gh}]]
    # ---- n-well: one band over both p rows ------------------------------------------
    paint_rect nwell 0 $pyA [snap $xend] [snap [expr {$pyB + $hp}]]
    # ---- supply buses (met4) and spines (met3) -------------------------------------
    set bm [rule clk_bus_m]
    set sw [rule clk_spine_w]; set sg [rule clk_spine_gap]
    set xss [snap [expr {-($sg + $sw/2.0)}]]
    set xsd [snap [expr {-(2*$sg + 1.5*$sw)}]]
    set bus {}
    foreach b {vss_A vdd vss_B} xs [list $xss $xsd $xss] {
        set ys [dict get $clkst $b]
        set y0 [snap [expr {[tcl::mathfunc::min {*}$ys] - $pad4/2.0 - $bm}]]
        set y1 [snap [expr {[tcl::mathfunc::max {*}$ys] + $pad4/2.0 + $bm}]]
        paint_rect metal4 [snap [expr {$xs - $sw/2.0}]] $y0 [snap $xend] $y1
        dict set bus $b [list $y0 $y1]
    }
    # phi straps over the channels
    set m4s [rule clk_m4_s]
    set phiy(phi1) [list [snap [expr {[lindex [dict get $bus vss_A] 1] + $m4s}]] [snap [expr {[lindex [dict get $bus vdd] 0] - $m4s}]]]
    set phiy(phi2) [list [snap [expr {[lindex [dict get $bus vdd] 1] + $m4s}]] [snap [expr {[lindex [dict get $bus vss_B] 0] - $m4s}]]]
    foreach phi {phi1 phi2} {
        lassign $phiy($phi) a b
        if {$b - $a < [rule clk_phi_w_min]} {error "rung::clkdrv $name: $phi strap [expr {$b-$a}] um narrower than clk_phi_w_min"}
    }
    # contents bbox -> ring
    set by0 [tcl::mathfunc::min $nyA [lindex [dict get $bus vss_A] 0]]
    set by1 [tcl::mathfunc::max [expr {$nyB + $hn}] [lindex [dict get $bus vss_B] 1]]
    set bx0 [snap [expr {$xsd - $sw/2.0}]]
    set ring [guard_ring -kind p -bbox [list $bx0 $by0 $xend $by1] -clear [rule clk_ring_clear] -prefix gr]
    lassign $ring ox0 oy0 ox1 oy1
    set gw [guard_width p]
    # spines to the top edge, via3 columns into their buses
    foreach net {vss vdd} xs [list $xss $xsd] {
        set buses [expr {$net eq "vss" ? {vss_A vss_B} : {vdd}}]
        set ylo [tcl::mathfunc::min {*}[lmap b $buses {lindex [dict get $bus $b] 0}]]
        paint_rect metal3 [snap [expr {$xs - $sw/2.0}]] $ylo [snap [expr {$xs + $sw/2.0}]] $oy1
        foreach b $buses {
            lassign [dict get $bus $b] y0 y1
            for {set y [snap [expr {$y0 + $pad4/2.0}]]} {$y + $pad4/2.0 <= $y1 + 1e-9} {set y [snap [expr {$y + [rule clk_via_pitch]}]]} {
                via metal3 metal4 $xs $y
            }
        }
        set pinxy($net) [list $xs [snap [expr {$oy1 - $gw/2.0}]]]
    }
    # vss spine ties the guard ring (top side)
    via metal1 metal3 $xss [snap [expr {$oy1 - $gw/2.0}]]
    # phi straps to the right edge, via3 on every last-stage riser
    foreach phi {phi1 phi2} seg [list [dict get $segA 3] [dict get $segB 3]] st [list $stA $stB] {
        lassign $phiy($phi) a b
        set rx [dict get $seg risers]
        set ym [snap [expr {([lindex [dict get $st tracks] 0] + [lindex [dict get $st tracks] end])/2.0}]]
        paint_rect metal4 [snap [expr {[lindex $rx 0] - $vw}]] $a $ox1 $b
        foreach x $rx { via metal3 metal4 $x $ym }
        set pinxy($phi) [list [snap [expr {$ox1 - $gw/2.0}]] [snap [expr {($a+$b)/2.0}]]]
    }
    # clk / en risers down to the bottom edge
    foreach net {clk en} tr {0 1} {
        set x $pinx($net)
        paint_rect metal3 [snap [expr {$x - $vw/2.0}]] $oy0 [snap [expr {$x + $vw/2.0}]] [lindex $trA $tr]
        set pinxy($net) [list $x [snap [expr {$oy0 + $gw/2.0}]]]
    }
    # ---- ports --------------------------------------------------------------------------
    foreach p {clk en phi1 phi2 vdd vss} {
        set layer [expr {$p in {phi1 phi2} ? "metal4" : "metal3"}]
        label_port $p $layer {*}$pinxy($p)
    }
    save_cell [file join $outdir $name]
    file mkdir $spicedir
    lnet_write $name [file join $spicedir $name.spice] -ports {clk en phi1 phi2 vdd vss}
    set w [expr {$ox1-$ox0}]; set h [expr {$oy1-$oy0}]
    set area [expr {$w*$h*1e-6}]
    set ms [expr {[::tcl::clock::milliseconds]-$t0}]
    puts [format "clkdrv %s: %d leaves, %.2f x %.2f um = %.5f mm2, %d ms" $name [llength [lnet_insts $name]] $w $h $area $ms]
    return [dict create cell $name w $w h $h area_mm2 $area leaves [llength [lnet_insts $name]] ms $ms]
}
