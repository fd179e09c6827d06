#!/usr/bin/env tclsh
# spec/brief.tcl -- hold spec/spec.txt against the brief's specification and against what CI runs.
#   tclsh spec/brief.tcl [-table spec/spec.txt] [-brief tests/fixtures/BRIEF.md] [-makefile Makefile]
#                        [-ci .ci/run]
# Parses the brief's "Specification" list (tests/fixtures/BRIEF.md, a byte copy of
# ../shared/BRIEF.md; tests/t_brief.tcl checks the copy has not drifted) and fails if:
#  - a brief row has no row in the table, or a brief line maps to no row;
#  - the table's brief column does not read as the brief's figure;
#  - a limit differs from the brief's without "revised:" and a reason in the row's note, or by
#    more than a factor of 2; a bound sits on the wrong side (min for max) or is missing/extra;
#  - a row's bench conditions miss the brief's (loads 0 and 100 uA, the 5 -> 100 uA step);
#  - our mc row is not the brief's VOUT tolerance; our rows derived from a brief figure do not
#    hold it as their max (ripple_pp: the brief's ripple max; overshoot: the top of the brief's
#    VOUT window), with no min, at loads 0 and 100 uA;
#  - the "points:" line (what CI runs) lacks typical, two extreme corners, the brief's three VIN
#    values (min, nominal, max) or the -40 and 125 C ends; the Makefile's CI points differ from
#    it, or `make test` does not run its benches, spec check and post-layout set on them.
# Prints "BRIEF: ok" or one "BRIEF: <problem>" line each; exit 0/1.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung spec.tcl]
if {[catch {rung::opts brief.tcl [list table [file join $root spec spec.txt] \
        brief [file join $root tests fixtures BRIEF.md] makefile [file join $root Makefile] \
        ci [file join $root .ci run]] $argv} o]} { puts stderr "brief.tcl: $o"; exit 2 }
dict with o {}
set probs {}
proc prob {m} { lappend ::probs $m }

# brief label (regexp on the text before the first ':') -> our row
set label_row {
    {^VIN$} vin  {^VOUT$} vout  {^load$} load  {^LDO dropout$} dropout
    {^LDO quiescent current$} iq  {^output noise} noise  {^ripple at the clock} ripple
    {^PSRR at the clock} psrr  {^phase margin over load$} pm  {^load-step undershoot} undershoot
    {^start-up to 99%$} startup  {^area$} area  {^no gate oxide above} oxide
}
# a figure as text -> {lo hi} in SI units ('-' = no bound); both the brief's and the table's
proc figure {txt} {
    # the brief's symbols as escapes (this file stays ASCII): plus-minus, <=, >=, micro, squared, degree
    set t [string map {\u00b1 +- \u2264 <= \u2265 >= \u00b5 u \u03bc u \u00b2 2 \u00b0 " deg" "p-p" "" "rms" ""} $txt]
    set t [regsub -all {\s+} [string trim $t] " "]
    set units {V 1 mV 1e-3 uV 1e-6 uA 1e-6 mA 1e-3 A 1 dB 1 deg 1 us 1e-6 ms 1e-3 s 1 mm2 1}
    set u {(V|mV|uV|uA|mA|A|dB|deg|us|ms|s|mm2)}
    if {[regexp "^(\[0-9.\]+) ?$u ?\\+- ?(\[0-9.\]+) ?%" $t -> x un p]} {
        set s [dict get $units $un]
        return [list [expr {$x*$s*(1-$p/100.0)}] [expr {$x*$s*(1+$p/100.0)}]]
    }
    if {[regexp "^<= ?(\[0-9.\]+) ?$u" $t -> x un]} { return [list - [expr {$x*[dict get $units $un]}]] }
    if {[regexp "^>= ?(\[0-9.\]+) ?$u" $t -> x un]} { return [list [expr {$x*[dict get $units $un]}] -] }
    if {[regexp "above (\[0-9.\]+) ?$u" $t -> x un]} { return [list - [expr {$x*[dict get $units $un]}]] }
    if {[regexp "^(\[0-9.\]+) to (\[0-9.\]+) ?$u" $t -> a b un]} {
        set s [dict get $units $un]; return [list range [expr {$a*$s}] [expr {$b*$s}]]
    }
    return ""
}
proc has {list x} { foreach y $list { if {[string is double -strict $y] && [same $y $x]} { return 1 } }; return 0 }
proc same {a b} { expr {$a eq $b || ($a ne "-" && $b ne "-" && abs($a-$b) <= 1e-9*max(abs($a),abs($b)))} }

