# tcl/rung/place.tcl -- Magic-side layout helpers of the rung:: generator.
# Source inside Magic (after the sky130A magicrc). All coordinates are
# microns; every number comes from rung::rules (tcl/rung/rules.tcl).
#
#   rung::paint_rect  layer x0 y0 x1 y1
#   rung::place_leaf  leaf x y ?-orient 0|90|180|270? ?-mirror none|lr|ud? ?-name inst?
#   rung::wire        layer {x0 y0 x1 y1 ...} ?-width w?
#   rung::label_port  name layer x y ?-w w? ?-h h? ?-dir inout|input|output?
#   rung::guard_ring  -kind p|n -bbox {x0 y0 x1 y1} ?-clear c? ?-prefix name?
#
# Leaves are read from mag/leaf/ (one .mag per leaf). Placement puts the
# lower-left corner of the leaf's bounding box AFTER mirroring and rotation
# at (x, y); mirroring is applied first, then rotation (Magic `rotate`).
namespace eval rung {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable leafdir [file join $root mag leaf]
    # layer name accepted by rung::wire -> rule keys {min width, min spacing}
    variable wire_layers {
        locali {li_w li_s} metal1 {met1_w met1_s} metal2 {met2_w met2_s}
        metal3 {met3_w met3_s} metal4 {met4_w met4_s}
    }
}
if {![namespace exists ::rung] || [info commands ::rung::rule] eq ""} {
    source [file join $rung::here rules.tcl]
}
if {[info commands ::rung::opts] eq ""} {
    source [file join $rung::here netlist.tcl]
}
if {[info commands ::addpath] ne ""} { addpath $rung::leafdir }

# -- small checks ------------------------------------------------------------
proc rung::_num {who what v} {
    if {![string is double -strict $v]} {error "$who: $what '$v' is not a number"}
    return $v
}
# value must be on the manufacturing grid
proc rung::_ongrid {who what v} {
    _num $who $what $v
    set g [rule grid]
    if {abs($v/$g - round($v/$g)) > 1e-6} {error "$who: $what $v um is off the [rule grid] um grid"}
    return $v
}
proc rung::snap {v} { set g [rule grid]; return [format %.3f [expr {round($v/$g)*$g}]] }
proc rung::_um {v} { return [format %.4fum $v] }

# Bounding box of the current box in microns.
proc rung::box_um {} {
    set u [units]
    units microns
    set b [box values]
    units {*}$u
    return $b
}

proc rung::paint_rect {layer x0 y0 x1 y1} {
    foreach v [list $x0 $y0 $x1 $y1] n {x0 y0 x1 y1} { _ongrid paint_rect $n $v }
    if {$x1 <= $x0 || $y1 <= $y0} {error "paint_rect $layer: empty rectangle ($x0,$y0)-($x1,$y1)"}
    box values [_um $x0] [_um $y0] [_um $x1] [_um $y1]
    paint $layer
}

# -- leaves ------------------------------------------------------------------
proc rung::place_leaf {leaf x y args} {
    variable leafdir
    set o [opts place_leaf {orient 0 mirror none name ""} $args]
    _ongrid "place_leaf $leaf" x $x; _ongrid "place_leaf $leaf" y $y
    set rot [dict get $o orient]; set mir [dict get $o mirror]
    if {$rot ni {0 90 180 270}} {error "place_leaf $leaf: -orient '$rot' must be 0, 90, 180 or 270"}
    if {$mir ni {none lr ud}} {error "place_leaf $leaf: -mirror '$mir' must be none, lr or ud"}
    if {![file exists [file join $leafdir $leaf.mag]]} {
        error "place_leaf: no leaf '$leaf' ([file join $leafdir $leaf.mag] missing)"
    }
    box values [_um $x] [_um $y] [_um $x] [_um $y]
    set use [getcell $leaf]
    select cell $use
    switch $mir { lr {sideways} ud {upsidedown} }
    if {$rot != 0} { rotate $rot }
    select cell $use
    move to [_um $x] [_um $y]
    if {[dict get $o name] ne ""} {
        select cell $use
        identify [dict get $o name]
        set use [dict get $o name]
    }
    select cell $use
    set bb [box_um]
    select clear
    return [list $use $bb]
}

