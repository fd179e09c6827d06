# tcl/rung/pump.tcl -- rung::pump: the charge pump laid out from leaves.
#
#   rung::pump NAME -stages N -style xcoupled|dickson -cap_um WxL -clk twophase
#              ?-cap_m auto|n? ?-cres_fp 0|n? ?-outdir dir? ?-spicedir dir?
#
# Sizes come from rung::size_pump with the same options (the schematic's
# numbers); the layout implements its devices with these leaves:
#   ccvd_stage      one cross-coupled stage (2 nfet_g5v0d10v5 W10/L0.5 in a Deep
#                   N-well ring, 2 pfet_g5v0d10v5 W20/L0.5), ports A B X Y
#   dkstage_m<n>    one Dickson diode group (n nfet_g5v0d10v5 W10/L0.5, body = input,
#                   Deep N-well ring tied to the output), ports IN OUT
#                   (both drawn once by rung::stage_draw below + scripts/leaf/stage_lib.tcl
#                   from hvnfet_w10l0p5 / hvpfet_w20l0p5, then flattened)
#   mimstk_<W>x<L>  stacked cap_mim_m3_1 + cap_mim_m3_2 footprint, ports T CB CT
#   guard_ptap_*    the pump's p-tap guard ring (rung::guard_ring)
# Pins: vin phi1 phi2 vp vss (the clock driver is NOT included: see
# docs/LAYOUT.md "Pump layout"). Writes <outdir>/<NAME>.mag (default build/mag)
# and build/spice_layout/<NAME>.spice (rung::lnet_write, the LVS reference).
#
# Floorplan (y up): a row of clock-phi1 footprints (cap_m rows), the device
# strip, a row of phi2 footprints. xcoupled: one column per stage, the stage
# leaf in the strip, its X/Y met3 tracks extended to the column centre where
# the X (below) and Y (above) caps' met4 tabs come in as met4 routes.
# dickson: two diode groups per column; odd nodes' caps (phi1) under the column
# centre, even nodes' (phi2) over the column boundary. The node chain (vin,
# s1/n1 .., vp) runs on the bottom met3 track. The reservoir footprints (vp /
# vss) sit right of the stages around a channel with a met4 bar (vp). Each
# clock row is one met3 + met5 sheet (abutted footprints) tied met3-met5 and
# pinned at its left end. A p-tap guard ring (vss) closes around everything.
namespace eval rung {}
if {[info commands ::rung::size_pump] eq ""} {
    foreach f {design size_pump} { source [file join $rung::root tcl rung $f.tcl] }
}
if {[info commands ::rung::inst] eq ""} { source [file join $rung::root tcl rung lnet.tcl] }

