# scripts/leaf/guard_lib.tcl -- draws one guard-ring segment leaf; used by
# mk_guard_{p,n}tap_{straight,corner}.tcl. Run inside Magic (sky130A rc).
# Straight: guard_pitch long in x, the ring's bottom side (outer edge at y=0).
# Corner: the ring's lower-left corner, an L that meets both straights.
# Tap, li and met1 run to the segment ends so abutted leaves merge; tap
# contacts and mcons stop guard_end short of the ends so cuts of neighbours
# keep licon.2/mcon.2 spacing.
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]

proc rung::draw_guard_leaf {kind shape} {
    if {$kind ni {p n}} {error "draw_guard_leaf: kind '$kind' must be p or n"}
    if {$shape ni {straight corner}} {error "draw_guard_leaf: shape '$shape' must be straight or corner"}
    set leaf guard_${kind}tap_$shape
    set tap   [expr {$kind eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
    set tapc  [expr {$kind eq "p" ? "mvpsubdiffcont" : "mvnsubdiffcont"}]
    set o     [expr {$kind eq "p" ? 0.0 : [rule mvntap_nw_enc]}]
    set t     [rule guard_tap_w]
    set W     [guard_width $kind]
    set P     [rule guard_pitch]
    set e     [rule guard_end]
    set ci    [expr {($t - [rule licon_w])/2.0}]
    if {$ci < [rule licon_tap_enc0] - 1e-9} {error "$leaf: guard_tap_w $t too narrow for licon_w + 2*licon_tap_enc0"}
    if {$W < [rule nwell_w] && $kind eq "n"} {error "$leaf: nwell $W below nwell_w"}
    load $leaf -force
    if {$shape eq "straight"} {
        if {$kind eq "n"} { paint_rect nwell 0 0 $P $W }
        foreach l [list $tap locali metal1] { paint_rect $l 0 $o $P [expr {$o+$t}] }
        paint_rect $tapc $e [expr {$o+$ci}] [expr {$P-$e}] [expr {$o+$t-$ci}]
        paint_rect mcon  $e [expr {$o+$ci}] [expr {$P-$e}] [expr {$o+$t-$ci}]
    } else {
        if {$kind eq "n"} { paint_rect nwell 0 0 $W $W }
        foreach l [list $tap locali metal1] {
            paint_rect $l $o $o $W [expr {$o+$t}]
            paint_rect $l $o $o [expr {$o+$t}] $W
        }
    }
    select top cell
    property LEAF_SOURCE "scripts/leaf/mk_${leaf}.tcl"
    save [file join $rung::leafdir $leaf]
    puts "wrote [file join $rung::leafdir $leaf].mag"
}
