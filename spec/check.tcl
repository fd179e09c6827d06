#!/usr/bin/env tclsh
# spec/check.tcl -- hold every measured figure against spec/spec.txt.
#   tclsh spec/check.tcl [-tag sch] [-points "..."] [-sim build/sim] [-rows "row ..."]
#                        [-report FILE] [-label schematic] [-unmet spec/unmet.txt]
# Prints one table: row, brief figure, our limit, value at each point, worst margin, verdict:
#   PASS   every point inside the limit
#   FAIL   a point past the limit, and the row (at that point) is not in spec/unmet.txt
#   UNMET  past the limit at points spec/unmet.txt lists for the row (known, with its issue)
#   STALE  spec/unmet.txt lists the row at a point where it now passes (the list must shrink)
#   ERROR  a missing, empty or errored result, an unknown key, or a figure of the wrong sign
# Points default to the "points:" line of spec/spec.txt (what CI runs). Exit 1 on any FAIL,
# STALE or ERROR, and on a malformed table or list; UNMET alone exits 0.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung spec.tcl]
proc bad {msg} { puts stderr "check.tcl: $msg"; exit 1 }
if {[catch {rung::opts check.tcl [list tag sch points "" sim [file join $root build sim] rows "" report "" \
        label schematic table [file join $root spec spec.txt] unmet [file join $root spec unmet.txt] \
        stamp [file join $root build stamp.txt]] $argv} o]} { bad $o }
dict with o {}
if {[catch {rung::spec_read $table} spec]} { bad $spec }
if {[catch {rung::unmet_read $unmet $spec} ulist]} { bad $ulist }
set listed [dict create]
foreach u $ulist { dict set listed [dict get $u row] $u }
if {$points eq ""} { set points [dict get $spec points] }
if {$rows ne ""} {
    foreach r $rows { if {![dict exists $spec rows $r]} { bad "-rows: unknown row '$r'" } }
} else { set rows [dict get $spec order] }

proc readres {f} {
    set d [dict create]
    set fh [open $f]; set txt [read $fh]; close $fh
    foreach l [split $txt \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        dict set d [lindex $l 0] [lrange $l 1 end]
    }
    return $d
}

interp alias {} margin {} rung::spec_margin
proc sense_ok {r x} {
    switch -- [dict get $r sense] { >0 { expr {$x > 0} } >=0 { expr {$x >= 0} } default { return 1 } }
}

# one figure at one point: {value where err}; the worst over the row's loads (or, for
# '*', over every transient bench that ran the oxide scan at the point)
proc measure {r pt} {
    global sim tag
    set bench [dict get $r bench]; set key [dict get $r key]
    if {$bench eq "point"} {
        set x [lindex [split $pt _] 2]
        if {![string is double -strict $x] || ![sense_ok $r $x]} { return [list "" "" "point $pt: VIN '$x' must be [dict get $r sense]"] }
        return [list $x "" ""]
    }
    if {$bench eq "*"} {
        set files {}
        foreach f [lsort [glob -nocomplain [file join $sim $tag * ${pt}_*.res]]] {
            set d [readres $f]
            if {[dict exists $d oxide_classes] || [dict exists $d $key]} { lappend files $f }
        }
        if {![llength $files]} { return [list "" "" "no transient result with $key at $pt"] }
    } else {
        set files {}
        foreach ld [dict get $r loads] {
            set f [file join $sim $tag $bench ${pt}_$ld.res]
            if {![file exists $f]} { return [list "" "" "missing $bench at $pt load $ld"] }
            lappend files $f
        }
    }
    set best ""; set where ""; set nval 0
    foreach f $files {
        set d [readres $f]
        set name "[file tail [file dirname $f]]/[file tail $f]"
        if {![dict exists $d status] || [lindex [dict get $d status] 0] ne "ok"} {
            return [list "" "" "$name: [expr {[dict exists $d status] ? [dict get $d status] : "no status"}]"]
        }
        if {![dict exists $d $key]} {
            # a scanned deck with no device of this class has no key for it
            if {$bench eq "*"} continue
            return [list "" "" "$name: no key $key"]
        }
        set x [lindex [dict get $d $key] 0]
        if {![string is double -strict $x]} { return [list "" "" "$name: $key='$x'"] }
        if {![sense_ok $r $x]} {
            return [list "" "" "$name: wrong sign: $key = $x must be [dict get $r sense]"]
        }
        incr nval
        if {$best eq "" || [margin $r $x] < [margin $r $best]} {
            set best $x
            set where [file rootname [file tail $f]]
            set wk [regsub {_max$} $key _where]
            if {$bench eq "*" && [dict exists $d $wk]} {
                set where "[file tail [file dirname $f]] [join [dict get $d $wk]]"
            }
        }
    }
    if {!$nval} { return [list "" "" "no result holds $key at $pt"] }
    return [list $best $where ""]
}

