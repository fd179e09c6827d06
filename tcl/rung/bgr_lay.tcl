# tcl/rung/bgr_lay.tcl -- rung::bgr: the bandgap reference (spice/bgr.sp.tpl,
# sizes from rung::size_bgr) laid out from the bgr_* leaves.
#
#   rung::bgr NAME ?-outdir build/mag? ?-spicedir build/spice_layout?
#
# Options are merged over the defaults and checked before anything is drawn;
# the sizes of rung::size_bgr are compared with the leaves (rung::bgr_check),
# so a sizing change stops the build with a message naming the key and the
# leaf. Rows, bottom to top (row placer + channel router of place_ldo.tcl):
#   0  PNP arrays (Q1+Q2 and Q3+Q3r, each 3x3 with the single device in the
#      centre), R1, R2r, Rn1 Rn2 Rn3 Rn3', R2, Rf (series stripes per leaf)
#   1..3  Co x3, NMOS load / second stage units W8/L20, the small NMOS
#   4  PMOS pair Ma/Mb (ABBA ABBA), the switches Sg Sw, Mt1, Su
#   5..7  PMOS W8/L8 units (M1..M3 interleaved, M4, Mpd, Ms1, Mr), small PMOS
# The channels are met1 tracks / met2 drops and spines (rung::ldo_draw -track metal1 -spine metal2), so
# Ct (cap_mim_m3_1, T = tc) and Cf (stacked MiM, T = vref, CB = CT = vss)
# sit over the rows (top left), fed by met3 lines from the spines through
# met4 risers into their tabs. Every device sits in its kit guard
# (p-tap = vss, n-tap = vdd); a p-tap guard ring (vss) closes around all.
# Ports vdd vss (met3/met4, bottom/left edge) and vref (met3, right edge).
# The reference <spicedir>/NAME.spice comes from rung::lnet_write.
namespace eval rung {
    variable bgr_here [file dirname [file normalize [info script]]]
}
foreach _f {netlist.tcl design.tcl size_bgr.tcl rules_ldo.tcl rules_bgr.tcl place_ldo.tcl lnet.tcl} {
    if {$_f eq "size_bgr.tcl" && [info commands ::rung::size_bgr] ne ""} continue
    if {$_f eq "design.tcl" && [info commands ::rung::dget] ne ""} continue
    if {$_f eq "netlist.tcl" && [info commands ::rung::opts] ne ""} continue
    if {$_f eq "lnet.tcl" && [info commands ::rung::inst] ne ""} continue
    if {$_f eq "place_ldo.tcl" && [info commands ::rung::ldo_plan] ne ""} continue
    if {$_f eq "rules_ldo.tcl" && [info commands ::rung::rule] ne "" && ![catch {rung::rule ldo_pin_sep}]} continue
    if {$_f eq "rules_bgr.tcl" && [info commands ::rung::rule] ne "" && ![catch {rung::rule bgr_ngap}]} continue
    source [file join $rung::bgr_here $_f]
}
unset _f

namespace eval rung {
    variable bgr_defaults {outdir "" spicedir ""}
    # leaf -> what it implements: {size_bgr W key, L key (or value)} for MOS;
    # resistors: schematic L key, leaf stripes nx x stripe l (netgen adds
    # series l, 1 % tolerance); pnp / caps: W/L keys
    variable bgr_leafchk {
        bgr_p8l8     {mos mp_w mp_l W 8 L 8}
        bgr_p20l8    {mos pa_w pa_l W 20 L 8}
        bgr_p1l1     {mos yi_pw yi_pl W 1 L 1}
        bgr_p0p42l20 {mos tm_w tm_l W 0.42 L 20}
        bgr_p0p42l2  {mos iv_w iv_l W 0.42 L 2}
        bgr_p2l0p5   {mos sw_w sw_l W 2 L 0.5}
        bgr_n8l20    {mos nl_w nl_l W 8 L 20}
        bgr_n20l20   {mos co_w co_l W 20 L 20}
        bgr_n0p5l20  {mos sp_w sp_l W 0.5 L 20}
        bgr_n0p42l4  {mos yi_nw yi_nl W 0.42 L 4}
        bgr_n0p42l2  {mos st_w st_l W 0.42 L 2}
        bgr_r1       {res r_w r1_l W 1 L 29.46 nx 3}
        bgr_r2       {res r_w r2_l W 1 L 45.78 nx 15}
        bgr_r2r      {res r_w r2r_l W 1 L 28.25 nx 3}
        bgr_rn       {res rn_w rn_l W 1 L 53.2 nx 5}
        bgr_rf       {res rf_w rf_l W 0.35 L 45.76 nx 63}
        bgr_cf       {mim cf_w cf_l W 99.85 L 99.85}
        bgr_ct       {mim ct_w ct_l W 21.45 L 21.45}
    }
    # multiplicities the row plan places (size_bgr key -> count)
    variable bgr_counts {mp_m 2 pa_m 4 nl_m 4 n3_m 8 co_m 3 rn3_m 2 pd_m 2 s1_m 8 kk_m 3 rep_m 16 q2_m 8 q1_m 1 rep_q 8 cf_m 1}
}

