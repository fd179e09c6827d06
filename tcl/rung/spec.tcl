# rung::spec_read / rung::unmet_read -- the one reader of spec/spec.txt and spec/unmet.txt,
# used by spec/check.tcl, spec/unmet.tcl, the sign-off, the datasheet, the CACE yaml and
# the fault harness. Any malformed line is an error naming file and line.
namespace eval rung {
    # rows the brief's table names (../shared/BRIEF.md "Specification"), and our own rows
    variable spec_brief_rows {vin vout load dropout iq noise ripple psrr pm undershoot startup area oxide}
    variable spec_own_rows   {oxide_1v8 mc ripple_pp overshoot}
    # physical sign a figure must have; a wrong sign is an error, never a pass
    variable spec_senses     {>0 >=0 any}
}

proc rung::_spec_lines {file} {
    if {![file readable $file]} { error "$file: cannot read" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0
    foreach l $lines {
        incr n
        set s [string trim $l]
        if {$s eq "" || [string index $s 0] eq "#"} continue
        lappend out $n $s
    }
    return $out
}

# spec/spec.txt -> dict: rows {row {bench key loads only brief lo hi sense show note line}},
# order {row ...}, points {pt ...} (the "points:" line: what CI runs), asides {row {src label}}
proc rung::spec_read {file} {
    variable spec_brief_rows; variable spec_own_rows; variable spec_senses
    set rows [dict create]; set order {}; set points {}; set asides {}
    foreach {n l} [_spec_lines $file] {
        if {[regexp {^points:\s*(.*)$} $l -> p]} {
            foreach pt $p {
                if {![regexp {^(tt|ss|ff|sf|fs)_(-?\d+)_([0-9.]+)$} $pt]} { error "$file:$n: point '$pt' is not corner_temp_vin" }
            }
            set points $p; continue
        }
        if {[regexp {^aside:\s*(\S+)\s+(\S+)\s+(.*)$} $l -> row src label]} {
            dict set asides $row [list $src $label]; continue
        }
        set f [lmap x [split $l |] {string trim $x}]
        if {[llength $f] < 8} { error "$file:$n: want 8 fields (row|source|brief|min|max|sense|show|note), got [llength $f]" }
        set f [concat [lrange $f 0 6] [list [string trim [join [lrange [split $l |] 7 end] |]]]]
        lassign $f row src brief lo hi sense show note
        if {$row ni [concat $spec_brief_rows $spec_own_rows]} { error "$file:$n: unknown row '$row'" }
        if {[dict exists $rows $row]} { error "$file:$n: row '$row' given twice" }
        foreach v [list $lo $hi] {
            if {$v ne "-" && ![string is double -strict $v]} { error "$file:$n: limit '$v' is not a number" }
        }
        if {$lo eq "-" && $hi eq "-"} { error "$file:$n: row '$row' has no limit" }
        if {$lo ne "-" && $hi ne "-" && $lo > $hi} { error "$file:$n: row '$row': min $lo above max $hi (swapped?)" }
        if {$sense ni $spec_senses} { error "$file:$n: sense '$sense' is not one of $spec_senses" }
        if {![regexp {^[^:]+:[-+0-9.eE]+$} $show]} { error "$file:$n: show '$show' is not unit:scale" }
        if {![regexp {^([a-z_*0-9]+)\.([a-z_0-9]+)(?:@([-0-9e.,]+))?(?:#(\S+))?$} $src -> b k loads only]} {
            error "$file:$n: source '$src' is not bench.key@loads[#points]"
        }
        dict set rows $row [dict create bench $b key $k loads [split $loads ,] only [split $only ,] \
            brief $brief lo $lo hi $hi sense $sense show $show note $note line $n]
        lappend order $row
    }
    foreach r [concat $spec_brief_rows $spec_own_rows] {
        if {![dict exists $rows $r]} { error "$file: row '$r' is missing" }
    }
    if {![llength $points]} { error "$file: no 'points:' line (the PVT points CI runs)" }
    dict for {row a} $asides {
        if {![dict exists $rows $row]} { error "$file: aside for unknown row '$row'" }
    }
    return [dict create rows $rows order $order points $points asides $asides]
}

# our limit as text, in the row's display unit: "<= 400 mV", ">= 30 dB", "4.41..4.59 V"
proc rung::spec_limit_text {r} {
    lassign [split [dict get $r show] :] u s
    set lo [dict get $r lo]; set hi [dict get $r hi]
    if {$lo eq "-"} { return "<= [spec_fmt $r $hi] $u" }
    if {$hi eq "-"} { return ">= [spec_fmt $r $lo] $u" }
    return "[spec_fmt $r $lo]..[spec_fmt $r $hi] $u"
}
# signed margin of a value (SI) to the row's limits; negative = past a limit
proc rung::spec_margin {r x} {
    set m Inf
    if {[dict get $r lo] ne "-"} { set m [expr {min($m, $x - [dict get $r lo])}] }
    if {[dict get $r hi] ne "-"} { set m [expr {min($m, [dict get $r hi] - $x)}] }
    return $m
}
# a value (SI) in the row's display unit
proc rung::spec_fmt {r x} {
    if {$x eq "" || $x eq "-"} { return "-" }
    return [format %.4g [expr {$x / [lindex [split [dict get $r show] :] 1]}]]
}

# spec/unmet.txt -> list of dicts {row points measured where issue cause line}; rows must
# be spec rows, once each; points: comma-separated PVT points or glob patterns of them
# ('*' = every point, '*_*_1.98' = every point at VIN 1.98 V); issue a number
proc rung::unmet_read {file spec} {
    set out {}; set seen {}
    foreach {n l} [_spec_lines $file] {
        set f [lmap x [split $l |] {string trim $x}]
        if {[llength $f] != 6} { error "$file:$n: want 6 fields (row|points|measured|where|issue|cause), got [llength $f]" }
        lassign $f row pts meas where issue cause
        if {![dict exists $spec rows $row]} { error "$file:$n: '$row' is not a row of spec/spec.txt" }
        if {$row in $seen} { error "$file:$n: row '$row' listed twice" }
        lappend seen $row
        foreach pt [split $pts ,] {
            if {$pt ne "*" && ![regexp {^(tt|ss|ff|sf|fs|\*)_(-?\d+|\*)_([0-9.]+|\*)$} $pt]} {
                error "$file:$n: point '$pt' is not corner_temp_vin (each part may be *) or *"
            }
        }
        if {![regexp {^\d+$} $issue]} { error "$file:$n: issue '$issue' is not an issue number" }
        foreach {k v} [list measured $meas where $where cause $cause] {
            if {$v eq ""} { error "$file:$n: row '$row' has no $k" }
        }
        lappend out [dict create row $row points [split $pts ,] \
            measured $meas where $where issue $issue cause $cause line $n]
    }
    return $out
}

# is point pt one of an unmet row's points (patterns)?
proc rung::unmet_at {u pt} {
    foreach p [dict get $u points] { if {[string match $p $pt]} { return 1 } }
    return 0
}