set stampline ""
if {[file exists $stamp]} { set fh [open $stamp]; set stampline [string trim [read $fh]]; close $fh }
set out {}
lappend out "rung-lift spec check ($label, tag $tag)  [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
if {$stampline ne ""} { lappend out $stampline }
set hdr [format "%-10s %-22s %-16s" row brief ours]
foreach pt $points { append hdr [format " %-14s" $pt] }
append hdr [format " %-10s %s" margin result]
lappend out $hdr
set nbad 0; set unmet_seen {}
foreach row $rows {
    set r [dict get $spec rows $row]
    set line [format "%-10s %-22s %-16s" $row [dict get $r brief] [rung::spec_limit_text $r]]
    set worst Inf; set errs {}; set wat ""; set past {}; set inside {}
    foreach pt $points {
        if {[llength [dict get $r only]] && $pt ni [dict get $r only]} {
            append line [format " %-14s" "n/a"]; continue
        }
        lassign [measure $r $pt] x where err
        if {$err ne ""} { lappend errs $err; append line [format " %-14s" ERROR]; continue }
        set m [margin $r $x]
        if {$m < 0} { lappend past $pt } else { lappend inside $pt }
        if {$m < $worst} { set worst $m; set wat "$pt $where" }
        append line [format " %-14s" [rung::spec_fmt $r $x]]
    }
    set why {}
    if {[llength $errs]} {
        set verdict ERROR; set why $errs
    } elseif {$worst eq "Inf"} {
        set verdict ERROR; set why [list "no point measured"]
    } elseif {[dict exists $listed $row]} {
        set u [dict get $listed $row]
        set known [lmap p $past {expr {[rung::unmet_at $u $p] ? $p : [continue]}}]
        set new   [lmap p $past {expr {$p in $known ? [continue] : $p}}]
        set stale [lmap p $inside {expr {[rung::unmet_at $u $p] ? $p : [continue]}}]
        if {[llength $new]} {
            set verdict FAIL; lappend why "past the limit at [join $new ,], where spec/unmet.txt does not list it"
        } elseif {[llength $stale]} {
            set verdict STALE; lappend why "spec/unmet.txt lists $row at [join $stale ,] but it passes there: take it off the list"
        } elseif {[llength $known]} {
            set verdict UNMET; lappend why "listed in spec/unmet.txt, issue [dict get $u issue]"
            lappend unmet_seen "$row (issue [dict get $u issue])"
        } else { set verdict PASS }
    } else {
        set verdict [expr {$worst >= 0 ? "PASS" : "FAIL"}]
    }
    if {$verdict ni {PASS UNMET}} { incr nbad }
    set m [expr {$worst eq "Inf" ? "-" : [rung::spec_fmt $r $worst]}]
    append line [format " %-10s %s" $m "$verdict[expr {$wat ne "" ? "  (worst: $wat)" : ""}][expr {[llength $why] ? "  [join $why {; }]" : ""}]"]
    lappend out $line
}
# asides: figures printed beside a row, outside the table (never a verdict)
dict for {row a} [dict get $spec asides] {
    if {$row ni $rows} continue
    lassign $a src label
    regexp {^([a-z_0-9]+)\.([a-z_0-9]+)(?:@([-0-9e.,]+))?(?:#(\S+))?$} $src -> b k ld only
    set r [dict get $spec rows $row]
    set vals {}
    foreach pt $points {
        if {$only ne "" && $pt ni [split $only ,]} continue
        set f [file join $sim $tag $b ${pt}_[expr {$ld eq "" ? 0 : $ld}].res]
        set v "not run"
        if {[file exists $f]} {
            set d [readres $f]
            if {[dict exists $d $k]} { set v [rung::spec_fmt $r [lindex [dict get $d $k] 0]] }
        }
        lappend vals "$pt $v"
    }
    # an aside this tag never ran (the sizing estimate in the sign-off) is one short line
    if {[llength $vals] && [llength [lsearch -all -not $vals "* not run"]] == 0} {
        lappend out "  aside, $row: not run for tag $tag -- $label"
        continue
    }
    lappend out "  aside, $row: [join $vals {, }] [lindex [split [dict get $r show] :] 0] -- $label"
}
set nrows [llength $rows]
if {$nbad} {
    lappend out "SPEC CHECK: $nbad of $nrows row(s) FAIL, STALE or ERROR"
} elseif {[llength $unmet_seen]} {
    lappend out "SPEC CHECK: [expr {$nrows - [llength $unmet_seen]}] rows PASS, [llength $unmet_seen] UNMET as listed in spec/unmet.txt: [join $unmet_seen {, }]"
} else {
    lappend out "SPEC CHECK: all $nrows rows PASS"
}
lappend out "CHECKS spec $tag: [expr {$nrows - $nbad}] passed, $nbad failed"
puts [join $out \n]
if {$report ne ""} { rung::write_file $report "[join $out \n]\n" }
exit [expr {$nbad ? 1 : 0}]