# -- option check (no Magic needed; nothing drawn) ----------------------------
# returns the merged options plus the sizing numbers the layout uses
proc rung::pump_plan {name args} {
    variable leafdir
    set o [opts "pump $name" {stages auto style xcoupled cap_um 40x40 clk twophase cap_m auto cres_fp 0 outdir "" spicedir ""} $args]
    dict with o {}
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {error "pump: bad cell name '$name'"}
    if {$style ni {xcoupled dickson}} {error "pump $name: -style '$style' must be xcoupled or dickson"}
    if {$clk ne "twophase"} {error "pump $name: -clk '$clk' must be twophase (the only clocking implemented)"}
    if {$stages ne "auto" && (![string is integer -strict $stages] || $stages < 2 || $stages > 8)} {
        error "pump $name: -stages '$stages' must be an integer 2..8 or auto"
    }
    if {![regexp {^([0-9.]+)x([0-9.]+)$} $cap_um -> cw cl]} {error "pump $name: -cap_um '$cap_um' must be WxL in um"}
    if {$cw > 40 || $cl > 40} {error "pump $name: -cap_um $cap_um does not fit: MiM footprint at most 40x40 um (size_pump)"}
    set leaf mimstk_[num $cw]x[num $cl]
    if {![file exists [file join $leafdir $leaf.mag]]} {
        set have [lmap f [lsort [glob -nocomplain -directory $leafdir mimstk_*.mag]] {string range [file rootname [file tail $f]] 7 end}]
        error "pump $name: -cap_um $cap_um has no footprint leaf $leaf.mag (drawn: [join $have {, }]; add scripts/leaf/mk_$leaf.tcl)"
    }
    set v [dict get $o cap_m]
    if {$v ne "auto" && (![string is integer -strict $v] || $v < 1 || $v > 64)} {error "pump $name: -cap_m '$v' must be auto or an integer 1..64"}
    set v [dict get $o cres_fp]
    if {![string is integer -strict $v] || $v < 0 || $v > 64} {error "pump $name: -cres_fp '$v' must be an integer 0..64 (0: no reservoir in the pump, lift's is vpres)"}
    set sz [size_pump -style $style -stages $stages -cap_um $cap_um -clk $clk -cap_m $cap_m -cres_fp $cres_fp]
    set lines [dict get $sz stages]
    if {![regexp {XC1x? \S+ \S+ sky130_fd_pr__cap_mim_m3_1 W=\S+ L=\S+ mult=(\d+)} $lines -> cm]} {error "pump $name: cannot read the cap multiplicity from size_pump"}
    if {[string first cap_mim_m3_2 $lines] < 0} {error "pump $name: the layout needs -cap_stack 1 (stacked footprints)"}
    # the device leaves must match the sizing exactly (W, L; m = number of leaves)
    set devs [expr {$style eq "xcoupled" ?
        {{XMN1x .*nfet_g5v0d10v5 W=(\S+) L=(\S+) mult=(\d+)} {10 0.5 hvnfet_w10l0p5} {XMP1x .*pfet_g5v0d10v5 W=(\S+) L=(\S+) mult=(\d+)} {20 0.5 hvpfet_w20l0p5}} :
        {{XMD1 .*nfet_g5v0d10v5 W=(\S+) L=(\S+) mult=(\d+)} {10 0.5 hvnfet_w10l0p5}}}]
    set dm 1
    foreach {pat leafd} $devs {
        if {![regexp $pat $lines -> w l dm]} {error "pump $name: no transfer device line in size_pump output"}
        lassign $leafd lw ll lf
        if {$w != $lw || $l != $ll} {error "pump $name: size_pump asks W=$w L=$l; leaf $lf is W=$lw L=$ll"}
        if {$style eq "xcoupled" && $dm != 1} {error "pump $name: size_pump asks m=$dm transfer devices; the xcoupled stage has one leaf each"}
    }
    if {$dm < 1 || $dm > 8} {error "pump $name: diode multiplicity $dm outside 1..8 (one DNW group per diode)"}
    if {$style eq "dickson" && ![regexp {XMD1 vin vin \S+ vin } $lines]} {error "pump $name: the Dickson layout implements -dbody in (body = drain = gate) only"}
    dict set o dm $dm
    set sl [expr {$style eq "xcoupled" ? "ccvd_stage" : "dkstage_m$dm"}]
    if {![file exists [file join $leafdir $sl.mag]]} {
        error "pump $name: no stage leaf $sl.mag for -style $style (diodes m=$dm; add scripts/leaf/mk_$sl.tcl)"
    }
    dict set o stageleaf $sl
    dict set o N [dict get $sz nstages]
    dict set o cm $cm
    dict set o cres [dict get $sz cres_m]
    dict set o cw $cw
    dict set o cl $cl
    dict set o capleaf $leaf
    return $o
}

# outer size {w h} of a guard ring of $kind drawn around a w x h box with clearance c
proc rung::_ring_size {kind w h c} {
    set P [rule guard_pitch]; set g [guard_width $kind]
    list [expr {ceil(($w+2*$c)/$P - 1e-9)*$P + 2*$g}] [expr {ceil(($h+2*$c)/$P - 1e-9)*$P + 2*$g}]
}
proc rung::_bbw {leaf} { lassign [dict get [leaf_info $leaf] bbox] a b c d; return [expr {$c-$a}] }
proc rung::_bbh {leaf} { lassign [dict get [leaf_info $leaf] bbox] a b c d; return [expr {$d-$b}] }

# met2 vertical from a device pin (via1 on the pin's met1) to a met3 track (via2)
proc rung::_pin_drop {x y ytrack {v2 1}} {
    via metal1 metal2 $x $y
    if {abs($y - $ytrack) > 1e-6} { wire metal2 [list $x $y $x $ytrack] }
    if {$v2} { via metal2 metal3 $x $ytrack }
}