# -- wires -------------------------------------------------------------------
# Paint a Manhattan path of rectangles centred on the points; each segment is
# extended by half the width at both ends so corners are filled.
proc rung::wire {layer pts args} {
    variable wire_layers
    if {![dict exists $wire_layers $layer]} {
        error "wire: layer '$layer' not routable (use [join [dict keys $wire_layers] {, }])"
    }
    lassign [dict get $wire_layers $layer] wkey skey
    set o [opts "wire $layer" [list width [rule $wkey]] $args]
    set w [_num "wire $layer" width [dict get $o width]]
    if {$w < [rule $wkey] - 1e-9} {error "wire $layer: width $w um below $wkey = [rule $wkey] um"}
    if {[llength $pts] < 4 || [llength $pts] % 2} {error "wire $layer: need x y pairs, at least two points, got '$pts'"}
    set h [expr {$w/2.0}]
    _ongrid "wire $layer" half-width $h
    foreach {x y} $pts { _ongrid "wire $layer" "point ($x,$y)" $x; _ongrid "wire $layer" "point ($x,$y)" $y }
    set n 0
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        incr n
        if {$xa != $xb && $ya != $yb} {error "wire $layer: segment $n ($xa,$ya)-($xb,$yb) is not horizontal or vertical"}
        set x0 [expr {min($xa,$xb)-$h}]; set x1 [expr {max($xa,$xb)+$h}]
        set y0 [expr {min($ya,$yb)-$h}]; set y1 [expr {max($ya,$yb)+$h}]
        paint_rect $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    }
    return $n
}

# -- ports -------------------------------------------------------------------
# Label a port on existing paint at (x,y); the label rectangle is w x h um
# centred there (default: the layer's minimum width). Ports are numbered in
# call order.
proc rung::label_port {name layer x y args} {
    variable wire_layers
    set who "label_port $name"
    set mw [expr {[dict exists $wire_layers $layer] ? [rule [lindex [dict get $wire_layers $layer] 0]] : [rule li_w]}]
    set o [opts $who [list w $mw h $mw dir inout] $args]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]<>]*$} $name]} {error "$who: bad port name"}
    if {[dict get $o dir] ni {inout input output}} {error "$who: -dir must be inout, input or output"}
    set hw [expr {[dict get $o w]/2.0}]; set hh [expr {[dict get $o h]/2.0}]
    set x0 [snap [expr {$x-$hw}]]; set x1 [snap [expr {$x+$hw}]]
    set y0 [snap [expr {$y-$hh}]]; set y1 [snap [expr {$y+$hh}]]
    box values [_um $x0] [_um $y0] [_um $x1] [_um $y1]
    # the label must sit on paint of that layer, else the port floats
    select area
    set here [lindex [what -list] 0]
    select clear
    box values [_um $x0] [_um $y0] [_um $x1] [_um $y1]
    if {![_layer_present $layer $here]} {
        error "$who: no $layer paint at ($x,$y) (found: [lindex $here 0])"
    }
    label $name c $layer
    port make
    port class [dict get $o dir]
    port use signal
    select clear
    return $name
}

# Does a list of Magic paint types contain $layer or a contact that carries it?
proc rung::_layer_present {layer types} {
    variable carriers
    set pats [expr {[dict exists $carriers $layer] ? [dict get $carriers $layer] : [list $layer]}]
    foreach t $types { foreach p $pats { if {[string match $p $t]} {return 1} } }
    return 0
}
namespace eval rung {
    # paint types (glob) that carry a routing layer: the layer and its contacts
    variable carriers {
        locali {locali viali *c *cont polycont}
        metal1 {metal1 viali via1}  metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3 mimcap}  metal4 {metal4 via3 via4 mimcapcontact}
    }
}

