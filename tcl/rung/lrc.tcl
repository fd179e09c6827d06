# tcl/rung/lrc.tcl -- layout rule check in Tcl: is a block enclosed by a
# closed guard ring? Pure tclsh; reads the saved .mag files.
#
#   rung::lrc_guard file -block glob ?-name text? ?-kind p|n? ?-dirs {dir ...}?
#     -> {ok <message>} or {missing <message>} or {open <message> x y}
#
# How it decides (chosen: tap geometry of the guard leaves, read from the
# cell tree):
#  1. The cell tree is read from the .mag files (`use` lines with their
#     `transform`, nested to any depth; `array` uses are refused). The block
#     is the union of the bounding boxes of the top-level instances whose
#     names match -block (e.g. M1, or stage_* for the pump's devices).
#  2. The ring is the tap paint (mv/lv p- or n-tap and its contacts) of every
#     instance of a guard leaf (guard_<kind>tap_*) anywhere in the tree, in
#     top coordinates. Taps that belong to devices (a generator's own guard)
#     do not count: the brief's ring is the one around the block.
#  3. The plane is cut into cells along all rectangle edges. Starting from
#     the outside, every cell not covered by ring tap is flooded. If the flood
#     reaches the block, the ring is not closed.
#  4. No guard tap at all, or none whose hull contains the block: "missing
#     guard ring around <block>". Otherwise the flood came in through a gap:
#     "guard ring around <block> open at (x,y)", (x,y) the centre (um) of a
#     flooded cell in the ring's band that lies between ring tap on two
#     sides (the gap left by a removed segment or corner). The flood is
#     8-connected, so taps that touch only at a corner point do not close.
namespace eval rung {}