# paint met3 + met5 between footprints of one row (x lower-left of each, width fw)
proc rung::_row_fill {xs fw r0 r1} {
    set g [rule grid]
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set f0 [snap [expr {$a + $fw}]]; set f1 [snap $b]
        if {$f1 - $f0 > $g/2} {
            paint_rect metal3 $f0 [snap $r0] $f1 [snap $r1]
            paint_rect metal5 $f0 [snap $r0] $f1 [snap $r1]
        }
    }
}

# one device's pins dropped to tracks: dict pin -> y of its track
# pins in $nov2 end in met2 at their track height (no via2: the caller joins them)
proc rung::_dev_drops {leaf lx ly dst {nov2 {}}} {
    set xs {}
    dict for {pin yt} $dst {
        lassign [pin_xy $leaf $pin $lx $ly] x y
        if {$pin eq "G"} {
            # via pad flush with the gate pad's bottom edge, away from the drain strip
            lassign [leaf_pin_rect $leaf G metal1] q0 q1 q2 q3
            set y [snap [expr {$y - ($q3-$q1)/2.0 + [via_pad metal1 [list [list [rule via1_w] [rule via1_m1_enc]]]]/2.0}]]
        }
        _pin_drop $x $y $yt [expr {$pin ni $nov2}]
        dict set xs $pin $x
    }
    return $xs
}