# -- guard rings ----------------------------------------------------------------
# Leaves: guard_<kind>tap_straight (guard_pitch long, horizontal, bottom side)
# and guard_<kind>tap_corner (lower-left corner). A ring is a whole number of
# straights per side; its inner opening is the bbox grown by -clear, then
# grown to the next pitch multiple, centred. Returns {outer bbox} in um.
proc rung::guard_ring {args} {
    variable leafdir
    set o [opts guard_ring {kind p bbox {} clear {} prefix ""} $args]
    set kind [dict get $o kind]
    if {$kind ni {p n}} {error "guard_ring: -kind '$kind' must be p or n"}
    set bb [dict get $o bbox]
    if {[llength $bb] != 4} {error "guard_ring: -bbox needs {x0 y0 x1 y1}, got '$bb'"}
    lassign $bb bx0 by0 bx1 by1
    foreach v $bb { _num guard_ring bbox $v }
    if {$bx1 <= $bx0 || $by1 <= $by0} {error "guard_ring: empty -bbox '$bb'"}
    set c [dict get $o clear]
    if {$c eq ""} { set c [rule guard_clear_$kind] }
    _num guard_ring clear $c
    if {$c < 0} {error "guard_ring: -clear $c is negative"}
    set st guard_${kind}tap_straight; set co guard_${kind}tap_corner
    foreach l [list $st $co] {
        if {![file exists [file join $leafdir $l.mag]]} {error "guard_ring -kind $kind: leaf $l.mag missing in $leafdir"}
    }
    set P [rule guard_pitch]
    # size of the straight leaf across the ring = corner size
    set w [guard_width $kind]
    set pre [dict get $o prefix]
    if {$pre eq ""} { set pre g${kind} }

    set nx [expr {int(ceil(($bx1-$bx0+2*$c)/$P - 1e-9))}]
    set ny [expr {int(ceil(($by1-$by0+2*$c)/$P - 1e-9))}]
    set ix0 [snap [expr {($bx0+$bx1)/2.0 - $nx*$P/2.0}]]
    set iy0 [snap [expr {($by0+$by1)/2.0 - $ny*$P/2.0}]]
    set ix1 [expr {$ix0+$nx*$P}]; set iy1 [expr {$iy0+$ny*$P}]
    set ox0 [expr {$ix0-$w}]; set oy0 [expr {$iy0-$w}]
    # corners: leaf is the lower-left one
    place_leaf $co $ox0 $oy0 -name ${pre}_cll
    place_leaf $co $ix1 $oy0 -mirror lr -name ${pre}_clr
    place_leaf $co $ox0 $iy1 -mirror ud -name ${pre}_cul
    place_leaf $co $ix1 $iy1 -orient 180 -name ${pre}_cur
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$ix0+$i*$P}]
        place_leaf $st $x $oy0 -name ${pre}_b$i
        place_leaf $st $x $iy1 -mirror ud -name ${pre}_t$i
    }
    for {set j 0} {$j < $ny} {incr j} {
        set y [expr {$iy0+$j*$P}]
        place_leaf $st $ox0 $y -orient 90 -mirror ud -name ${pre}_l$j
        place_leaf $st $ix1 $y -orient 90 -name ${pre}_r$j
    }
    return [list $ox0 $oy0 [expr {$ix1+$w}] [expr {$iy1+$w}]]
}

# Size of a guard leaf across the ring, from the same rules the leaf
# scripts (scripts/leaf/mk_guard.tcl) draw with.
proc rung::guard_width {kind} {
    switch $kind {
        p {return [rule guard_tap_w]}
        n {return [expr {[rule guard_tap_w] + 2*[rule mvntap_nw_enc]}]}
        default {error "guard_width: kind '$kind' must be p or n"}
    }
}

# -- leaf pins ---------------------------------------------------------------
# Ports of a leaf in its own coordinates, read from mag/leaf/<leaf>.mag:
# dict name -> {x y} (label centre, um), plus the leaf bbox of all paint.
proc rung::leaf_info {leaf} {
    variable leafdir
    variable leafinfo
    if {[info exists leafinfo($leaf)]} {return $leafinfo($leaf)}
    set f [file join $leafdir $leaf.mag]
    if {![file exists $f]} {error "leaf_info: no leaf '$leaf' ($f missing)"}
    set fh [open $f]; set txt [read $fh]; close $fh
    set s 0.01
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set s [expr {0.01*$a/$b}] }
    set pins {}; set bb {}
    set sect ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> sect]} continue
        if {$sect in {checkpaint labels properties end}} {
            if {[regexp {^[fr]label \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> a b c d name]} {
                dict set pins $name [list [expr {($a+$c)*$s/2.0}] [expr {($b+$d)*$s/2.0}]]
            }
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$bb eq ""} { set bb [list $a $b $c $d] } else {
                lassign $bb p q r t
                set bb [list [expr {min($p,$a)}] [expr {min($q,$b)}] [expr {max($r,$c)}] [expr {max($t,$d)}]]
            }
        }
    }
    if {$bb eq ""} {error "leaf_info: leaf '$leaf' has no paint"}
    set leafinfo($leaf) [dict create pins $pins bbox [lmap v $bb {expr {$v*$s}}]]
    return $leafinfo($leaf)
}