proc rung::bgr_check {name args} {
    variable bgr_defaults
    variable bgr_leafchk
    variable bgr_counts
    set who "rung::bgr $name"
    set o [opts $who $bgr_defaults $args]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {error "$who: bad cell name '$name'"}
    set sz [size_bgr]
    dict for {leaf c} $bgr_leafchk {
        if {![file exists [file join $rung::leafdir $leaf.mag]] || ![file exists [file join $rung::leafdir $leaf.spice]]} {
            error "$who: leaf mag/leaf/$leaf.mag/.spice missing (scripts/leaf/mk_$leaf.tcl)"
        }
        lassign $c kind kw kl
        set c [lrange $c 3 end]
        set W [dict get $c W]; set L [dict get $c L]
        set w [dict get $sz $kw]; set l [dict get $sz $kl]
        if {$kind eq "res"} {
            set nx [dict get $c nx]
            if {abs($w-$W) > 1e-6 || abs($l-$nx*$L) > [rule bgr_res_tol]*$l} {
                error "$who: size_bgr $kw/$kl = $w/$l but leaf $leaf is W=$W, $nx x L=$L = [expr {$nx*$L}]"
            }
        } elseif {abs($w-$W) > 1e-6 || abs($l-$L) > 1e-6} {
            error "$who: size_bgr $kw/$kl = $w/$l but leaf $leaf has W=$W L=$L"
        }
    }
    dict for {k v} $bgr_counts {
        if {abs([dict get $sz $k] - $v) > 1e-6} {error "$who: size_bgr $k = [dict get $sz $k], the row plan places $v"}
    }
    # devices that share leaf bgr_n0p42l2 with Mst (st_w/st_l): the inverter nfets, the kick Mk
    foreach {p what} {iv "the inverter nfets" kk "the kick Mk"} {
        if {[dict get $sz ${p}_w] != [dict get $sz st_w] || [dict get $sz ${p}_l] != [dict get $sz st_l]} {
            error "$who: size_bgr ${p}_w/${p}_l differ from st_w/st_l; Mst and $what share leaf bgr_n0p42l2"
        }
    }
    dict set o sizes $sz
    return $o
}

