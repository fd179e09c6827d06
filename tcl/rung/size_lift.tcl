# rung::size_lift -- the top cell has no sizes of its own; it picks the pump style and
# names the subckt (lift; lift_dickson for the Dickson rail, laid out as liftd).
proc rung::size_lift {args} {
    set o [rung::opts size_lift [dict create style [rung::dget pump_style] name lift] $args]
    set s [dict get $o style]
    if {$s ni {dickson xcoupled}} {error "size_lift: -style '$s' is not dickson or xcoupled"}
    return [dict create pump pump_$s name [dict get $o name]]
}