# Where pin $pin of a leaf placed by rung::place_leaf leaf x y ?opts? lands
# in the parent (um). Same transform as place_leaf: mirror, then Magic's
# `rotate` (clockwise), then the bbox lower-left goes to (x,y).
proc rung::pin_xy {leaf pin x y args} {
    set o [opts "pin_xy $leaf" {orient 0 mirror none name ""} $args]
    set info [leaf_info $leaf]
    if {![dict exists $info pins $pin]} {
        error "pin_xy: leaf '$leaf' has no port '$pin' (has: [dict keys [dict get $info pins]])"
    }
    lassign [dict get $info pins $pin] px py
    lassign [dict get $info bbox] x0 y0 x1 y1
    set pts [list $px $py $x0 $y0 $x1 $y1 $x0 $y1 $x1 $y0]
    set t {}
    foreach {u v} $pts {
        switch [dict get $o mirror] { lr {set u [expr {-$u}]} ud {set v [expr {-$v}]} }
        switch [dict get $o orient] {
            90  {lassign [list $v [expr {-$u}]] u v}
            180 {lassign [list [expr {-$u}] [expr {-$v}]] u v}
            270 {lassign [list [expr {-$v}] $u] u v}
        }
        lappend t $u $v
    }
    set xs [lmap {u v} [lrange $t 2 end] {set u}]
    set ys [lmap {u v} [lrange $t 2 end] {set v}]
    set dx [expr {$x - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {$y - [tcl::mathfunc::min {*}$ys]}]
    return [list [snap [expr {[lindex $t 0]+$dx}]] [snap [expr {[lindex $t 1]+$dy}]]]
}

# Save the edit cell as $path.mag and make every `use` of a leaf point at
# mag/leaf relative to the saved file (Magic writes a path relative to its
# own guess of the project root, which breaks for cells under build/).
proc rung::save_cell {path} {
    variable leafdir
    set path [file normalize $path]
    file mkdir [file dirname $path]
    save $path
    set f $path.mag
    set fh [open $f]; set txt [read $fh]; close $fh
    set rel [_relpath [file dirname $f] $leafdir]
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> c i] && [file exists [file join $leafdir $c.mag]]} {
            set line "use $c  $i $rel"
        }
        lappend out $line
    }
    set fh [open $f w]; puts -nonewline $fh [join $out \n]; close $fh
    return $f
}
proc rung::_relpath {from to} {
    set a [file split [file normalize $from]]; set b [file split [file normalize $to]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $a]-$i}] ..]
    return [file join {*}$up {*}[lrange $b $i end]]
}

# Rectangles (um) of one paint layer in a saved .mag file.
proc rung::mag_rects {file layer} {
    if {![file readable $file]} {error "mag_rects: cannot read $file"}
    set fh [open $file]; set txt [read $fh]; close $fh
    set s 0.01
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set s [expr {0.01*$a/$b}] }
    set on 0; set out {}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set on [expr {$l eq $layer}]; continue }
        if {$on && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend out [lmap v [list $a $b $c $d] {expr {$v*$s}}]
        }
    }
    return $out
}

# Check that every subcell used under $file (.mag) can be found: in the
# `use` line's path (relative to the parent's directory, or absolute) or in
# one of $dirs. Magic only warns about a missing subcell and then checks an
# incomplete tree; the flow scripts call this first and stop instead.
# Returns the list of .mag files of the tree.
proc rung::mag_tree_check {file dirs {seen {}}} {
    if {![file readable $file]} {error "mag_tree_check: cannot read $file"}
    lappend seen [file normalize $file]
    set fh [open $file]; set txt [read $fh]; close $fh
    foreach line [split $txt \n] {
        if {![regexp {^use (\S+)\s+\S+(?:\s+(\S+))?} $line -> c p]} continue
        set cands {}
        if {$p ne ""} {
            lappend cands [file join [expr {[file pathtype $p] eq "absolute" ? $p : [file join [file dirname $file] $p]}] $c.mag]
        }
        foreach d $dirs { lappend cands [file join $d $c.mag] }
        lappend cands [file join [file dirname $file] $c.mag]
        set hit ""
        foreach f $cands { if {[file readable $f]} { set hit [file normalize $f]; break } }
        if {$hit eq ""} {error "subcell '$c' used in $file not found (tried: [join $cands {, }])"}
        if {$hit ni $seen} { set seen [mag_tree_check $hit $dirs $seen] }
    }
    return $seen
}