proc rung::bgr_rows {} {
    set ng [rule bgr_ngap]; set pg [rule bgr_pgap]
    # row 0: PNP arrays, the W=1 resistors, Rf
    set it [list \
        {bgr_pnp9 Q12 {E1 va E2 e2 B vss}} \
        {bgr_pnp9 Q3 {E1 e3 E2 e3r B vss}} \
        {bgr_r1 R1 {N e2 P vb B vss}} \
        {bgr_r2r R2r {N e3r P vr B vss}} \
        {bgr_rn Rn1 {N vss P sn1 B vss}} \
        {bgr_rn Rn2 {N vss P sn2 B vss}} \
        {bgr_rn Rn3a {N vss P sn3 B vss}} \
        {bgr_rn Rn3b {N vss P sn3 B vss}} \
        {bgr_r2 R2 {N e3 P vbg B vss}} \
        {bgr_rf Rf {N vref P vbg B vss}}]
    set rows [list [dict create gap $ng items $it]]
    # row 1: the o1 cap, Mn1
    set it {}
    for {set i 0} {$i < 3} {incr i} { lappend it [list bgr_n20l20 Co_$i {D vss G o1 S vss B vss}] }
    for {set i 0} {$i < 4} {incr i} { lappend it [list bgr_n8l20 Mn1_$i {D n1 G n1 S sn1 B vss}] }
    lappend rows [dict create gap $ng items $it]
    # row 2: Mn2, Mn3 0..1, Ms2
    set it {}
    for {set i 0} {$i < 4} {incr i} { lappend it [list bgr_n8l20 Mn2_$i {D o1 G n1 S sn2 B vss}] }
    for {set i 0} {$i < 2} {incr i} { lappend it [list bgr_n8l20 Mn3_$i {D pg G o1 S sn3 B vss}] }
    lappend it {bgr_n0p5l20 Ms2 {D x G pg S vss B vss}}
    lappend rows [dict create gap $ng items $it]
    # row 3: Mn3 2..7 and the small NMOS (Ms4, Mst, inverters, the start-up kick Mk 0..2)
    set it {}
    for {set i 2} {$i < 8} {incr i} { lappend it [list bgr_n8l20 Mn3_$i {D pg G o1 S sn3 B vss}] }
    lappend it {bgr_n0p42l4 Ms4 {D y G x S vss B vss}} {bgr_n0p42l2 Mst {D pg G y S vss B vss}} \
        {bgr_n0p42l2 I1n {D tcb G tc S vss B vss}} {bgr_n0p42l2 I2n {D en G tcb S vss B vss}}
    for {set i 0} {$i < 3} {incr i} { lappend it [list bgr_n0p42l2 Mk_$i {D vdd G y S o1 B vss}] }
    lappend rows [dict create gap $ng items $it]
    # row 4: PMOS pair, ABBA ABBA, the switches, Mt1, Su
    set it {}
    foreach ab {a b b a a b b a} k {0 0 1 1 2 2 3 3} {
        if {$ab eq "a"} { set n {D n1 G va S tail B vdd} } else { set n {D o1 G vb S tail B vdd} }
        lappend it [list bgr_p20l8 M${ab}_$k $n]
    }
    lappend it {bgr_p2l0p5 Sg {D mrg G en S pg B vdd}} {bgr_p2l0p5 Sw {D vref G en S vr B vdd}} \
        {bgr_p0p42l20 Mt1 {D tc G pg S vdd B vdd}} {bgr_p0p42l20 Su {D mrg G tcb S vdd B vdd}}
    lappend rows [dict create gap $pg items $it]
    # row 5: core mirror M1 M2 M3 interleaved, M4, Mpd, Ms1 0..1, Ms3, inverter PMOS
    set it {}
    foreach k {0 1} {
        foreach {m d} {M1 {D va} M2 {D vb} M3 {D vbg}} { lappend it [list bgr_p8l8 ${m}_$k [concat $d {G pg S vdd B vdd}]] }
    }
    foreach k {0 1} { lappend it [list bgr_p8l8 M4_$k {D tail G pg S vdd B vdd}] }
    foreach k {0 1} { lappend it [list bgr_p8l8 Mpd_$k {D pg G pg S vdd B vdd}] }
    foreach k {0 1} { lappend it [list bgr_p8l8 Ms1_$k {D x G pg S vdd B vdd}] }
    lappend it {bgr_p1l1 Ms3 {D y G x S vdd B vdd}} {bgr_p0p42l2 I1p {D tcb G tc S vdd B vdd}} \
        {bgr_p0p42l2 I2p {D en G tcb S vdd B vdd}}
    lappend rows [dict create gap $pg items $it]
    # row 6: Ms1 2..7, Mr 0..6; row 7: Mr 7..15
    set it {}
    for {set i 2} {$i < 8} {incr i} { lappend it [list bgr_p8l8 Ms1_$i {D x G pg S vdd B vdd}] }
    for {set i 0} {$i < 7} {incr i} { lappend it [list bgr_p8l8 Mr_$i {D vr G mrg S vdd B vdd}] }
    lappend rows [dict create gap $pg items $it]
    set it {}
    for {set i 7} {$i < 16} {incr i} { lappend it [list bgr_p8l8 Mr_$i {D vr G mrg S vdd B vdd}] }
    lappend rows [dict create gap $pg items $it]
    return $rows
}

