# tcl/rung/top.tcl -- the top block `lift` (issue 5 items 1-2; issue 16: the linear pump
# regulator pctl1 and one vp reservoir).
#
#   rung::top NAME PUMPCELL LDOCELL ?-bgr bgr1? ?-ctl pctl1? ?-clk clk1? ?-res vpres1?
#             ?-magdir build/mag? ?-spicedir build/spice_layout? ?-outdir build/mag?
#
# Places the six block cells already written by scripts/build.tcl into
# <magdir> and wires them per spice/lift.sp.tpl:
#   Xref vin vref vss bgr ; Xctl vp vref vdrv vin vss pumpctl
#   Xclk clk vin phi1 phi2 vdrv vss clkdrv ; Xpump vin phi1 phi2 vp vss pump_xcoupled
#   Xldo vp vref vout vss ldo ; Xres vp vss vpres
# Top ports vin clk vout vss (metal3, labelled at the outer edge, over the
# outer p-tap ring). Internal nets vref vp vdrv phi1 phi2.
#
# Floorplan (y up):
#   left column: vdrv riser, vss / vin rails, outer / inner phi risers (met4),
#                full height; met3 stubs from the rails to the pump (vin, vss
#                ring) and to the left edge (vin, vss, vout ports)
#   top row    : ldo (clk over it) | bgr | vref riser  (bottoms aligned; LDO spines
#                and bgr pins face down)
#   channel    : met3 tracks vss vin vdrv vref vout vp (met4 drops onto them)
#   bottom row : pump | vp riser (met4) | ctl, turned upside down so that its pins
#                face up to the channel; the channel runs over the taller of the two
#   res        : the vp reservoir (MiM only) over the bgr's lower rows, from its
#                lower-left corner; vp and vss drop in met4 to their channel tracks
#   clk        : over the LDO, turned 180 degrees: phi pins face the risers,
#                vss pin on a met3 junction track to the vss rail, vdd pin on one to
#                the vdrv riser (the clock driver's supply is the regulator's output),
#                en returns over it to the vin rail, clk port at the top edge.
# A closed p-tap guard ring (vss, rung::guard_ring) goes around everything.
#
# Writes <outdir>/NAME.mag and <spicedir>/NAME.spice (LVS reference: the
# block reference netlists <spicedir>/<cell>.spice concatenated, duplicate
# subckts checked identical, + .subckt NAME vin clk vout vss with one X line
# per block), so netgen compares every block and leaf hierarchically.
# Everything is checked before anything is drawn; a bad call writes nothing.
namespace eval rung {
    variable top_rule_table [list \
        top_block_gap 2.00 {# bbox-to-bbox gap between blocks: each block ends in its own MV p-tap ring with its n-wells inside it, so >= hvnwell_s 2.0 (nwell.8) HV n-well to any n-well and > mvdiff_lvnw_s 0.825 (hvi.5) hold across every block boundary (5 V pump/LDO next to the 1.8 V bgr/clk/pctl)} \
        top_jmax      1.00 {# planning DC current density for met3/met4 in mA per um of width: the project number of rules_clk.tcl (clk_phi_w_min, met4 ~1 mA/um class); the sky130 EM tables give more for the thick met3/met4, so this keeps margin. Not re-verified against the foundry table} \
        top_vin_w     3.00 {# vin rail: pump input ~6 x 100 uA / eff ~ 1 mA average + clock-driver peaks of several mA (rms well below 3 mA) -> 3 um at top_jmax; the vdrv track and riser (the clock driver's supply from pctl1, the same current) take this width too} \
        top_vss_w     3.00 {# vss rail: returns all of vin (same current) -> as top_vin_w} \
        top_phi_w     2.50 {# phi1/phi2 met4 straps: +-4 mA peak, ~2 mA rms -> >= clk_phi_w_min 2.0 (rules_clk.tcl), 2.5 um} \
        top_sig_w     1.00 {# vp / vout (~120 uA), vref, the clock driver's en (no DC): 1 um >> 0.12 mA / top_jmax; met3_w/met4_w are 0.3} \
        top_track_s   1.00 {# met3 track spacing in the channel (met3_s 0.3, kept wider for the 5 V nets)} \
        top_vp_sep    1.00 {# extra clearance around the vp (up to 5.5 V) track; no HV metal rule in sky130, margin (as preg_vp_sep)} \
        top_drop_w    0.60 {# met4 drop under a block's met4 spine: the LDO / pctl spines are 0.6 um wide} \
        top_via_pitch 0.80 {# pitch of the via arrays on rails (via2/via3 0.2 + spacing 0.2, pads 0.4-0.49 merge on one net)} \
        top_ring_clear 1.50 {# outer p-tap ring to the content bbox: the blocks end in their own MV p-tap rings, whose hvi (grown around the MV tap) must keep hvi.2a 0.7 um from the outer ring's hvi; guard_clear_p 0.5 gave a 0.155 um hvi notch (KLayout hvi.2a), 1.5 leaves > 0.7} \
        top_edge_len  1.00 {# port label square at the outer edge} \
        top_res_clear 4.00 {# vpres (MiM over the bgr rows) to the bgr's bottom pins and their met4 drops: capm.11 1.34 to unrelated met3 and met5_s 1.6 from the footprint edge, rounded up} \
    ]
    variable top_rule_keys
    if {![info exists top_rule_keys]} { set top_rule_keys {} }
    foreach {k v c} $top_rule_table {
        if {[dict exists $rules $k] && $k ni $top_rule_keys} {error "top.tcl: rule '$k' defined twice"}
        if {$k ni $top_rule_keys} { lappend top_rule_keys $k }
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
    # block ports (as in each block's .mag) and the nets they take in lift
    variable top_blocks {
        pump {inst Xpump ports {vin vin phi1 phi1 phi2 phi2 vp vp vss vss}}
        ldo  {inst Xldo  ports {vp vp vref vref vout vout vss vss}}
        bgr  {inst Xref  ports {vdd vin vref vref vss vss}}
        ctl  {inst Xctl  ports {vp vp vref vref vdrv vdrv vdd vin vss vss}}
        clk  {inst Xclk  ports {clk clk en vin phi1 phi1 phi2 phi2 vdd vdrv vss vss}}
        res  {inst Xres  ports {vp vp vss vss}}
    }
    # the block roles, in the order the LVS reference lists them
    variable top_roles {bgr ctl clk pump ldo res}
}

# -- block cell info, read from the saved .mag (pure Tcl) ----------------------
# dict: pins {name {x y layer}} bbox {x0 y0 x1 y1} (um, cell coordinates,
# own paint and every subcell box).
proc rung::top_cellinfo {file} {
    if {![file readable $file]} {error "top: no block cell $file"}
    set fh [open $file]; set txt [read $fh]; close $fh
    set s 0.01
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set s [expr {0.01*$a/$b}] }
    set pins {}; set bb {}; set sect ""; set tr {}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> sect]} continue
        if {[regexp {^use } $line]} { set sect use; continue }
        if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> ta tb tc td te tf]} { set tr [list $ta $tb $tc $td $te $tf]; continue }
        if {$sect eq "use" && [regexp {^box (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lassign $tr ta tb tc td te tf
            set xs {}; set ys {}
            foreach {u v} [list $a $b $c $d $a $d $c $b] {
                lappend xs [expr {$ta*$u + $tb*$v + $tc}]; lappend ys [expr {$td*$u + $te*$v + $tf}]
            }
            _bbadd bb [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
            continue
        }
        if {[regexp {^[fr]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> l a b c d name]} {
            dict set pins $name [list [expr {($a+$c)*$s/2.0}] [expr {($b+$d)*$s/2.0}] $l]
            continue
        }
        if {$sect ni {labels properties checkpaint end use} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            _bbadd bb $a $b $c $d
        }
    }
    if {$bb eq ""} {error "top: block cell $file has no paint"}
    return [dict create pins $pins bbox [lmap v $bb {expr {$v*$s}}]]
}

proc rung::_bbadd {bbv a b c d} {
    upvar $bbv bb
    if {$bb eq ""} { set bb [list $a $b $c $d]; return }
    lassign $bb p q r t
    set bb [list [expr {min($p,$a)}] [expr {min($q,$b)}] [expr {max($r,$c)}] [expr {max($t,$d)}]]
}
# helpers of rung::top (they work on its local variables info, P, ty, xs)
proc rung::_tW {k} { upvar info info; lassign [dict get $info $k bbox] a b c d; return [expr {$c-$a}] }
proc rung::_tH {k} { upvar info info; lassign [dict get $info $k bbox] a b c d; return [expr {$d-$b}] }
# a block pin in the block's own coordinates (before placement)
proc rung::_tpin0 {k pin} { upvar info info; if {![dict exists $info $k pins $pin]} {error "top: block $k has no pin $pin"}; return [dict get $info $k pins $pin] }
proc rung::_tpin {k} { upvar P P; if {![dict exists $P $k]} {error "top: no pin $k"}; return [dict get $P $k] }
proc rung::_tdrop {net x} { upvar xs xs; dict lappend xs $net $x }
# vertical met4 drop from a block pin (px,py) to the net's channel track, via3 there
# (every drop is also recorded in vsegs for rung::_tvcheck)
proc rung::_tvdrop {net px py w} {
    upvar ty ty xs xs vsegs vsegs
    set yt [dict get $ty $net]
    lappend vsegs [list $net $px [expr {min($py,$yt)}] [expr {max($py,$yt)}] $w]
    wire metal4 [list $px $py $px $yt] -width $w
    dict lappend xs $net $px
    via metal3 metal4 $px $yt
}
# two met4 drops of different nets whose y ranges overlap must keep met4 spacing
# (plus the via3 pad at a track end): a block pin that lands on another net's drop
# would short them; say which and where
proc rung::_tvcheck {name vsegs} {
    set pad [via_pad metal4 [list [list [rule via3_w] [rule via3_m4_enc]]]]
    set n [llength $vsegs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $vsegs $i] na xa ya0 ya1 wa
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $vsegs $j] nb xb yb0 yb1 wb
            if {$na eq $nb} continue
            if {$ya1 + $pad < $yb0 || $yb1 + $pad < $ya0} continue
            set need [expr {(max($wa,$pad) + max($wb,$pad))/2.0 + [rule met4_s]}]
            if {abs($xa - $xb) < $need} {
                error "top $name: met4 drop of $na at x=$xa (y $ya0..$ya1) and of $nb at x=$xb (y $yb0..$yb1) are [format %.3f [expr {abs($xa-$xb)}]] um apart, need $need: move a block or a riser"
            }
        }
    }
}

# where pin lands for a block placed with its bbox lower-left at (x,y)
# (mirror first, then clockwise rotation, as rung::place_leaf / pin_xy)
proc rung::_top_xf {info u v x y mirror} {
    lassign [dict get $info bbox] x0 y0 x1 y1
    switch $mirror {
        lr { set u [expr {$x0 + $x1 - $u}] }
        ud { set v [expr {$y0 + $y1 - $v}] }
        both { set u [expr {$x0 + $x1 - $u}]; set v [expr {$y0 + $y1 - $v}] }
        none {}
        default { error "top: mirror '$mirror' is not none, lr, ud or both" }
    }
    return [list [snap [expr {$u - $x0 + $x}]] [snap [expr {$v - $y0 + $y}]]]
}
proc rung::_top_pin {info pin x y {mirror none}} {
    lassign [dict get $info pins $pin] u v
    return [_top_xf $info $u $v $x $y $mirror]
}

# place a block cell (already in Magic's memory or on the search path)
proc rung::_top_place {cell name x y {mirror none}} {
    box values [_um $x] [_um $y] [_um $x] [_um $y]
    set use [getcell $cell]
    select cell $use
    switch $mirror { lr {sideways} ud {upsidedown} both {sideways; select cell $use; upsidedown} }
    select cell $use
    move to [_um $x] [_um $y]
    select cell $use
    identify $name
    select cell $name
    set bb [box_um]
    select clear
    return $bb
}

# array of via stacks filling a rectangle (rail crossings)
proc rung::_top_vias {from to x0 y0 x1 y1} {
    set p [rule top_via_pitch]
    set nx [expr {max(1, int(floor(($x1-$x0)/$p + 1e-6)))}]
    set ny [expr {max(1, int(floor(($y1-$y0)/$p + 1e-6)))}]
    set cx [expr {($x0+$x1)/2.0}]; set cy [expr {($y0+$y1)/2.0}]
    # both layers cover the whole array (pads merge, no notches between them)
    set h 0.25
    set ax0 [snap [expr {$cx - ($nx-1)/2.0*$p - $h}]]; set ax1 [snap [expr {$cx + ($nx-1)/2.0*$p + $h}]]
    set ay0 [snap [expr {$cy - ($ny-1)/2.0*$p - $h}]]; set ay1 [snap [expr {$cy + ($ny-1)/2.0*$p + $h}]]
    foreach l [list $from $to] { paint_rect $l $ax0 $ay0 $ax1 $ay1 }
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            via $from $to [snap [expr {$cx + ($i-($nx-1)/2.0)*$p}]] [snap [expr {$cy + ($j-($ny-1)/2.0)*$p}]]
        }
    }
}

proc rung::top_check {name pump ldo args} {
    variable root
    set o [opts "top $name" [list bgr bgr1 ctl pctl1 clk clk1 res vpres1 \
        magdir [file join $root build mag] spicedir [file join $root build spice_layout] \
        outdir [file join $root build mag]] $args]
    if {![_netname_ok $name]} {error "top: bad cell name '$name'"}
    variable top_roles
    set cells [dict create pump $pump ldo $ldo bgr [dict get $o bgr] ctl [dict get $o ctl] clk [dict get $o clk] res [dict get $o res]]
    variable top_blocks
    set info {}
    dict for {role cell} $cells {
        if {$cell eq $name} {error "top $name: block $role cell '$cell' is the top cell itself"}
        set mf [file join [dict get $o magdir] $cell.mag]
        set sf [file join [dict get $o spicedir] $cell.spice]
        if {![file readable $mf]} {error "top $name: missing block cell '$cell' ($role): no $mf"}
        if {![file readable $sf]} {error "top $name: missing block netlist '$cell' ($role): no $sf"}
        set i [top_cellinfo $mf]
        foreach {p n} [dict get $top_blocks $role ports] {
            if {![dict exists $i pins $p]} {error "top $name: block cell '$cell' ($role) has no port '$p' (has [dict keys [dict get $i pins]])"}
        }
        dict set i file $mf
        dict set i spice $sf
        dict set i cell $cell
        dict set info $role $i
    }
    if {[llength [lsort -unique [dict values $cells]]] != [llength $top_roles]} {error "top $name: the [llength $top_roles] block cells must differ ([dict values $cells])"}
    return [dict create opts $o info $info]
}

proc rung::top {name pump ldo args} {
    variable top_blocks
    variable top_roles
    set t0 [::tcl::clock::milliseconds]
    set chk [top_check $name $pump $ldo {*}$args]
    set o [dict get $chk opts]; set info [dict get $chk info]
    foreach d [list [dict get $o magdir]] { if {[info commands ::addpath] ne ""} { addpath $d } }
    set G   [rule top_block_gap]
    set wV  [rule top_vin_w];  set wS [rule top_vss_w]
    set wP  [rule top_phi_w];  set wG [rule top_sig_w]
    set wD  [rule top_drop_w]; set tS [rule top_track_s]
    set m3w [rule met3_w]
    set I $info

    # ---------------- floorplan (all numbers from rules / block sizes) -------
    # left column of vertical met4, full height (vdrv riser, vss and vin rails,
    # the outer and inner phi risers); right of it the pump (bottom) and the top
    # row, both starting at cp_x. clk sits over the LDO, turned 180 degrees: its
    # phi pins face the risers, its vdd / vss pins face down onto two met3
    # tracks over the LDO (to the vdrv riser and the vss rail), its clk / en pins face up.
    set xdr   -3.0                                 ;# vdrv riser centre
    set xss [snap [expr {$xdr + $wV/2.0 + $tS + $wS/2.0}]]              ;# vss rail
    set xvi [snap [expr {$xss + $wS/2.0 + $tS + $wV/2.0}]]              ;# vin rail
    set t2 [snap [expr {$xvi + $wV/2.0 + $tS + $wP/2.0}]]               ;# outer phi riser
    set t1 [snap [expr {$t2 + $wP + $tS}]]                            ;# inner phi riser
    set cp_x [snap [expr {$t1 + $wP/2.0 + $G}]]
    set cp_y 0.0
    set xvp  [snap [expr {$cp_x + [_tW pump] + $G + $wG/2.0}]]         ;# vp riser right of the pump
    # the regulator right of the vp riser, upside down (pins up); the channel runs over
    # the taller of pump and regulator
    set ctl_x [snap [expr {$xvp + $wG/2.0 + $G}]]
    set ctl_y $cp_y
    set bot_top [expr {$cp_y + max([_tH pump], [_tH ctl])}]
    # channel tracks, bottom to top: {net width}
    set tracks [list vss $wS vin $wV vdrv $wV vref $wG vout $wG vp $wG]
    set y [expr {$bot_top + $G}]
    set ty {}
    foreach {n w} $tracks {
        if {$n eq "vp"} { set y [expr {$y + [rule top_vp_sep]}] }
        dict set ty $n [snap [expr {$y + $w/2.0}]]
        set y [expr {$y + $w + $tS}]
    }
    set Yt [snap [expr {$y - $tS + $G}]]
    # top row
    set ldo_x $cp_x
    set bgr_x [snap [expr {$ldo_x + [_tW ldo] + $G}]]
    set xvr   [snap [expr {$bgr_x + [_tW bgr] + $G + $wG/2.0}]]        ;# vref riser
    # clk over the LDO: two junction tracks (vss upper, vdd lower) between them
    set yj_vi [snap [expr {$Yt + [_tH ldo] + $G + 0.5}]]
    set yj_ss [snap [expr {$yj_vi + 1.0 + $tS}]]
    set clk_x $ldo_x
    set clk_y [snap [expr {$yj_ss + 0.5 + $G}]]
    set clk_top [expr {$clk_y + [_tH clk]}]
    set yen [snap [expr {$clk_top + $G + $wG/2.0}]]      ;# en track over clk
    if {$yen + $wG/2.0 > $Yt + [_tH bgr] + 1e-6} {
        error "top $name: clk over the LDO ([_tH ldo] um) reaches above the top row ([_tH bgr] um)"
    }
    # vpres over the bgr from its lower-left corner: it must stay left of the bgr's bottom
    # pins (met3, met4 drops) and inside the bgr
    set res_x $bgr_x
    set res_y $Yt
    set bpx [expr {min([lindex [_tpin0 bgr vdd] 0], [lindex [_tpin0 bgr vss] 0]) - [lindex [dict get $I bgr bbox] 0]}]
    if {[_tW res] + [rule top_res_clear] > $bpx || [_tH res] > [_tH bgr]} {
        error "top $name: vpres ([_tW res] x [_tH res] um) does not fit over the bgr left of its bottom pins ($bpx um from its left edge, [_tH bgr] um high)"
    }

    # ---------------- draw --------------------------------------------------
    # a fresh empty cell (never the NAME.mag already on disk)
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    cellname create $name
    load $name
    if {[llength [cellname list childinst $name]] || [llength [cellname list children $name]]} {error "top $name: cell not empty after create"}
    # block -> {instance x y mirror}
    set at [list clk [list Xclk $clk_x $clk_y both] pump [list Xpump $cp_x $cp_y none] ldo [list Xldo $ldo_x $Yt none] \
        bgr [list Xref $bgr_x $Yt none] ctl [list Xctl $ctl_x $ctl_y ud] res [list Xres $res_x $res_y none]]
    set bbs {}
    foreach {k v} $at {
        lassign $v inst x y mir
        dict set bbs $k [_top_place [dict get $I $k cell] $inst $x $y $mir]
    }
    # placement check: Magic's bbox = the one computed from the .mag
    foreach {k v} $at {
        lassign $v - x y
        lassign [dict get $bbs $k] a b c d
        if {abs($a-$x) > 0.006 || abs($b-$y) > 0.006 || abs(($c-$a)-[_tW $k]) > 0.006 || abs(($d-$b)-[_tH $k]) > 0.006} {
            error "top $name: block $k placed at [dict get $bbs $k], expected $x $y size [_tW $k] x [_tH $k]"
        }
    }
    set P {}
    foreach {k v} $at {
        lassign $v - x y mir
        dict for {pin pv} [dict get $I $k pins] {
            if {[string first . $pin] >= 0} continue
            dict set P $k.$pin [_top_pin [dict get $I $k] $pin $x $y $mir]
        }
    }

    # --- channel tracks (met3); x extents collected from their drops ---
    set xs {}
    set vsegs {}
    # LDO spines (met4) straight down
    foreach n {vp vref vout vss} {
        lassign [_tpin ldo.$n] px py
        _tvdrop $n $px $py $wD
    }
    # regulator pins (met4 spines, at its top once turned) straight up, at the spines' width
    foreach {p n} {vp vp vref vref vdrv vdrv vdd vin vss vss} {
        lassign [_tpin ctl.$p] px py
        _tvdrop $n $px $py $wD
    }
    # bgr vdd / vss (met3 at its bottom): via3 at the pin, met4 down
    foreach {p n} {vdd vin vss vss} {
        lassign [_tpin bgr.$p] px py
        via metal3 metal4 $px $py
        _tvdrop $n $px $py [expr {max($wD,[rule met4_w])}]
    }
    # vpres: vp (met4 bar) and vss (met3 patch, via3) straight down to their tracks
    lassign [_tpin res.vp] px py
    _tvdrop vp $px $py $wG
    lassign [_tpin res.vss] px py
    via metal3 metal4 $px $py
    _tvdrop vss $px $py [expr {max($wD,[rule met4_w])}]
    # bgr vref (met3 at its right edge): met3 out to the riser, met4 down
    lassign [_tpin bgr.vref] px py
    wire metal3 [list $px $py $xvr $py] -width $m3w
    via metal3 metal4 $xvr $py
    _tvdrop vref $xvr $py $wG
    # pump vp: extend its met4 bar out of the right edge, riser up
    lassign [_tpin pump.vp] px py
    wire metal4 [list $px $py $xvp $py] -width 2.0
    _tvdrop vp $xvp $py $wG
    # left column: vss rail at xss from the clk junction track down to the pump stubs and
    # the left-edge ports; vin rail at xvi from over clk (its en) down the same way; vdrv
    # riser at xdr from the clk vdd junction track down to its channel track
    lassign [_tpin clk.vss] px py
    if {$px > [lindex [_tpin clk.vdd] 0]} {error "top $name: clk vss pin right of vdd: the vdd track (lower) would cross the vss drop"}
    wire metal3 [list $px $py $px $yj_ss $xss $yj_ss] -width 1.0
    _top_vias metal3 metal4 [expr {$xss-$wS/2}] [expr {$yj_ss-0.5}] [expr {$xss+$wS/2}] [expr {$yj_ss+0.5}]
    lassign [_tpin clk.vdd] px py
    wire metal3 [list $px $py $px $yj_vi $xdr $yj_vi] -width 1.0
    _top_vias metal3 metal4 [expr {$xdr-$wV/2}] [expr {$yj_vi-0.5}] [expr {$xdr+$wV/2}] [expr {$yj_vi+0.5}]
    set ydr [dict get $ty vdrv]
    wire metal4 [list $xdr [expr {$yj_vi + 0.5}] $xdr [expr {$ydr - $wV/2.0}]] -width $wV
    _top_vias metal3 metal4 [expr {$xdr-$wV/2}] [expr {$ydr-$wV/2}] [expr {$xdr+$wV/2}] [expr {$ydr+$wV/2}]
    _tdrop vdrv $xdr
    set yps [snap [expr {$cp_y + [_tH pump] - 30.0}]]   ;# pump vss stub
    set yv [snap [expr {$cp_y + 40.0}]]                 ;# vin port stub
    set ys [snap [expr {$cp_y + 50.0}]]                 ;# vss port stub
    set ybot [expr {min($yv, $ys, $yps, [lindex [_tpin pump.vin] 1]) - 1.5}]
    foreach {n x y0 w} [list vss $xss [expr {$yj_ss + 0.5}] $wS vin $xvi [expr {$yen + $wG/2.0}] $wV] {
        set yt [dict get $ty $n]
        wire metal4 [list $x $y0 $x $ybot] -width $w
        _top_vias metal3 metal4 [expr {$x-$w/2}] [expr {$yt-$w/2}] [expr {$x+$w/2}] [expr {$yt+$w/2}]
        _tdrop $n $x
    }
    # the clock driver's en to vin: clk pin (met3, top) -> via3 -> met4 up, left onto the vin rail
    lassign [_tpin clk.en] px py
    via metal3 metal4 $px $py
    wire metal4 [list $px $py $px $yen [expr {$xvi - $wV/2.0}] $yen] -width $wG
    # pump vin: met3 stub from the vin rail at the pin's height
    lassign [_tpin pump.vin] px py
    wire metal3 [list $xvi $py [expr {$px + 0.5}] $py] -width 2.0
    _top_vias metal3 metal4 [expr {$xvi-$wV/2}] [expr {$py-1.0}] [expr {$xvi+$wV/2}] [expr {$py+1.0}]
    # pump vss: met3 from the vss rail to a met3-met1 stack beside its ring
    set xps [snap [expr {$cp_x - 1.0}]]
    wire metal3 [list $xss $yps $xps $yps] -width 1.0
    _top_vias metal3 metal4 [expr {$xss-$wS/2}] [expr {$yps-0.5}] [expr {$xss+$wS/2}] [expr {$yps+0.5}]
    via metal1 metal3 $xps $yps
    wire metal1 [list $xps $yps [snap [expr {$cp_x + 0.2}]] $yps] -width 0.5
    # phi1 / phi2: clk met4 pins (left edge, clk turned) -> risers down -> met3 into
    # the pump sheets. The phase whose clk pin is higher takes the outer riser, so
    # its met4 horizontal passes above the inner riser's top.
    set po [expr {[lindex [_tpin clk.phi1] 1] > [lindex [_tpin clk.phi2] 1] ? "phi1" : "phi2"}]
    set pi [expr {$po eq "phi1" ? "phi2" : "phi1"}]
    foreach {ph t} [list $po $t2 $pi $t1] {
        lassign [_tpin clk.$ph] px py
        lassign [_tpin pump.$ph] qx qy
        wire metal4 [list [expr {$px + 1.0}] $py $t $py $t $qy] -width $wP
        wire metal3 [list $t $qy [expr {$qx + 0.7}] $qy] -width $wP
        _top_vias metal3 metal4 [expr {$t-$wP/2}] [expr {$qy-$wP/2}] [expr {$t+$wP/2}] [expr {$qy+$wP/2}]
    }
    # ports at the outer edge: vout (track), vin / vss (stubs from the rails), clk (top)
    set xl [snap [expr {$xdr - $wV/2.0 - $G}]]   ;# content left edge
    _tdrop vout $xl
    wire metal3 [list $xvi $yv $xl $yv] -width $wV
    _top_vias metal3 metal4 [expr {$xvi-$wV/2}] [expr {$yv-$wV/2}] [expr {$xvi+$wV/2}] [expr {$yv+$wV/2}]
    wire metal3 [list $xss $ys $xl $ys] -width $wS
    _top_vias metal3 metal4 [expr {$xss-$wS/2}] [expr {$ys-$wS/2}] [expr {$xss+$wS/2}] [expr {$ys+$wS/2}]
    lassign [_tpin clk.clk] cx cy
    set ytop [expr {$Yt + [_tH bgr]}]
    wire metal3 [list $cx $cy $cx $ytop] -width 1.0
    _tvcheck $name $vsegs
    # channel tracks
    foreach {n w} $tracks {
        set x [lsort -real [dict get $xs $n]]
        wire metal3 [list [lindex $x 0] [dict get $ty $n] [lindex $x end] [dict get $ty $n]] -width $w
    }
    # ---------------- outer ring and ports ----------------------------------
    select top cell
    set cb [box_um]
    set ring [guard_ring -kind p -bbox $cb -clear [rule top_ring_clear] -prefix go]
    lassign $ring rx0 ry0 rx1 ry1
    # tie the ring to the vss rail: met1-met3 stack on the ring's left side under the vss stub
    wire metal3 [list $xl $ys [snap [expr {$rx0 + $wS/2.0}]] $ys] -width $wS
    via metal1 metal3 [snap [expr {$rx0 + 0.145}]] $ys
    set L [rule top_edge_len]
    foreach {n y w} [list vout [dict get $ty vout] $wG vin $yv $wV vss $ys $wS] {
        wire metal3 [list $xl $y [snap [expr {$rx0 + $w/2.0}]] $y] -width $w
        label_port $n metal3 [snap [expr {$rx0 + $L/2}]] $y -w $L -h [expr {min($L,$w)}]
    }
    wire metal3 [list $cx $cy $cx [snap [expr {$ry1 - 0.5}]]] -width 1.0
    label_port clk metal3 $cx [snap [expr {$ry1 - $L/2}]] -w 1.0 -h $L -dir input
    select top cell
    set fb [box_um]
    set f [save_cell [file join [dict get $o outdir] $name]]
    # block uses: the block .mag files sit beside NAME.mag (or in -magdir)
    set fh [open $f]; set txt [read $fh]; close $fh
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> c i] && $c in [lmap k $top_roles {dict get $I $k cell}]} {
            set md [file normalize [dict get $o magdir]]
            set line [expr {$md eq [file normalize [file dirname $f]] ? "use $c  $i" : "use $c  $i [_relpath [file dirname $f] $md]"}]
        }
        lappend out $line
    }
    set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
    set net [top_lnet $name $I [file join [dict get $o spicedir] $name.spice]]
    lassign $fb a b c d
    set area [expr {($c-$a)*($d-$b)*1e-6}]
    set res [dict create cell $name mag $f spice $net size_um [list [format %.2f [expr {$c-$a}]] [format %.2f [expr {$d-$b}]]] \
        area_mm2 [format %.4f $area] ring $ring lrc_block X* ms [expr {[::tcl::clock::milliseconds]-$t0}]]
    puts "top $name: $res"
    return $res
}

# LVS reference: every block's reference netlist (leaf + block subckts;
# a subckt met twice must be identical) and the top subckt.
proc rung::top_lnet {name info file} {
    variable top_blocks
    variable top_roles
    set seen {}
    set out [list "* $name -- top layout reference written by rung::top (tcl/rung/top.tcl)" \
                  "* block reference netlists (rung::lnet_write) included; netgen compares every block hierarchically"]
    foreach k $top_roles {
        set fh [open [dict get $info $k spice]]; set txt [read $fh]; close $fh
        set txt [regsub -all {\n\+} $txt " "]
        set cur ""; set body {}
        foreach l [split $txt \n] {
            if {[regexp {^\.subckt\s+(\S+)} $l -> cur]} { set body [list $l]; continue }
            if {$cur eq ""} continue
            if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
            lappend body $l
            if {[regexp {^\.ends} $l]} {
                set b [join $body \n]
                if {[dict exists $seen $cur]} {
                    if {[dict get $seen $cur] ne $b} {error "top_lnet $name: subckt '$cur' differs between block netlists"}
                } else {
                    dict set seen $cur $b
                    lappend out "" "* from [file tail [dict get $info $k spice]]" $b
                }
                set cur ""
            }
        }
        if {![dict exists $seen [dict get $info $k cell]]} {error "top_lnet $name: [dict get $info $k spice] defines no .subckt [dict get $info $k cell]"}
    }
    lappend out "" ".subckt $name vin clk vout vss"
    foreach k $top_roles {
        set inst [dict get $top_blocks $k inst]
        set cell [dict get $info $k cell]
        # port order of the block subckt
        regexp {^\.subckt\s+\S+\s+([^\n]*)} [dict get $seen $cell] -> pl
        set pm [dict get $top_blocks $k ports]
        set nets {}
        foreach p $pl {
            if {[string first = $p] >= 0} break
            if {![dict exists $pm $p]} {error "top_lnet $name: block $cell port '$p' has no net in lift"}
            lappend nets [dict get $pm $p]
        }
        lappend out "$inst [join $nets] $cell"
    }
    lappend out ".ends" ""
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh [join $out \n]; close $fh
    return $file
}