# -- stage leaves ------------------------------------------------------------------
# rung::stage_draw xcoupled|dickson ?-dm n? draws one pump stage into the edit cell
# (used once by scripts/leaf/mk_ccvd_stage.tcl / mk_dkstage_m<n>.tcl, which flatten it
# into a leaf). Returns {port {layer x y} ...} for the leaf's ports.
#   xcoupled (ports A B X Y): nfets Nx (D=X G=Y) and Ny (D=Y G=X), S = B(ody) = A, in a
#     Deep N-well ring (rung::dnw_ring) tied to B; pfets Px (D=X G=Y), Py (D=Y G=X),
#     S = B(ody) = B, dnwell_nwell_s to the right. met2 verticals from every pin:
#     S/B to the bottom met3 track (A segment under the nfets, B segment from the
#     ring tie across the pfets), D/G up to the X and Y tracks.
#   dickson (ports IN OUT): dm diode nfets D=G=B(ody) = IN, S = OUT, in one Deep N-well
#     ring tied to OUT; D/G/B to the bottom track (IN), S and the ring tie to the
#     track above it (OUT).
proc rung::stage_draw {style args} {
    set o [opts "stage_draw $style" {dm 1} $args]
    set dm [dict get $o dm]
    if {$style ni {xcoupled dickson}} {error "stage_draw: style '$style' must be xcoupled or dickson"}
    if {![string is integer -strict $dm] || $dm < 1 || $dm > 8} {error "stage_draw $style: -dm '$dm' must be 1..8"}
    set nf hvnfet_w10l0p5; set pf hvpfet_w20l0p5
    set nfw [_bbw $nf]; set nfh [_bbh $nf]; set pfw [_bbw $pf]; set pfh [_bbh $pf]
    set gap [rule hv_pair_gap]
    set dclear [expr {[rule dnwell_nw_out] + [rule dnwell_nw_in] - [guard_width n] + [rule guard_clear_n]}]
    set ngrp [expr {$style eq "xcoupled" ? 2 : $dm}]
    set bw  [expr {$ngrp*$nfw + ($ngrp-1)*$gap}]
    lassign [_ring_size n $bw $nfh $dclear] ow oh
    set dns [rule dnwell_nwell_s]
    set tw [rule track_w]; set tp [rule track_pitch]
    set yab  [snap [expr {$tp/2.0}]]
    set ya2  [snap [expr {$yab + $tp}]]
    set rx0 [snap [expr {$dns/2.0}]]
    set nx0 [snap [expr {$rx0 + ($ow - $bw)/2.0}]]
    if {$style eq "xcoupled"} {
        set ydev [snap [expr {$yab + $tp}]]
        set ytop [expr {$ydev + max($oh, $pfh)}]
        set yx   [snap [expr {$ytop + $tp}]]
        set yy   [snap [expr {$yx + $tp}]]
        set ny0 [snap [expr {$ydev + ($oh - $nfh)/2.0}]]
        set nyx [snap [expr {$nx0 + $nfw + $gap}]]
        set px0 [snap [expr {$rx0 + $ow + $dns}]]
        set pyx [snap [expr {$px0 + $pfw + [rule hvnwell_s]}]]
        inst $nf $nx0 $ny0  -name MNx -nets {D X G Y S A B A}
        inst $nf $nyx $ny0  -name MNy -nets {D Y G X S A B A}
        inst $pf $px0 $ydev -name MPx -nets {D X G Y S B B B}
        inst $pf $pyx $ydev -name MPy -nets {D Y G X S B B B}
        lassign [dnw_ring -bbox [list $nx0 $ny0 [expr {$nyx+$nfw}] [expr {$ny0+$nfh}]] -prefix gd] ring dn
        set xs {A {} B {} X {} Y {}}
        foreach {leaf lx ly d gn sb} [list $nf $nx0 $ny0 X Y A  $nf $nyx $ny0 Y X A  $pf $px0 $ydev X Y B  $pf $pyx $ydev Y X B] {
            set yt [dict create X $yx Y $yy]
            set px [_dev_drops $leaf $lx $ly [dict create S $yab B $yab D [dict get $yt $d] G [dict get $yt $gn]]]
            dict lappend xs $sb [dict get $px S] [dict get $px B]
            dict lappend xs $d [dict get $px D]
            dict lappend xs $gn [dict get $px G]
        }
        # Deep N-well ring to the stage output (B): right side of the n ring
        lassign $ring o0 o1 o2 o3
        set tx [snap [expr {$o2 - [guard_width n]/2.0}]]
        set ty [snap [expr {$o1 + [guard_width n] + [rule guard_pitch]/2.0}]]
        _pin_drop $tx $ty $yab
        dict lappend xs B $tx
        set ports {}
        foreach n {A B X Y} y [list $yab $yab $yx $yy] {
            set l [dict get $xs $n]
            set x0 [tcl::mathfunc::min {*}$l]; set x1 [tcl::mathfunc::max {*}$l]
            wire metal3 [list $x0 $y $x1 $y] -width $tw
            # port at the segment end that faces the neighbour (A left, B right, X/Y left)
            dict set ports $n [list metal3 [expr {$n eq "B" ? $x1 : $x0}] $y]
        }
        return $ports
    }
    set ydev [snap [expr {$ya2 + $tp}]]
    set gy0 [snap [expr {$ydev + ($oh - $nfh)/2.0}]]
    set sx {}; set ix {}
    set m2p [via_pad metal2 [list [list [rule via2_w] [rule via2_m2_enc]]]]
    for {set k 0} {$k < $dm} {incr k} {
        set lx [snap [expr {$nx0 + $k*($nfw + $gap)}]]
        inst $nf $lx $gy0 -name MD$k -nets {D IN G IN S OUT B IN}
        set px [_dev_drops $nf $lx $gy0 [dict create S $ya2 D $yab G $yab B $yab] {G B}]
        # D, G and B land side by side on the same net: a met2 bar joins G and B to D's via2
        wire metal2 [list [dict get $px G] $yab [dict get $px B] $yab] -width $m2p
        lappend ix [dict get $px D]
        lappend sx [dict get $px S]
    }
    lassign [dnw_ring -bbox [list $nx0 $gy0 [expr {$nx0+$bw}] [expr {$gy0+$nfh}]] -prefix gd] ring dn
    lassign $ring o0 o1 o2 o3
    set tx [snap [expr {$o2 - [guard_width n]/2.0}]]
    set ty [snap [expr {$o1 + [guard_width n] + [rule guard_pitch]/2.0}]]
    _pin_drop $tx $ty $ya2
    lappend sx $tx
    foreach n {IN OUT} y [list $yab $ya2] l [list $ix $sx] {
        set x0 [tcl::mathfunc::min {*}$l]; set x1 [tcl::mathfunc::max {*}$l]
        wire metal3 [list $x0 $y $x1 $y] -width $tw
        dict set ports $n [list metal3 [expr {$n eq "IN" ? $x0 : $x1}] $y]
    }
    return $ports
}