# ---- the brief's specification lines
if {![file readable $brief]} { puts stderr "brief.tcl: cannot read $brief"; exit 2 }
set fh [open $brief]; fconfigure $fh -encoding utf-8; set btxt [read $fh]; close $fh
set in 0; set blines {}
foreach l [split $btxt \n] {
    set l [regsub {^>\s?} $l {}]
    if {[string match "Specification*" $l]} { set in 1; continue }
    if {$in && [string trim $l] eq ""} break
    if {$in && [regexp {^- (.*)$} $l -> item]} { lappend blines $item }
}
if {[llength $blines] < 10} { puts stderr "brief.tcl: found [llength $blines] specification lines in $brief"; exit 2 }
if {[catch {rung::spec_read $table} spec]} { prob "table: $spec"; set spec "" }

set bfig {}
foreach item $blines {
    set label [expr {[regexp {^([^:]+):\s*(.*)$} $item -> lab fig] ? $lab : $item}]
    if {![info exists fig] || $label eq $item} { set fig $item }
    set row ""
    foreach {re r} $label_row { if {[regexp $re $label]} { set row $r } }
    if {$row eq ""} { prob "brief line '$item' maps to no row"; continue }
    set f [figure $fig]
    if {$f eq ""} { prob "brief line '$item': figure '$fig' not understood"; continue }
    dict set bfig $row $f
    unset fig
}
foreach r $rung::spec_brief_rows {
    if {![dict exists $bfig $r]} { prob "row '$r' has no line in the brief's specification" }
}
if {$spec ne ""} {
    set rows [dict get $spec rows]
    dict for {row f} $bfig {
        if {![dict exists $rows $row]} { prob "brief row '$row' is missing from the table"; continue }
        set r [dict get $rows $row]
        set tf [figure [dict get $r brief]]
        if {$tf ne $f && !([llength $tf] == [llength $f] && [lindex $tf 0] eq [lindex $f 0]
                && [same [lindex $tf end-1] [lindex $f end-1]] && [same [lindex $tf end] [lindex $f end]])} {
            prob "$row: the table's brief column '[dict get $r brief]' does not read as the brief's figure"
        }
        if {[lindex $f 0] eq "range"} {
            # load: 0 to 100 uA -> VOUT held in its window over that range
            lassign $f - a b
            set vl [dict get $rows vout loads]
            foreach x [list $a $b] { if {![has $vl $x]} { prob "vout: loads {$vl} miss the brief's load $x A" } }
            if {![has [dict get $r loads] $b]} { prob "load: loads {[dict get $r loads]} miss the full load $b A" }
            set f [dict get $bfig vout]
        }
        lassign $f blo bhi
        foreach side {lo hi} bb [list $blo $bhi] {
            set ours [dict get $r $side]
            set what [expr {$side eq "lo" ? "min" : "max"}]
            if {$bb eq "-" && $ours ne "-"} { prob "$row: the brief gives no $what, the table has $what $ours (min and max swapped?)"; continue }
            if {$bb ne "-" && $ours eq "-"} { prob "$row: the brief's $what $bb is missing from the table (min and max swapped?)"; continue }
            if {$bb eq "-"} continue
            if {![same $ours $bb]} {
                if {$ours == 0 || $bb == 0 || max($ours/$bb, $bb/$ours) > 2.0 + 1e-9} {
                    prob "$row: $what $ours differs from the brief's $bb by more than a factor of 2"
                } elseif {![regexp {revised:\s*\S.{10,}} [dict get $r note]]} {
                    prob "$row: $what $ours differs from the brief's $bb with no 'revised: <reason>' in its note"
                }
            }
        }
    }
    # conditions the brief names
    if {[dict exists $rows pm]} {
        foreach x {0 100e-6} { if {![has [dict get $rows pm loads] $x]} { prob "pm: loads miss $x A (the brief: over load)" } }
    }
    if {[dict exists $rows undershoot] && ![has [dict get $rows undershoot loads] 5e-6]} {
        prob "undershoot: the step must start at 5 uA (the brief: 5 uA to 100 uA)"
    }
    # our mc row holds the brief's VOUT tolerance
    if {[dict exists $bfig vout] && [dict exists $rows mc]} {
        lassign [dict get $bfig vout] lo hi
        set tol [expr {($hi-$lo)/($hi+$lo)}]
        if {![same [dict get $rows mc hi] $tol] || [dict get $rows mc lo] ne "-"} { prob "mc: max [dict get $rows mc hi] is not the brief's VOUT tolerance $tol" }
    }
    # our rows derived from a brief figure hold it: ripple_pp (vout peak-to-peak, all
    # frequencies) the brief's ripple max, overshoot (the vout peak) the top of the brief's
    # VOUT window; a max only, at both ends of the brief's load range
    set lds {0 100e-6}
    if {[dict exists $bfig load] && [lindex [dict get $bfig load] 0] eq "range"} { set lds [lrange [dict get $bfig load] 1 2] }
    foreach {row brow what} {ripple_pp ripple "the brief's ripple max" overshoot vout "the top of the brief's VOUT window"} {
        if {![dict exists $bfig $brow] || ![dict exists $rows $row]} continue
        set want [lindex [dict get $bfig $brow] 1]
        set lo [dict get $rows $row lo]; set hi [dict get $rows $row hi]
        if {$hi eq "-"} {
            prob "$row: no max, where our row's max is $what [format %.4g $want]"
        } elseif {![same $hi $want]} { prob "$row: max $hi is not $what [format %.4g $want] (our row derives from it)" }
        if {$lo ne "-"} { prob "$row: min $lo where our row has a max only (min and max swapped?)" }
        foreach x $lds {
            if {![has [dict get $rows $row loads] $x]} { prob "$row: loads {[dict get $rows $row loads]} miss the brief's load [format %g [expr {$x*1e6}]] uA" }
        }
    }
    # what CI runs
    set pts [dict get $spec points]
    set cs {}; set ts {}; set vs {}
    foreach p $pts { lassign [split $p _] c t v; lappend cs $c; lappend ts $t; lappend vs $v }
    if {"tt" ni $cs} { prob "points: no typical (tt) point" }
    set ext [lsort -unique [lmap c $cs {expr {$c in {ss ff sf fs} ? $c : [continue]}}]]
    if {[llength $ext] < 2} { prob "points: [llength $ext] extreme corner(s) ($ext), want at least two of ss ff sf fs" }
    if {[dict exists $bfig vin]} {
        lassign [dict get $bfig vin] lo hi
        foreach x [list $lo [expr {($lo+$hi)/2}] $hi] {
            if {![has $vs $x]} { prob "points: VIN [format %.4g $x] V (brief min, nominal, max) is not run" }
        }
    }
    foreach x {-40 27 125} { if {[lsearch -integer $ts $x] < 0} { prob "points: no point at $x C" } }
    # the Makefile and CI run those points
    if {[catch {exec make -s --no-print-directory -C $root -f [file normalize $makefile] ci-points} mk]} {
        prob "Makefile: make ci-points failed: $mk"
    } elseif {[string trim $mk] ne $pts} { prob "Makefile: CI_POINTS '[string trim $mk]' is not spec.txt's '$pts'" }
    set fh [open $makefile]; set mtxt [read $fh]; close $fh
    if {![regexp {\ntest:[^\n]*\n((?:\t[^\n]*\n)+)} $mtxt -> recipe]} { prob "Makefile: no test: recipe" } else {
        foreach tgt {ci-sim spec pex-sim} {
            if {![regexp "\\m$tgt\\M\[^\\n\]*POINTS=\"\\\$\\(CI_POINTS\\)\"" $recipe]} { prob "Makefile: make test does not run $tgt on \$(CI_POINTS)" }
        }
    }
    if {![file readable $ci]} { prob "$ci: missing" } else {
        set fh [open $ci]; set c [read $fh]; close $fh
        if {![regexp -line {^\s*make test\s*$} $c]} { prob "$ci does not run 'make test'" }
    }
}
if {[llength $probs]} { foreach p $probs { puts "BRIEF: $p" }; exit 1 }
puts "BRIEF: ok ([dict size $bfig] brief rows, points [dict get $spec points])"
exit 0
