# tcl/rung/place_ldo.tcl -- row placer and channel router of the LDO layout
# (rung::ldo, tcl/rung/ldo.tcl). Magic side; all numbers from rung::rules
# (rules.tcl + rules_ldo.tcl).
#
#   rung::ldo_plan rows ?-force {net ..}? ?-x0 x? ?-y0 y?   -> plan dict (no drawing)
#   rung::ldo_draw plan                                      places and wires it
#
# rows: {{gap g items {{leaf name {port net ...}} ...}} ...}, bottom row first.
# Every leaf port is a met1 pin (scripts/leaf/ldo_lib.tcl). Pins named G* or
# P* (gate, upper resistor end) drop met2 up into the channel over their row,
# the others drop down into the channel under it. A channel holds horizontal
# met3 tracks (left-edge assignment: nets whose x spans do not meet share a
# track). A net seen in more than one channel, or listed in -force, gets a
# vertical met4 spine right of the widest row; its tracks run on to it.
namespace eval rung {}
if {[info commands ::rung::rule] eq "" || [catch {rung::rule ldo_pin_sep}]} {
    source [file join [file dirname [file normalize [info script]]] rules_ldo.tcl]
}

proc rung::ldo_pin_dir {port} { return [expr {[string match {[GP]*} $port] ? "up" : "down"}] }

proc rung::ldo_plan {rows args} {
    set o [opts ldo_plan {force {} x0 0 y0 0} $args]
    set x0 [dict get $o x0]; set y0 [dict get $o y0]
    set P [rule ldo_track_pitch]; set M [rule ldo_chan_m]
    set items {}; set pins {}; set rowinfo {}
    set maxW 0
    set r 0
    foreach row $rows {
        set g [dict get $row gap]
        set x $x0; set H 0
        foreach it [dict get $row items] {
            lassign $it leaf name nets
            set bb [dict get [leaf_info $leaf] bbox]
            set w [expr {[lindex $bb 2]-[lindex $bb 0]}]; set h [expr {[lindex $bb 3]-[lindex $bb 1]}]
            set x [snap $x]
            lappend items [list $r $leaf $name $nets $x]
            foreach {p n} $nets {
                lassign [pin_xy $leaf $p $x 0] px py
                lappend pins [list $r [ldo_pin_dir $p] $n $px $py "$name.$p"]
            }
            set x [expr {$x + $w + $g}]
            set H [expr {max($H,$h)}]
        }
        set W [expr {$x - $g - $x0}]
        set maxW [expr {max($maxW,$W)}]
        lappend rowinfo [list $W $H]
        incr r
    }
    # pins of different nets dropping the same way must keep ldo_pin_sep
    foreach key [lsort -unique [lmap p $pins {list [lindex $p 0] [lindex $p 1]}]] {
        set ps [lsort -real -index 3 [lmap p $pins {if {[lrange $p 0 1] eq $key} {set p} else continue}]]
        foreach a [lrange $ps 0 end-1] b [lrange $ps 1 end] {
            if {[lindex $a 2] ne [lindex $b 2] && [lindex $b 3]-[lindex $a 3] < [rule ldo_pin_sep]-1e-6} {
                error "ldo_plan: pins [lindex $a 5] ([lindex $a 2]) and [lindex $b 5] ([lindex $b 2]) in row [lindex $key 0] are closer than ldo_pin_sep"
            }
        }
    }
    # spines
    set chans {}
    foreach p $pins { dict set chans [lindex $p 2] [list [lindex $p 0] [lindex $p 1]] 1 }
    set snets {}
    foreach n [dict get $o force] { if {$n ni $snets} { lappend snets $n } }
    foreach n [lsort [dict keys $chans]] { if {[dict size [dict get $chans $n]] > 1 && $n ni $snets} { lappend snets $n } }
    set sx0 [expr {$x0 + $maxW + [rule ldo_spine_gap]}]
    set spx {}
    set i 0
    foreach n $snets { dict set spx $n [snap [expr {$sx0 + $i*[rule ldo_spine_pitch]}]]; incr i }
    # tracks per channel (left edge)
    set tracks {}
    set y $y0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lassign [lindex $rowinfo $r] W H
        foreach dir {down up} {
            set iv {}
            foreach p $pins {
                lassign $p pr pd n px
                if {$pr != $r || $pd ne $dir} continue
                if {[dict exists $iv $n]} {
                    lassign [dict get $iv $n] a b
                    dict set iv $n [list [expr {min($a,$px)}] [expr {max($b,$px)}]]
                } else { dict set iv $n [list $px $px] }
            }
            dict for {n ab} $iv { if {[dict exists $spx $n]} { dict set iv $n [list [lindex $ab 0] [dict get $spx $n]] } }
            set order [lsort -real -command {apply {{a b} {expr {[lindex $a 1] < [lindex $b 1] ? -1 : 1}}}} [lmap {n ab} $iv {list $n {*}$ab}]]
            set ends {}; set asg {}
            foreach e $order {
                lassign $e n a b
                set t 0
                while {$t < [llength $ends] && [lindex $ends $t] + $P > $a - 1e-6} { incr t }
                if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
                lappend asg [list $n $a $b $t]
            }
            set nt [llength $ends]
            if {$dir eq "up"} { set ybase [expr {$y + $H}] } else { set ybase $y }
            set ch [expr {$nt ? 2*$M + $nt*$P : $M}]
            foreach e $asg {
                lassign $e n a b t
                # track 0 next to the row
                if {$dir eq "down"} { set ty [expr {$ybase + $ch - $M - $P/2.0 - $t*$P}] } else { set ty [expr {$ybase + $M + $P/2.0 + $t*$P}] }
                lappend tracks [list $r $dir $n [snap $a] [snap $b] [snap $ty]]
            }
            if {$dir eq "down"} { dict set rowy $r [snap [expr {$y + $ch}]]; set y [expr {$y + $ch}] } else { set y [expr {$y + $H + $ch}] }
        }
    }
    set ytop [snap $y]
    # absolute pins
    set apins {}
    foreach p $pins {
        lassign $p r d n px py lab
        lappend apins [list $r $d $n $px [snap [expr {$py + [dict get $rowy $r]}]] $lab]
    }
    set xr [expr {[llength $snets] ? [dict get $spx [lindex $snets end]] + [rule ldo_spine_w]/2.0 : $x0 + $maxW}]
    return [dict create items $items pins $apins tracks $tracks spines $spx rowy $rowy \
        bbox [list $x0 $y0 [snap $xr] $ytop] maxW $maxW]
}