proc rung::pump {name args} {
    variable root
    set t0 [::tcl::clock::milliseconds]
    set p [pump_plan $name {*}$args]
    dict with p {}
    set outdir [expr {$outdir eq "" ? [file join $root build mag] : $outdir}]
    # -- geometry from rules and leaf sizes ----------------------------------
    # stage leaf (mag/leaf/ccvd_stage or dkstage_m<dm>, drawn by rung::stage_draw):
    # its ports sit on its met3 tracks, so their y are the strip's track heights
    set sl $stageleaf
    set si [leaf_info $sl]
    lassign [dict get $si bbox] sbx0 sby0 sbx1 sby1
    set slw [expr {$sbx1 - $sbx0}]
    set m   [rule mim_margin]
    set fw  [expr {$cw + 2*$m}]; set fh [expr {$cl + 2*$m}]
    set dns [rule dnwell_nwell_s]
    # Deep N-well to Deep N-well (dnwell.3) measured between the ring outer edges
    set dds [expr {[rule dnwell_s] - 2*[rule dnwell_nw_out]}]
    set tw [rule track_w]; set tp [rule track_pitch]
    if {$style eq "xcoupled"} {
        set yab [lindex [dict get $si pins A] 1]
        set yx  [lindex [dict get $si pins X] 1]
        set yy  [lindex [dict get $si pins Y] 1]
        # the leaf spans the ring's left edge to the right pfet; dns/2 of clearance each side
        set devw [expr {$slw + $dns}]
        set H    [snap [expr {$yy + $tp/2.0}]]
        set ncol $N
    } else {
        set yab [lindex [dict get $si pins IN] 1]
        set ya2 [lindex [dict get $si pins OUT] 1]
        # two diode groups per column, each centred in its half column
        set devw [expr {2*($slw + $dds)}]
        set H    [snap [expr {$sby1 + $tp/2.0}]]
        set ncol [expr {($N+2)/2}]
    }
    set P [snap [expr {max($fw, $devw)}]]
    set sm   [rule strip_m]
    set ext  [rule mim_end_ext]
    set r4   [rule m4_route_w]
    set ylo  [expr {-$sm - $cm*$fh}]            ;# bottom of the phi1 rows
    set yhi0 [expr {$H + $sm}]                  ;# bottom of the phi2 rows
    set yhi  [expr {$yhi0 + $cm*$fh}]
    set xl   [expr {-$ext}]

    # -- draw -----------------------------------------------------------------
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -force
    lnet_reset $name
    set segs {}   ;# node -> list of x on the bottom track
    set rowx {phi1 {} phi2 {}}   ;# x of the footprint columns per clock row
    if {$style eq "xcoupled"} {
        set node {{k} {upvar N N; expr {$k == 0 ? "vin" : $k == $N ? "vp" : "s$k"}}}
        for {set i 1} {$i <= $N} {incr i} {
            set xi [expr {($i-1)*$P}]
            set a [apply $node [expr {$i-1}]]; set b [apply $node $i]
            set xc [snap [expr {$xi + ($P-$fw)/2.0}]]
            set cx [snap [expr {$xi + $P/2.0}]]
            # caps: X rows below (phi1), Y rows above (phi2)
            for {set j 0} {$j < $cm} {incr j} {
                inst $capleaf $xc [snap [expr {-$sm - ($j+1)*$fh}]] -name C${i}x$j -nets [list T x$i CB phi1 CT phi1]
                inst $capleaf $xc [snap [expr {$yhi0 + $j*$fh}]] -name C${i}y$j -nets [list T y$i CB phi2 CT phi2]
            }
            dict lappend rowx phi1 $xc; dict lappend rowx phi2 $xc
            # the stage leaf: its own x origin is the column's left edge
            set lx [snap [expr {$xi + $sbx0}]]
            inst $sl $lx $sby0 -name S$i -nets [list A $a B $b X x$i Y y$i]
            foreach pn {A B} n [list $a $b] {
                dict lappend segs $n [lindex [pin_xy $sl $pn $lx $sby0] 0]
            }
            # X/Y tracks out to the column centre, met4 routes from the cap tabs
            foreach pn {X Y} yt [list $yx $yy] {
                set px [lindex [pin_xy $sl $pn $lx $sby0] 0]
                wire metal3 [list $px $yt $cx $yt] -width $tw
                via metal3 metal4 $cx $yt
            }
            wire metal4 [list $cx [expr {-$sm}] $cx $yx] -width $r4
            wire metal4 [list $cx $yy $cx $yhi0] -width $r4
        }
        set xend [expr {$N*$P}]
    } else {
        # Dickson: diode group i (a dkstage leaf: dm diodes, D=G=B = input,
        # S = output, in a Deep N-well ring tied to the output); groups 2k-1, 2k
        # in column k, each centred in its half column. Node n_i (i odd) has its
        # phi1 cap under the middle of column k, node n_i (i even) its phi2 cap
        # over the column boundary (phi2 row offset by P/2), where the node's met3
        # jog from the upper (OUT) track down to the lower (IN) track sits.
        set node {{k} {upvar N N; expr {$k == 0 ? "vin" : $k == $N+1 ? "vp" : "n$k"}}}
        for {set i 1} {$i <= $N+1} {incr i} {
            set a [apply $node [expr {$i-1}]]; set b [apply $node $i]
            set col [expr {($i-1)/2}]
            set xi [expr {$col*$P}]
            set gc [expr {$xi + ($i % 2 ? 0.25 : 0.75)*$P}]    ;# group centre
            set xj [snap [expr {$xi + ($i % 2 ? 0.5 : 1.0)*$P}]] ;# jog of node b
            set lx [snap [expr {$gc - $slw/2.0}]]
            inst $sl $lx $sby0 -name D$i -nets [list IN $a OUT $b]
            dict lappend segs $a [lindex [pin_xy $sl IN $lx $sby0] 0]
            # upper track of b to its jog, jog down to the lower track
            wire metal3 [list [lindex [pin_xy $sl OUT $lx $sby0] 0] $ya2 $xj $ya2] -width $tw
            wire metal3 [list $xj $ya2 $xj $yab] -width $tw
            dict lappend segs $b $xj
            if {$i <= $N} {
                set ph [expr {$i % 2 ? "phi1" : "phi2"}]
                set xc [snap [expr {$xj - $fw/2.0}]]
                for {set j 0} {$j < $cm} {incr j} {
                    if {$ph eq "phi1"} {
                        inst $capleaf $xc [snap [expr {-$sm - ($j+1)*$fh}]] -name C${i}_$j -nets [list T $b CB phi1 CT phi1]
                    } else {
                        inst $capleaf $xc [snap [expr {$yhi0 + $j*$fh}]] -name C${i}_$j -nets [list T $b CB phi2 CT phi2]
                    }
                }
                dict lappend rowx $ph $xc
                if {$ph eq "phi1"} {
                    wire metal4 [list $xj [expr {-$sm}] $xj $yab] -width $r4
                    via metal3 metal4 $xj $yab
                } else {
                    wire metal4 [list $xj $ya2 $xj $yhi0] -width $r4
                    via metal3 metal4 $xj $ya2
                }
            }
        }
        set xend [expr {$ncol*$P}]
        foreach ph {phi1 phi2} { set xend [expr {max($xend, [tcl::mathfunc::max {*}[dict get $rowx $ph]] + $fw)}] }
    }
    # clock rows: fill between footprints, met3-met5 tie and pin at the left end
    foreach {ph r0 r1} [list phi1 $ylo [expr {-$sm}] phi2 $yhi0 $yhi] {
        set xs [dict get $rowx $ph]
        _row_fill $xs $fw $r0 $r1
        set x0 [snap [tcl::mathfunc::min {*}$xs]]
        paint_rect metal3 $xl [snap $r0] $x0 [snap $r1]
        paint_rect metal5 $xl [snap $r0] $x0 [snap $r1]
        set yc [snap [expr {($r0+$r1)/2.0}]]
        via metal3 metal5 [snap [expr {$xl/2.0}]] $yc
        set lx [snap [expr {$xl + [rule met3_w]}]]
        label_port $ph metal3 $lx [snap [expr {$yc + 2*[rule via4_w]}]] -w [rule met3_w] -h [rule met3_w]
    }
    # reservoir: columns of 2*cm footprints (cm below, cm above the channel);
    # vp on the met4 tabs and a channel bar, vss on met3/met5
    set xr0 [snap [expr {$xend + [rule mim_block_gap]}]]
    set rcols [expr {int(ceil($cres/(2.0*$cm)))}]
    set xr1 [expr {$xr0 + $rcols*$fw}]
    set k 0
    for {set c 0} {$c < $rcols} {incr c} {
        set x [snap [expr {$xr0 + $c*$fw}]]
        set cxr [snap [expr {$x + $fw/2.0}]]
        set lo 0; set hi 0
        for {set j 0} {$j < 2*$cm && $k < $cres} {incr j; incr k} {
            if {$j < $cm} {
                inst $capleaf $x [snap [expr {-$sm - ($j+1)*$fh}]] -name CR$k -nets {T vp CB vss CT vss}; set lo 1
            } else {
                inst $capleaf $x [snap [expr {$yhi0 + ($j-$cm)*$fh}]] -name CR$k -nets {T vp CB vss CT vss}; set hi 1
            }
        }
        if {$lo} { set lo_end [expr {$x + $fw}] }
        if {$hi} { set hi_end [expr {$x + $fw}] }
        set y0 [expr {$lo ? -$sm : $yab}]; set y1 [expr {$hi ? $yhi0 : $yab}]
        wire metal4 [list $cxr $y0 $cxr $y1] -width [rule mim_tab_w]
    }
    # vp port: on the reservoir channel bar, or (no reservoir) just right of the last stage
    set xb [snap [expr {$rcols ? $xr0 + $fw/2.0 : $xr0 + [rule mim_tab_w]/2.0}]]
    if {!$rcols} { set xr1 [snap [expr {$xb + [rule mim_tab_w]/2.0}]] }
    set xe [snap [expr {$xr0 + ($rcols-0.5)*$fw}]]
    if {$xe > $xb} { wire metal4 [list $xb $yab $xe $yab] -width [rule mim_tab_w] }
    # node chain on the bottom track; vin to the left end, vp into the reservoir channel
    dict lappend segs vin $xl
    dict lappend segs vp $xb
    dict for {n xs} $segs {
        wire metal3 [list [tcl::mathfunc::min {*}$xs] $yab [tcl::mathfunc::max {*}$xs] $yab] -width $tw
    }
    via metal3 metal4 $xb $yab
    label_port vin metal3 [snap [expr {$xl + $tw}]] $yab
    label_port vp metal4 $xb $yab
    # reservoir vss: met3-met5 ties at the right end
    set xre [expr {$xr1 + $ext}]
    set rblocks {}
    if {[info exists lo_end]} { lappend rblocks $ylo [expr {-$sm}] $lo_end }
    if {[info exists hi_end]} { lappend rblocks $yhi0 $yhi $hi_end }
    foreach {r0 r1 xe2} $rblocks {
        # the met3/met5 extension runs from the block's last footprint to the tie
        paint_rect metal3 [snap $xe2] [snap $r0] [snap $xre] [snap $r1]
        paint_rect metal5 [snap $xe2] [snap $r0] [snap $xre] [snap $r1]
        via metal3 metal5 [snap [expr {$xr1 + $ext/2.0}]] [snap [expr {($r0+$r1)/2.0}]]
    }
    # guard ring (vss) around everything, tied to the reservoir met3 on the right
    set ring [guard_ring -kind p -bbox [list $xl $ylo $xre $yhi] -prefix gp]
    lassign $ring g0 g1 g2 g3
    set gx [snap [expr {$g2 - [guard_width p]/2.0}]]
    foreach {r0 r1 xe2} $rblocks {
        set yc [snap [expr {($r0+$r1)/2.0 + 2*[rule via4_w]}]]
        wire metal3 [list [snap [expr {$xr1 + $ext/2.0}]] $yc $gx $yc] -width $tw
        via metal1 metal3 $gx $yc
    }
    set vy [snap [expr {$g1 + [guard_width p]/2.0}]]
    set vx [snap [expr {$g0 + [guard_width p] + [rule guard_pitch]}]]
    wire metal1 [list $vx $vy $vx $vy] -width [guard_width p]
    label_port vss metal1 $vx $vy
    set f [save_cell [file join $outdir $name]]
    set net [lnet_write $name {*}[expr {$spicedir ne "" ? [list [file join $spicedir $name.spice]] : {}}] -ports {vin phi1 phi2 vp vss} -wells {vss}]
    set t1 [::tcl::clock::milliseconds]
    set W [expr {$g2-$g0}]; set Hh [expr {$g3-$g1}]
    set info [dict create cell $name style $style mag $f spice $net stages $N cap_m $cm cres $cres dm $dm \
        size_um [list [format %.2f $W] [format %.2f $Hh]] area_mm2 [format %.4f [expr {$W*$Hh*1e-6}]] \
        insts [llength [lnet_insts $name]] ms [expr {$t1-$t0}] ring $ring lrc_block {[CM]*} \
        geom [list P $P yab $yab yx [expr {$style eq "xcoupled" ? $yx : ""}] yy [expr {$style eq "xcoupled" ? $yy : ""}] H $H]]
    puts "pump $name: $info"
    return $info
}
