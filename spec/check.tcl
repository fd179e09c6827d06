#!/usr/bin/env tclsh
# spec/check.tcl -- hold every measured figure against spec/spec.txt.
#   tclsh spec/check.tcl [-tag sch] [-points "tt_27_1.8 ss_125_1.62 ff_-40_1.98"] [-sim build/sim]
#                        [-rows "row ..."] [-report FILE] [-label schematic]
# Prints one table: row, brief figure, our limit, value at each point, worst margin, PASS/FAIL.
# Exit 1 on any FAIL, a missing/empty/errored result, an unknown row or a malformed table.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
set o [rung::opts check.tcl [list tag sch points "tt_27_1.8 ss_125_1.62 ff_-40_1.98" \
        sim [file join $root build sim] rows "" report "" label schematic \
        table [file join $root spec spec.txt] stamp [file join $root build stamp.txt]] $argv]
dict with o {}

# Every row of the brief's table, and only those plus our MC row.
set brief_rows {vin vout load dropout iq noise ripple psrr pm undershoot startup area oxide mc}

proc bad {msg} { puts stderr "check.tcl: $msg"; exit 1 }

set spec {}
set fh [open $table]; set lines [split [read $fh] \n]; close $fh
set n 0
foreach l $lines {
    incr n
    if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "#"} continue
    set f [lmap x [split $l |] {string trim $x}]
    if {[llength $f] < 7} {bad "$table:$n: want 7 fields, got [llength $f]"}
    set f [concat [lrange $f 0 5] [list [join [lrange $f 6 end] |]]]
    lassign $f row src brief lo hi show note
    if {$row ni $brief_rows} {bad "$table:$n: unknown row '$row'"}
    foreach v [list $lo $hi] {
        if {$v ne "-" && ![string is double -strict $v]} {bad "$table:$n: limit '$v' is not a number"}
    }
    if {![regexp {^([a-z_*0-9]+)\.([a-z_0-9]+)(?:@([-0-9e.,]+))?(?:#(\S+))?$} $src -> b k loads only]} {
        bad "$table:$n: source '$src' is not bench.key@loads[#points]"
    }
    dict set spec $row [dict create bench $b key $k loads [split $loads ,] only $only \
        brief $brief lo $lo hi $hi show $show note $note]
}
foreach r $brief_rows { if {![dict exists $spec $r]} {bad "$table: brief row '$r' is missing"} }
if {$rows ne ""} {
    foreach r $rows { if {$r ni $brief_rows} {bad "-rows: unknown row '$r'"} }
} else { set rows $brief_rows }

proc readres {f} {
    set d [dict create]
    set fh [open $f]; set txt [read $fh]; close $fh
    foreach l [split $txt \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set k [lindex $l 0]; dict set d $k [lrange $l 1 end]
    }
    return $d
}

# value of one row at one point: list {value where err}
proc measure {row pt} {
    global sim tag spec
    set r [dict get $spec $row]
    dict with r {}
    lassign [split $pt _] c t v
    if {$bench eq "point"} { return [list $v "" ""] }
    if {$bench eq "*"} {
        set files [glob -nocomplain [file join $sim $tag * ${pt}_*.res]]
        set files [lmap f $files {expr {[string match *oxide_max* [exec cat $f]] ? $f : [continue]}}]
        if {![llength $files]} {return [list "" "" "no transient result at $pt"]}
    } else {
        set files {}
        foreach ld $loads {
            set f [file join $sim $tag $bench ${pt}_$ld.res]
            if {![file exists $f]} {return [list "" "" "missing $bench at $pt load $ld"]}
            lappend files $f
        }
    }
    set best ""; set where ""
    foreach f $files {
        set d [readres $f]
        if {![dict exists $d status] || [lindex [dict get $d status] 0] ne "ok"} {
            set why [expr {[dict exists $d status] ? [dict get $d status] : "no status"}]
            return [list "" "" "[file tail [file dirname $f]]/[file tail $f]: $why"]
        }
        if {![dict exists $d $key]} {return [list "" "" "[file tail $f]: no key $key"]}
        set x [lindex [dict get $d $key] 0]
        if {![string is double -strict $x]} {return [list "" "" "[file tail $f]: $key='$x'"]}
        # worst: closest to (or beyond) the binding limit
        set m [margin $row $x]
        if {$best eq "" || $m < [margin $row $best]} {
            set best $x
            set where [file rootname [file tail $f]]
            if {[dict exists $d oxide_where] && $key eq "oxide_max"} {
                set where "[file tail [file dirname $f]] [join [dict get $d oxide_where]]"
            }
        }
    }
    return [list $best $where ""]
}

# signed margin in SI units (negative = fail)
proc margin {row x} {
    global spec
    set lo [dict get $spec $row lo]; set hi [dict get $spec $row hi]
    set m Inf
    if {$lo ne "-"} {set m [expr {min($m, $x - $lo)}]}
    if {$hi ne "-"} {set m [expr {min($m, $hi - $x)}]}
    return $m
}

proc fmt {row x} {
    global spec
    lassign [split [dict get $spec $row show] :] u s
    if {$x eq "" || $x eq "-"} {return "-"}
    return [format %.4g [expr {$x / $s}]]
}

set stampline ""
if {[file exists $stamp]} { set fh [open $stamp]; set stampline [string trim [read $fh]]; close $fh }
set out {}
lappend out "rung-lift spec check ($label, tag $tag)  [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
if {$stampline ne ""} {lappend out $stampline}
set hdr [format "%-10s %-22s %-16s" row brief ours]
foreach pt $points {append hdr [format " %-14s" $pt]}
append hdr [format " %-10s %s" margin result]
lappend out $hdr
set fails 0
foreach row $rows {
    set r [dict get $spec $row]
    lassign [split [dict get $r show] :] u s
    set lo [dict get $r lo]; set hi [dict get $r hi]
    set ours [expr {$lo eq "-" ? "<= [fmt $row $hi]" : ($hi eq "-" ? ">= [fmt $row $lo]" : "[fmt $row $lo]..[fmt $row $hi]")}]
    append ours " $u"
    set line [format "%-10s %-22s %-16s" $row [dict get $r brief] $ours]
    set worst Inf; set errs {}; set wat ""
    foreach pt $points {
        if {[dict get $r only] ne "" && $pt ni [split [dict get $r only] ,]} {
            append line [format " %-14s" "n/a"]; continue
        }
        lassign [measure $row $pt] x where err
        if {$err ne ""} { lappend errs $err; append line [format " %-14s" MISSING]; continue }
        set m [margin $row $x]
        if {$m < $worst} {set worst $m; set wat "$pt $where"}
        append line [format " %-14s" [fmt $row $x]]
    }
    if {[llength $errs]} {
        set verdict FAIL; incr fails
        append line [format " %-10s %s" - "FAIL ([join $errs {; }])"]
    } elseif {$worst eq "Inf"} {
        set verdict FAIL; incr fails
        append line [format " %-10s %s" - "FAIL (no point measured)"]
    } else {
        set verdict [expr {$worst >= 0 ? "PASS" : "FAIL"}]
        if {$verdict eq "FAIL"} {incr fails}
        append line [format " %-10s %s" [fmt $row $worst] "$verdict  (worst: $wat)"]
    }
    lappend out $line
}
lappend out [expr {$fails ? "SPEC CHECK: $fails row(s) FAIL" : "SPEC CHECK: all [llength $rows] rows PASS"}]
puts [join $out \n]
if {$report ne ""} { rung::write_file $report "[join $out \n]\n" }
exit [expr {$fails ? 1 : 0}]
