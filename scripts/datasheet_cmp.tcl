#!/usr/bin/env tclsh
# scripts/datasheet_cmp.tcl -- is the committed datasheet stale? Compares the figures of the
# committed page (docs/datasheet.md, refreshed only by `make datasheet-docs`) with the page
# this run wrote (build/views/datasheet.md, make views), within the tolerances below.
#   tclsh scripts/datasheet_cmp.tcl [-committed docs/datasheet.md] [-fresh build/views/datasheet.md]
#         [-lef views/lift.lef -fresh_lef build/views/lift.lef]
# One check each: tool/PDK stamp, pin table, per result tag its PVT points and every spec
# row (brief, limit, unit, result, condition as text; min/typ/max within the row's tolerance;
# min <= typ <= max), the MC table rows, the area line, the plots (same set, every linked PNG
# present beside the committed page), no "not run" input, and the committed LEF byte-equal.
# A row, tag or table on one side only fails. Prints "ok"/"STALE" per check and
# "CHECKS datasheet: P passed, F failed"; exit 1 if any failed, 2 on bad usage or a page
# that is missing, empty or holds no result table.
#
# Tolerances, committed c against fresh f (a factor 2 or a swapped sense fails every one;
# bench noise and the small shifts of re-extraction or re-seeding pass):
#   exact      the text is equal
#   rel X      |c - f| <= X * max(|c|, |f|)
#   abs X      |c - f| <= X, in the unit the page shows
#   factor X   same sign and max(|c|, |f|) / min(|c|, |f|) <= X
set tolerances {
    vin              {exact}       "the PVT point's own VIN"
    vout             {rel 0.002}   "DC level after start-up: 0.2 % (9 mV), a tenth of the +-2 % spec"
    load             {rel 0.002}   "VOUT at full load, as vout"
    dropout          {rel 0.05}    "DC sweep, 5 %"
    iq               {rel 0.05}    "DC current, 5 %"
    noise            {factor 1.5}  "integrated noise"
    ripple           {factor 1.8}  "tens of uV, Fourier of a transient: tt post-layout 0.039..0.070 mV over three extractions of one layout"
    psrr             {abs 1.5}     "dB: 1.5 dB is a factor 1.19 on |vout/vp|"
    pm               {abs 3}       "deg"
    undershoot       {rel 0.10}    "transient amplitude, 10 %"
    startup          {rel 0.10}    "time, 10 %"
    area             {exact}       "the layout's bounding box"
    oxide            {rel 0.03}    "transient peak, 3 %"
    oxide_1v8        {rel 0.03}    "transient peak, 3 %"
    mc               {rel 0.25}    "20-run MC: sigma 9 % and this figure 6 % apart between clean runs (seeding, issue 15)"
    ripple_pp        {factor 1.8}  "vout peak-to-peak over the settled window of a transient, all frequencies: as ripple"
    overshoot        {abs 0.015}   "V: 15 mV on the transient peak of vout, a sixth of the 90 mV from 4.5 V to the 4.59 V limit"
    mc:runs          {exact}       "MC run count"
    mc:vout_mean     {rel 0.002}   "as vout"
    mc:sigma         {rel 0.25}    "as mc"
    mc:vref_mean     {rel 0.002}   "reference level"
    mc:trimmed       {rel 0.25}    "as mc"
    mc:untrimmed     {rel 0.25}    "as mc"
}
set tol [dict create]; foreach {q rule why} $tolerances { dict set tol $q $rule }
set o [dict create committed docs/datasheet.md fresh build/views/datasheet.md lef "" fresh_lef ""]
foreach {k v} $argv {
    if {![dict exists $o [string trimleft $k -]]} { puts stderr "datasheet_cmp.tcl: unknown option $k (known: [dict keys $o])"; exit 2 }
    dict set o [string trimleft $k -] $v
}
proc rd {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the cells of a table line; "\|" is a pipe inside a cell
proc cells {l} { lmap c [lrange [split [string map {\\| \x01} $l] |] 1 end-1] {string trim [string map {\x01 \\|} $c]} }
proc die {msg} { puts "datasheet_cmp.tcl: $msg"; puts "CHECKS datasheet: 0 passed, 1 failed"; exit 2 }

# the page as a dict: stamp, pins, tags {tag {points .. rows {row cells}}}, mcblock, mc
# {point cells}, area, plots {titles}, images {links}, complete
proc parse {f} {
    if {![file exists $f] || [file size $f] == 0} { die "$f missing or empty" }
    set d [dict create stamp "" pins {} tags {} mcblock 0 mc {} area "" plots {} images {} complete 0]
    set sec ""; set tag ""
    foreach l [split [rd $f] \n] {
        if {[regexp {^## (.*)$} $l -> sec]} { set tag ""; continue }
        if {[regexp {^### Results, tag `([^`]+)`} $l -> tag]} { dict set d tags $tag [dict create points "" rows {}]; continue }
        if {[regexp {^tools: } $l]} { dict set d stamp [regsub { at \S+$} $l ""] }
        if {[regexp {^!\[[^]]*\]\(([^)]+)\)$} $l -> png]} { dict lappend d images $png }
        set row [expr {[regexp {^\|} $l] && ![regexp {^\|(---\|)+$} $l] ? [cells $l] : ""}]
        switch -glob -- $sec {
            Pins { if {[llength $row] && [lindex $row 0] ne "pin"} { dict lappend d pins $row } }
            Specification {
                if {$tag eq ""} continue
                if {[regexp {^PVT points: (.*)$} $l -> p]} { dict set d tags $tag points $p }
                if {[llength $row] == 9 && [lindex $row 0] ne "row"} { dict set d tags $tag rows [lindex $row 0] [lrange $row 1 end] }
            }
            "Mismatch Monte Carlo" {
                if {[string match "From `make mc`*" $l]} { dict set d mcblock 1 }
                if {[llength $row] == 8 && [lindex $row 0] ne "point"} { dict set d mc [lindex $row 0] [lrange $row 1 end] }
            }
            "Area and layout" { if {[regexp {^Layout `} $l]} { dict set d area $l } }
            Plots { if {[regexp {^### (.*)$} $l -> t]} { dict lappend d plots $t } }
            "Not run" { if {$l eq "Nothing: every input was present."} { dict set d complete 1 } }
        }
    }
    if {![dict size [dict get $d tags]]} { die "$f holds no result table (### Results, tag ...)" }
    dict for {t v} [dict get $d tags] { if {![dict size [dict get $v rows]]} { die "$f: the table of tag $t has no rows" } }
    return $d
}
# "" if committed c and fresh f agree under rule, else why not; ::use keeps the largest
# share of a tolerance used since the last check
set use 0
proc within {rule c f} {
    lassign $rule kind x
    if {$kind eq "exact" || ![string is double -strict $c] || ![string is double -strict $f]} {
        return [expr {$c eq $f ? "" : "committed '$c', fresh '$f'"}]
    }
    set d [expr {abs($c - $f)}]; set m [expr {max(abs($c), abs($f))}]
    switch $kind {
        rel    { set ok [expr {$d <= $x * $m}]; set off "[format %.3g [expr {$m ? 100.0*$d/$m : 0}]] % off, tolerance [expr {100.0*$x}] %" }
        abs    { set ok [expr {$d <= $x}]; set off "[format %.3g $d] off, tolerance $x" }
        factor { set ok [expr {($c == 0 && $f == 0) || ($c * $f > 0 && $m / min(abs($c), abs($f)) <= $x)}]
                 set off "ratio [expr {$c * $f > 0 ? [format %.3g [expr {$m / min(abs($c), abs($f))}]] : {of opposite sign}}], tolerance factor $x" }
    }
    set u [switch $kind {
        rel    { expr {$m ? $d / ($x * $m) : 0} }
        abs    { expr {$d / $x} }
        factor { expr {$c * $f > 0 ? ($m / min(abs($c), abs($f)) - 1) / ($x - 1) : ($c == $f ? 0 : Inf)} }
    }]
    set ::use [expr {max($::use, $u)}]
    return [expr {$ok ? "" : "$c committed, $f fresh: $off"}]
}
set np 0; set nf 0
proc check {name errs} {
    global np nf
    set u [expr {$::use > 0 ? " (up to [format %.0f [expr {100 * $::use}]] % of it used)" : ""}]; set ::use 0
    if {![llength $errs]} { incr np; puts "ok    $name$u"; return }
    incr nf; puts "STALE $name: [join $errs {; }]"
}
set C [parse [dict get $o committed]]; set F [parse [dict get $o fresh]]
puts "datasheet_cmp: committed [dict get $o committed] against fresh [dict get $o fresh]"

check "tool and PDK stamp" [within exact [dict get $C stamp] [dict get $F stamp]]
check "pin table" [expr {[dict get $C pins] eq [dict get $F pins] ? {} : [list "committed {[dict get $C pins]}, fresh {[dict get $F pins]}"]}]
set cols {brief limit min typ max unit result condition}
foreach tag [lsort -unique [concat [dict keys [dict get $C tags]] [dict keys [dict get $F tags]]]] {
    foreach {who a b} [list committed $C $F fresh $F $C] {
        if {![dict exists $a tags $tag]} { check "tag $tag" [list "no result table for tag $tag in the $who page"] }
    }
    if {![dict exists $C tags $tag] || ![dict exists $F tags $tag]} continue
    set ct [dict get $C tags $tag]; set ft [dict get $F tags $tag]
    check "tag $tag PVT points" [within exact [dict get $ct points] [dict get $ft points]]
    foreach row [lsort -unique [concat [dict keys [dict get $ct rows]] [dict keys [dict get $ft rows]]]] {
        set errs {}
        foreach {who t} [list committed $ct fresh $ft] {
            if {![dict exists $t rows $row]} { lappend errs "row missing from the $who page" }
        }
        if {![llength $errs]} {
            if {![dict exists $tol $row]} { lappend errs "no tolerance stated for row $row (scripts/datasheet_cmp.tcl)" }
            foreach col $cols c [dict get $ct rows $row] f [dict get $ft rows $row] {
                set rule [expr {$col in {min typ max} && [dict exists $tol $row] ? [dict get $tol $row] : "exact"}]
                set e [within $rule $c $f]
                if {$e ne ""} { lappend errs "$col $e" }
            }
            lassign [lrange [dict get $ct rows $row] 2 4] mn ty mx
            if {[string is double -strict $mn] && [string is double -strict $mx] && [string is double -strict $ty] && !($mn <= $ty && $ty <= $mx)} {
                lappend errs "committed min $mn, typ $ty, max $mx out of order"
            }
        }
        check "tag $tag row $row[expr {[dict exists $tol $row] ? " ([dict get $tol $row])" : ""}]" $errs
    }
}
check "make mc block" [expr {[dict get $C mcblock] == [dict get $F mcblock] ? {} : [list "present in one page only"]}]
set mccols {runs vout_mean sigma vref_mean trimmed untrimmed status}
foreach pt [lsort -unique [concat [dict keys [dict get $C mc]] [dict keys [dict get $F mc]]]] {
    set errs {}
    foreach {who a} [list committed $C fresh $F] { if {![dict exists $a mc $pt]} { lappend errs "MC row missing from the $who page" } }
    if {![llength $errs]} {
        foreach col $mccols c [dict get $C mc $pt] f [dict get $F mc $pt] {
            set e [within [expr {[dict exists $tol mc:$col] ? [dict get $tol mc:$col] : "exact"}] $c $f]
            if {$e ne ""} { lappend errs "$col $e" }
        }
    }
    check "MC $pt" $errs
}
check "area line" [within exact [dict get $C area] [dict get $F area]]
set errs {}
if {[lsort [dict get $C plots]] ne [lsort [dict get $F plots]]} {
    lappend errs "plots committed {[lsort [dict get $C plots]]}, fresh {[lsort [dict get $F plots]]}"
}
if {[lsort [dict get $C images]] ne [lsort [dict get $F images]]} {
    lappend errs "images committed {[lsort [dict get $C images]]}, fresh {[lsort [dict get $F images]]}"
}
foreach png [dict get $C images] {
    set p [file join [file dirname [dict get $o committed]] $png]
    if {![file exists $p] || [file size $p] == 0} { lappend errs "no image $p" }
}
check "plots and images" $errs
check "no input missing" [expr {[dict get $C complete] ? {} : [list "the committed page lists inputs that were not run"]}]
if {[dict get $o lef] ne ""} {
    set a [dict get $o lef]; set b [dict get $o fresh_lef]
    check "LEF $a" [expr {[file exists $a] && [file exists $b] && [file size $b] && [rd $a] eq [rd $b] ? {} : [list "differs from $b (or one is missing)"]}]
}
puts "CHECKS datasheet: $np passed, $nf failed"
if {$nf} { puts "datasheet_cmp: the committed datasheet is stale: make views CELL=lift TAGS=\"pex sch\" DS_POINTS=..., then make datasheet-docs" }
exit [expr {$nf ? 1 : 0}]