proc rung::bgr {name args} {
    set t0 [::tcl::clock::milliseconds]
    set o [bgr_check $name {*}$args]
    set outdir [dict get $o outdir]; set spicedir [dict get $o spicedir]
    if {$outdir eq ""} { set outdir [file join $rung::root build mag] }
    set rows [bgr_rows]
    set plan [ldo_plan $rows -force {vdd vref vss tc}]
    lassign [dict get $plan bbox] bx0 by0 bx1 by1
    set spx [dict get $plan spines]
    set sv [dict get $spx vss]; set sd [dict get $spx vdd]
    # ---- caps over the rows, top-aligned: Ct (left) abutting Cf, then a
    # met3/met5 strip (CB = CT = vss) out to the vss spine
    set P [rule ldo_track_pitch]; set trw [rule ldo_track_w]; set tw [rule mim_tab_w]
    set ext [rule mim_end_ext]; set spw [rule ldo_spine_w]
    lassign [dict get [leaf_info bgr_ct] bbox] - - ctw cth
    lassign [dict get [leaf_info bgr_cf] bbox] - - cfw cfh
    set ctx [snap $bx0]
    set cfx [snap [expr {$ctx + $ctw}]]
    set cfx1 [snap [expr {$cfx + $cfw}]]
    set capy [snap [expr {$by1 - max($cfh,$cth)}]]
    set yv [snap [expr {$capy - [rule bgr_cap_gap]}]]
    set yt [snap [expr {$yv - $P}]]
    set cttab [snap [expr {$ctx + $ctw/2.0}]]
    set cftab [snap [expr {$cfx + $cfw/2.0}]]
    if {$yt < $by0} {error "rung::bgr $name: the rows are lower than the MiM caps and their feed lines"}
    if {$cfx1 + [rule bgr_strip_clear] > [tcl::mathfunc::min {*}[dict values $spx]]} {
        error "rung::bgr $name: Cf (right edge $cfx1) reaches the spines; widen the rows"
    }
    set xs1 [snap [expr {max($cfx1 + $ext, $sv + $ext/2.0)}]]
    set capy1 [snap [expr {$capy + $cfh}]]
    set ymid [snap [expr {$capy + $cfh/2.0}]]
    # ---- draw
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -force
    lnet_reset $name
    ldo_draw $plan -track metal1 -spine metal2 -extend [list vref [list $yv] tc [list $yt] vss [list $ymid]]
    foreach {n y} [list vref $yv tc $yt] { via metal2 metal3 [dict get $spx $n] $y }
    via metal2 metal3 $sv $ymid
    wire metal3 [list $cttab $yt [dict get $spx tc] $yt] -width $trw
    foreach {t y} [list $cftab $yv $cttab $yt] {
        via metal3 metal4 $t $y
        paint_rect metal4 [snap [expr {$t-$tw/2.0}]] [snap [expr {$y-$tw/2.0}]] [snap [expr {$t+$tw/2.0}]] $capy
    }
    inst bgr_ct $ctx $capy -name Ct -nets {T tc CB vss}
    inst bgr_cf $cfx $capy -name Cf -nets {T vref CB vss CT vss}
    paint_rect metal3 $cfx1 $capy $xs1 $capy1
    paint_rect metal5 $cfx1 $capy $xs1 $capy1
    via metal3 metal5 [snap [expr {$cfx1+$ext/2.0}]] $ymid
    # ---- guard ring (vss) around everything
    set ring [guard_ring -kind p -bbox [list $bx0 $by0 [expr {max($bx1,$xs1)}] $by1] -clear [rule bgr_ring_clear] -prefix gr]
    lassign $ring g0 g1 g2 g3
    set gw [guard_width p]
    set gy [snap [expr {$g1 + $gw/2.0}]]
    # vss spine down to the ring (met1), port on met3 there
    set ys [lsort -real [lmap t [dict get $plan tracks] {if {[lindex $t 2] eq "vss"} {lindex $t 5} else continue}]]
    wire metal2 [list $sv $gy $sv [lindex $ys 0]] -width $spw
    via metal1 metal3 $sv $gy
    # vdd spine down to the bottom edge, port on met3
    set ys [lsort -real [lmap t [dict get $plan tracks] {if {[lindex $t 2] eq "vdd"} {lindex $t 5} else continue}]]
    set vdy [snap [expr {$g1 + $gw + $spw}]]
    wire metal2 [list $sd $vdy $sd [lindex $ys 0]] -width $spw
    via metal2 metal3 $sd $vdy
    # vref: the Cf feed line runs on to the right edge
    set vrx [snap [expr {$g2 - $trw/2.0}]]
    wire metal3 [list $cftab $yv $vrx $yv] -width $trw
    label_port vss metal3 $sv $gy
    label_port vdd metal3 $sd $vdy
    label_port vref metal3 $vrx $yv -w $trw -h $trw
    set f [save_cell [file join $outdir $name]]
    set net [lnet_write $name {*}[expr {$spicedir ne "" ? [list [file join $spicedir $name.spice]] : {}}] -ports {vdd vref vss}]
    set t1 [::tcl::clock::milliseconds]
    set W [expr {$g2-$g0}]; set H [expr {$g3-$g1}]
    set info [dict create cell $name mag $f spice $net size_um [list [format %.2f $W] [format %.2f $H]] \
        area_mm2 [format %.4f [expr {$W*$H*1e-6}]] insts [llength [lnet_insts $name]] spines [dict size $spx] ms [expr {$t1-$t0}]]
    puts "bgr $name: $info"
    return $info
}