# -- vias (milestone 2) ----------------------------------------------------------
#   rung::via from to x y   -- stack of contacts between two of
#   locali metal1 .. metal5, centred on (x,y). Each contact is one Magic
#   contact square (mcon, via1..via4, sizes mcon_w/viaN_w, which include the
#   cut enclosure); every layer of the stack gets a square pad big enough for
#   its width, its minimum area and each touching contact's one-direction
#   enclosure. Returns {layer side ...} of the pads drawn.
namespace eval rung {
    variable via_stack {locali metal1 metal2 metal3 metal4 metal5}
    # contact between stack level i and i+1: {magic type, size rule, lower enc rule, upper enc rule}
    variable via_defs {
        {mcon mcon_w {} mcon_m1_enc}
        {via1 via1_w via1_m1_enc via1_m2_enc}
        {via2 via2_w via2_m2_enc via2_m3_enc}
        {via3 via3_w via3_m3_enc via3_m4_enc}
        {via4 via4_w {} via4_m5_enc}
    }
    variable layer_min {
        locali {li_w li_area} metal1 {met1_w met1_area} metal2 {met2_w met2_area}
        metal3 {met3_w met3_area} metal4 {met4_w met4_area} metal5 {met5_w met5_area}
    }
}
# side (um) of the square pad of $layer for contacts $cuts ({size enc} pairs)
proc rung::via_pad {layer cuts} {
    variable layer_min
    lassign [dict get $layer_min $layer] wk ak
    set g2 [expr {2*[rule grid]}]
    set s [expr {max([rule $wk], sqrt([rule $ak]))}]
    foreach c $cuts { lassign $c w e; set s [expr {max($s, $w + 2*$e)}] }
    # round up to an even number of grid steps so a pad centred on grid stays on grid
    return [format %.3f [expr {ceil($s/$g2 - 1e-6)*$g2}]]
}
proc rung::via {from to x y args} {
    variable via_stack
    variable via_defs
    set who "via $from-$to at ($x,$y)"
    opts $who {} $args
    set i [lsearch -exact $via_stack $from]; set j [lsearch -exact $via_stack $to]
    if {$i < 0} {error "$who: layer '$from' not in [join $via_stack {, }]"}
    if {$j < 0} {error "$who: layer '$to' not in [join $via_stack {, }]"}
    if {$i == $j} {error "$who: both ends on $from"}
    if {$i > $j} {lassign [list $i $j] j i}
    _ongrid $who x $x; _ongrid $who y $y
    # contacts per layer: level k touches contacts k-1 (above it) and k (below it)
    set pads {}
    for {set k $i} {$k <= $j} {incr k} {
        set cuts {}
        if {$k > $i} {
            lassign [lindex $via_defs [expr {$k-1}]] t sz le ue
            lappend cuts [list [rule $sz] [expr {$ue eq "" ? 0 : [rule $ue]}]]
        }
        if {$k < $j} {
            lassign [lindex $via_defs $k] t sz le ue
            lappend cuts [list [rule $sz] [expr {$le eq "" ? 0 : [rule $le]}]]
        }
        set l [lindex $via_stack $k]
        set s [via_pad $l $cuts]
        set h [expr {$s/2.0}]
        paint_rect $l [snap [expr {$x-$h}]] [snap [expr {$y-$h}]] [snap [expr {$x+$h}]] [snap [expr {$y+$h}]]
        lappend pads $l $s
    }
    for {set k $i} {$k < $j} {incr k} {
        lassign [lindex $via_defs $k] t sz
        set h [expr {[rule $sz]/2.0}]
        _ongrid $who "$t half-size" $h
        paint_rect $t [snap [expr {$x-$h}]] [snap [expr {$y-$h}]] [snap [expr {$x+$h}]] [snap [expr {$y+$h}]]
    }
    return $pads
}