# Parse one .mag: dict scale (um per unit), rects (layer -> list in um),
# uses (list of {cell inst path {a b c d e f} bbox}), where c f are in um.
proc rung::lrc_mag {file} {
    if {![file readable $file]} {error "lrc: cannot read $file"}
    set fh [open $file]; set txt [read $fh]; close $fh
    set s [expr {[regexp {magscale (\d+) (\d+)} $txt -> a b] ? 0.01*$a/$b : 0.01}]
    set rects {}; set uses {}; set layer ""; set cur {}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^use (\S+)\s+(\S+)(?:\s+(\S+))?} $line -> c i p]} {
            set cur [list $c $i $p]; set layer ""; continue
        }
        if {[regexp {^array } $line]} {error "lrc: $file: arrayed use of [lindex $cur 0] is not supported"}
        if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f] && [llength $cur]} {
            lappend cur [list $a $b [expr {$c*$s}] $d $e [expr {$f*$s}]]
            continue
        }
        if {[regexp {^box (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && [llength $cur] == 4} {
            lappend uses $cur; set cur {}; continue
        }
        if {$layer ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a*$s}] [expr {$b*$s}] [expr {$c*$s}] [expr {$d*$s}]]
        }
    }
    return [dict create scale $s rects $rects uses $uses]
}
proc rung::_lrc_find {parent cell path dirs} {
    set cands {}
    if {$path ne ""} {
        lappend cands [file join [expr {[file pathtype $path] eq "absolute" ? $path : [file join [file dirname $parent] $path]}] $cell.mag]
    }
    foreach d $dirs { lappend cands [file join $d $cell.mag] }
    lappend cands [file join [file dirname $parent] $cell.mag]
    foreach f $cands { if {[file readable $f]} {return [file normalize $f]} }
    error "lrc: subcell '$cell' used in $parent not found (tried: [join $cands {, }])"
}
proc rung::_lrc_xf {t r} {
    lassign $t a b c d e f
    lassign $r x0 y0 x1 y1
    set xs {}; set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$a*$x + $b*$y + $c}]
        lappend ys [expr {$d*$x + $e*$y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# compose: first t2 (child), then t1 (parent)
proc rung::_lrc_compose {t1 t2} {
    lassign $t1 a b c d e f
    lassign $t2 p q r s t u
    return [list [expr {$a*$p+$b*$s}] [expr {$a*$q+$b*$t}] [expr {$a*$r+$b*$u+$c}] \
                 [expr {$d*$p+$e*$s}] [expr {$d*$q+$e*$t}] [expr {$d*$r+$e*$u+$f}]]
}
# all paint of a file tree, in top coordinates: list of {layer rect guardleaf}
proc rung::_lrc_collect {file dirs xf types inguard {depth 0}} {
    if {$depth > 20} {error "lrc: cell tree deeper than 20 at $file"}
    set m [lrc_mag $file]
    set out {}
    if {$inguard ne ""} {
        dict for {l rs} [dict get $m rects] {
            if {$l ni $types} continue
            foreach r $rs { lappend out [list $l [_lrc_xf $xf $r] $inguard] }
        }
    }
    foreach u [dict get $m uses] {
        lassign $u c i p t
        set f [_lrc_find $file $c $p $dirs]
        set g [expr {$inguard ne "" ? $inguard : ([string match guard_* $c] ? $c : "")}]
        lappend out {*}[_lrc_collect $f $dirs [_lrc_compose $xf $t] $types $g [expr {$depth+1}]]
    }
    return $out
}
# bbox (um, own coordinates) of all paint in a tree
proc rung::_lrc_bbox {file dirs {xf {1 0 0 0 1 0}} {depth 0}} {
    set m [lrc_mag $file]
    set bb {}
    dict for {l rs} [dict get $m rects] {
        if {$l in {checkpaint}} continue
        foreach r $rs { set bb [_lrc_union $bb [_lrc_xf $xf $r]] }
    }
    foreach u [dict get $m uses] {
        lassign $u c i p t
        set bb [_lrc_union $bb [_lrc_bbox [_lrc_find $file $c $p $dirs] $dirs [_lrc_compose $xf $t] [expr {$depth+1}]]]
    }
    return $bb
}
proc rung::_lrc_union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a p q r s; lassign $b w x y z
    return [list [expr {min($p,$w)}] [expr {min($q,$x)}] [expr {max($r,$y)}] [expr {max($s,$z)}]]
}

proc rung::lrc_guard {file args} {
    set o [opts lrc_guard {block "" name "" kind p dirs {}} $args]
    set kind [dict get $o kind]
    if {$kind ni {p n}} {error "lrc_guard: -kind '$kind' must be p or n"}
    set pat [dict get $o block]
    if {$pat eq ""} {error "lrc_guard: give -block <instance glob>"}
    set name [expr {[dict get $o name] eq "" ? $pat : [dict get $o name]}]
    set dirs [dict get $o dirs]
    set file [file normalize $file]
    # 1. the block
    set top [lrc_mag $file]
    set bb {}
    set hits {}
    foreach u [dict get $top uses] {
        lassign $u c i p t
        if {![string match $pat $i] || [string match guard_* $c]} continue
        lappend hits $i
        set bb [_lrc_union $bb [_lrc_bbox [_lrc_find $file $c $p $dirs] $dirs $t]]
    }
    if {![llength $hits]} {error "lrc_guard: no instance matching '$pat' in $file"}
    # 2. ring taps
    set types [expr {$kind eq "p" ? {mvpsubdiff mvpsubdiffcont psubdiff psubdiffcont}
                                  : {mvnsubdiff mvnsubdiffcont nsubdiff nsubdiffcont}}]
    set taps [lmap e [_lrc_collect $file $dirs {1 0 0 0 1 0} $types ""] {
        expr {[string match guard_${kind}tap_* [lindex $e 2]] ? [lindex $e 1] : [continue]}
    }]
    set msg_missing "missing guard ring around $name"
    if {![llength $taps]} { return [list missing $msg_missing] }
    set hull {}
    foreach r $taps { set hull [_lrc_union $hull $r] }
    lassign $bb bx0 by0 bx1 by1
    lassign $hull hx0 hy0 hx1 hy1
    if {!($hx0 < $bx0 && $hy0 < $by0 && $hx1 > $bx1 && $hy1 > $by1)} { return [list missing $msg_missing] }
    # 3. flood fill on the compressed grid
    set xs [list [expr {$hx0-1}] [expr {$hx1+1}] $bx0 $bx1]
    set ys [list [expr {$hy0-1}] [expr {$hy1+1}] $by0 $by1]
    foreach r $taps { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -real -unique [lmap v $xs {format %.4f $v}]]
    set ys [lsort -real -unique [lmap v $ys {format %.4f $v}]]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    for {set i 0} {$i < $nx} {incr i} { set cx($i) [expr {([lindex $xs $i]+[lindex $xs $i+1])/2.0}] }
    for {set j 0} {$j < $ny} {incr j} { set cy($j) [expr {([lindex $ys $j]+[lindex $ys $j+1])/2.0}] }
    array set cov {}
    foreach r $taps {
        lassign $r a b c d
        for {set i 0} {$i < $nx} {incr i} {
            if {$cx($i) < $a || $cx($i) > $c} continue
            for {set j 0} {$j < $ny} {incr j} {
                if {$cy($j) >= $b && $cy($j) <= $d} { set cov($i,$j) 1 }
            }
        }
    }
    set todo {}
    array set seen {}
    for {set i 0} {$i < $nx} {incr i} { lappend todo $i 0 $i [expr {$ny-1}] }
    for {set j 0} {$j < $ny} {incr j} { lappend todo 0 $j [expr {$nx-1}] $j }
    set inblock 0
    while {[llength $todo]} {
        set todo [lassign $todo i j]
        if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny} continue
        if {[info exists seen($i,$j)] || [info exists cov($i,$j)]} continue
        set seen($i,$j) 1
        if {$cx($i) > $bx0 && $cx($i) < $bx1 && $cy($j) > $by0 && $cy($j) < $by1} { set inblock 1 }
        # 8-connected: taps that meet only at a corner point are not joined
        foreach di {-1 0 1} { foreach dj {-1 0 1} { lappend todo [expr {$i+$di}] [expr {$j+$dj}] } }
    }
    if {!$inblock} { return [list ok "guard ring ($kind) around $name closed ([llength $taps] tap rectangles)"] }
    # 4. where is the gap: a flooded cell in the ring's band (within the
    # widest tap thickness of the hull edge) with ring tap on two opposite
    # sides (else on any two sides, else any band cell)
    set bw 0
    foreach r $taps { lassign $r a b c d; set bw [expr {max($bw, min($c-$a, $d-$b))}] }
    set best ""; set score -1
    foreach key [lsort [array names seen]] {
        lassign [split $key ,] i j
        if {$cx($i) < $hx0 || $cx($i) > $hx1 || $cy($j) < $hy0 || $cy($j) > $hy1} continue
        if {$cx($i) > $hx0+$bw && $cx($i) < $hx1-$bw && $cy($j) > $hy0+$bw && $cy($j) < $hy1-$bw} continue
        set l [info exists cov([expr {$i-1}],$j)]; set r [info exists cov([expr {$i+1}],$j)]
        set d [info exists cov($i,[expr {$j-1}])]; set u [info exists cov($i,[expr {$j+1}])]
        set sc [expr {($l && $r) || ($u && $d) ? 2 : ($l+$r+$u+$d >= 2 ? 1 : 0)}]
        if {$sc > $score} { set score $sc; set best $key }
    }
    lassign [split $best ,] i j
    set x $cx($i); set y $cy($j)
    # report the middle of the gap: the run of flooded cells through the
    # chosen one that is closed by ring tap at both ends
    set i0 $i; set i1 $i
    while {[info exists seen([expr {$i0-1}],$j)]} { incr i0 -1 }
    while {[info exists seen([expr {$i1+1}],$j)]} { incr i1 }
    set j0 $j; set j1 $j
    while {[info exists seen($i,[expr {$j0-1}])]} { incr j0 -1 }
    while {[info exists seen($i,[expr {$j1+1}])]} { incr j1 }
    if {[info exists cov([expr {$i0-1}],$j)] && [info exists cov([expr {$i1+1}],$j)]} {
        set x [expr {([lindex $xs $i0]+[lindex $xs $i1+1])/2.0}]
    } elseif {[info exists cov($i,[expr {$j0-1}])] && [info exists cov($i,[expr {$j1+1}])]} {
        set y [expr {([lindex $ys $j0]+[lindex $ys $j1+1])/2.0}]
    }
    set x [format %.3f $x]; set y [format %.3f $y]
    return [list open "guard ring around $name open at ($x,$y)" $x $y]
}