# y of the track of net n in channel (r,dir)
proc rung::ldo_track_y {plan r dir n} {
    foreach t [dict get $plan tracks] {
        if {[lindex $t 0] == $r && [lindex $t 1] eq $dir && [lindex $t 2] eq $n} { return [lindex $t 5] }
    }
    error "ldo_track_y: no track for net $n in channel $r/$dir"
}

# draw: leaves (rung::inst, so the LVS reference records them), pin drops,
# tracks, spines. -extend {net {y ...}} stretches a spine to extra y values.
# Layers: -track metal3 -spine metal4 (the LDO, pump regulator: met1/met2 stay
# inside the leaves) or -track metal1 -spine metal2 (the bandgap: met3..met5 stay
# free for the MiM caps over the rows). Pin drops are met2 in both, with a via1
# at the pin and, at the track, a via to the track layer.
proc rung::ldo_draw {plan args} {
    set o [opts ldo_draw {extend {} track metal3 spine metal4} $args]
    set trk [dict get $o track]; set spl [dict get $o spine]
    set who "ldo_draw (-track $trk -spine $spl)"
    switch -- $trk {
        metal1 { set drop_via {metal1 metal2}; set pad_cut [list [rule via1_w] [rule via1_m2_enc]] }
        metal3 { set drop_via {metal2 metal3}; set pad_cut [list [rule via2_w] [rule via2_m2_enc]] }
        default { error "$who: -track must be metal1 or metal3" }
    }
    if {[list $trk $spl] ni {{metal1 metal2} {metal3 metal4}}} { error "$who: -spine must be the layer above -track" }
    foreach it [dict get $plan items] {
        lassign $it r leaf name nets x
        inst $leaf $x [dict get $plan rowy $r] -name $name -nets $nets
    }
    set m2 [rule ldo_m2_w]
    foreach p [dict get $plan pins] {
        lassign $p r d n px py
        set ty [ldo_track_y $plan $r $d $n]
        via metal1 metal2 $px $py
        wire metal2 [list $px $py $px $ty] -width $m2
        via {*}$drop_via $px $ty
    }
    # same-net pins of one channel closer than a pad + met2_s: bridge their met2
    # pads (met2.2 counts spacing between pads of one net too)
    set pw [via_pad metal2 [list $pad_cut]]
    set grp {}
    foreach p [dict get $plan pins] { lassign $p r d n px; dict lappend grp [list $r $d $n] $px }
    dict for {k xs} $grp {
        set xs [lsort -real -unique $xs]
        set ty [ldo_track_y $plan {*}$k]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < $pw + [rule met2_s] - 1e-6} { wire metal2 [list $a $ty $b $ty] -width $pw }
        }
    }
    set tw [rule ldo_track_w]
    set spy {}
    foreach t [dict get $plan tracks] {
        lassign $t r d n a b ty
        if {$b - $a < 2*$tw} { set a [snap [expr {($a+$b)/2.0 - $tw}]]; set b [snap [expr {$a + 2*$tw}]] }
        wire $trk [list $a $ty $b $ty] -width $tw
        if {[dict exists $plan spines $n]} { dict lappend spy $n $ty }
    }
    dict for {n ys} [dict get $o extend] { foreach yy $ys { dict lappend spy $n $yy } }
    dict for {n sx} [dict get $plan spines] {
        if {![dict exists $spy $n]} {error "$who: spine $n has no track"}
        set ys [lsort -real [dict get $spy $n]]
        foreach yy $ys { if {[dict exists [dict get $o extend] $n] && $yy in [dict get $o extend $n]} continue; via $trk $spl $sx $yy }
        if {[lindex $ys 0] != [lindex $ys end]} {
            wire $spl [list $sx [lindex $ys 0] $sx [lindex $ys end]] -width [rule ldo_spine_w]
        }
    }
    return $spy
}