# -- deep n-well (milestone 2) ----------------------------------------------------
#   rung::dnw_ring -bbox {x0 y0 x1 y1} ?-prefix name?
# Isolates the p-well around a block (the block's own p-tap ring is the
# p-well tap): an HV n-tap guard ring (guard_ring -kind n), a wider n-well
# band under it that straddles the Deep N-well edge by dnwell_nw_out outside
# and dnwell_nw_in inside (nwell.5a/7), and the Deep N-well itself. The
# n-ring clearance is set so the inner n-well edge keeps guard_clear_n from
# the block. Returns {ring outer bbox} {dnwell bbox}.
proc rung::dnw_ring {args} {
    set o [opts dnw_ring {bbox {} prefix gd} $args]
    set bb [dict get $o bbox]
    if {[llength $bb] != 4} {error "dnw_ring: -bbox needs {x0 y0 x1 y1}, got '$bb'"}
    foreach v $bb { _num dnw_ring bbox $v }
    lassign $bb bx0 by0 bx1 by1
    if {$bx1 <= $bx0 || $by1 <= $by0} {error "dnw_ring: empty -bbox '$bb'"}
    set band [expr {[rule dnwell_nw_out] + [rule dnwell_nw_in]}]
    set wn [guard_width n]
    if {$band < $wn} {error "dnw_ring: n-well band $band narrower than the n guard $wn"}
    set clear [expr {$band - $wn + [rule guard_clear_n]}]
    set ring [guard_ring -kind n -bbox $bb -clear $clear -prefix [dict get $o prefix]]
    lassign $ring ox0 oy0 ox1 oy1
    set ix0 [expr {$ox0+$band}]; set iy0 [expr {$oy0+$band}]
    set ix1 [expr {$ox1-$band}]; set iy1 [expr {$oy1-$band}]
    if {$ix1 - $ix0 < [rule nwell_s] || $iy1 - $iy0 < [rule nwell_s]} {error "dnw_ring: hole inside the n-well band too small for nwell.2a"}
    paint_rect nwell $ox0 $oy0 $ox1 $iy0
    paint_rect nwell $ox0 $iy1 $ox1 $oy1
    paint_rect nwell $ox0 $iy0 $ix0 $iy1
    paint_rect nwell $ix1 $iy0 $ox1 $iy1
    set d [rule dnwell_nw_out]
    set dn [list [snap [expr {$ox0+$d}]] [snap [expr {$oy0+$d}]] [snap [expr {$ox1-$d}]] [snap [expr {$oy1-$d}]]]
    if {[lindex $dn 2]-[lindex $dn 0] < [rule dnwell_w]} {error "dnw_ring: Deep N-well narrower than dnwell_w"}
    paint_rect dnwell {*}$dn
    return [list $ring $dn]
}

# Bounding box {x0 y0 x1 y1} (um, leaf coordinates) of the $layer shape under
# port $pin of a leaf: the rectangles of the layer and of the contacts that
# carry it (Magic stores met1 under an mcon as viali), merged while they
# touch, starting from the one that holds the port centre.
proc rung::leaf_pin_rect {leaf pin layer} {
    variable leafdir
    variable carriers
    set info [leaf_info $leaf]
    if {![dict exists $info pins $pin]} {error "leaf_pin_rect: leaf '$leaf' has no port '$pin'"}
    lassign [dict get $info pins $pin] px py
    set f [file join $leafdir $leaf.mag]
    set types [expr {[dict exists $carriers $layer] ? [dict get $carriers $layer] : [list $layer]}]
    set rs {}
    foreach t [list $layer {*}$types viali] { if {[string first * $t] < 0} { lappend rs {*}[mag_rects $f $t] } }
    set bb ""
    foreach r $rs {
        lassign $r x0 y0 x1 y1
        if {$px >= $x0 && $px <= $x1 && $py >= $y0 && $py <= $y1} { set bb $r; break }
    }
    if {$bb eq ""} {error "leaf_pin_rect: no $layer rectangle under port $pin of leaf $leaf"}
    set grown 1
    while {$grown} {
        set grown 0
        lassign $bb a b c d
        foreach r $rs {
            lassign $r x0 y0 x1 y1
            if {$x0 <= $c && $x1 >= $a && $y0 <= $d && $y1 >= $b} {
                set n [list [expr {min($a,$x0)}] [expr {min($b,$y0)}] [expr {max($c,$x1)}] [expr {max($d,$y1)}]]
                if {$n ne $bb} { set bb $n; set grown 1; lassign $bb a b c d }
            }
        }
    }
    return $bb
}

# metal5 is routable too (rung::via reaches it); the layers above stay as before
namespace eval rung {
    dict set wire_layers metal5 {met5_w met5_s}
    dict set carriers metal5 {metal5 via4}
}
