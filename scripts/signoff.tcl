#!/usr/bin/env tclsh
# scripts/signoff.tcl -- full PVT sign-off: 5 corners x {-40 27 125} C x VIN {1.62 1.8 1.98}
# = 45 points of the spec benches on one netlist set, then docs/signoff.md.
#   tclsh scripts/signoff.tcl [-tag signoff] [-netlists build/spice_pex] [-jobs 4]
#         [-benches "ldo_dc ldo_lg ..."]      spec benches to run (default: all of plan.tcl's)
#         [-lift_points "tt_27_1.8 ..."]      points where the slow lift_tran runs
#         [-points "..."]                     override the 45 (for a quick test)
#         [-run 1|0]                          0 = only regenerate the report from results
#         [-report docs/signoff.md]
# Runs bench/plan.tcl's lines through bench/run.tcl (rung::run_plan, tcl/rung/runs.tcl), skipping results that
# already exist; area via bench/area.tcl; then spec/check.tcl over all points (rows fed by
# lift_tran over -lift_points only) and writes the report. Exit 1 if a row fails or a
# planned result is missing (both named on stderr).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung runs.tcl]
set all45 {}
foreach c {tt ss ff sf fs} { foreach t {-40 27 125} { foreach v {1.62 1.8 1.98} { lappend all45 ${c}_${t}_$v } } }
set o [rung::opts signoff.tcl [list tag signoff netlists build/spice_pex jobs 4 benches "" \
        lift_points "tt_27_1.8 ss_125_1.62 ff_-40_1.98 sf_-40_1.62 fs_125_1.98" \
        points $all45 run 1 report docs/signoff.md sim build/sim label ""] $argv]
dict with o {}
proc die {m} { puts stderr "signoff.tcl: $m"; exit 2 }
if {![file isdirectory $netlists]} { die "netlist set $netlists not found (make pex-netlists-all or make netlist)" }
foreach p $lift_points { if {$p ni $points} { die "-lift_points: $p is not one of -points" } }
set lift_points [lmap p $points {expr {$p in $lift_points ? $p : [continue]}}]

# ---- plan: plan.tcl's spec set, filtered by -benches; lift_tran only at lift_points
set spec_benches {lift_tran ldo_dc ldo_noise ldo_psrr ldo_lg ldo_step}
if {$benches eq ""} { set benches $spec_benches }
foreach b $benches { if {$b ni $spec_benches} { die "-benches: '$b' is not a spec bench ($spec_benches)" } }
if {[catch {exec tclsh bench/plan.tcl -points $points -set spec -tag $tag -netlists $netlists -mc_runs 0} plan]} {
    die "plan.tcl: $plan"
}
set lines {}
foreach l [split $plan \n] {
    if {[string trim $l] eq ""} continue
    set d [dict create {*}$l]
    set b [dict get $d -bench]
    if {$b ni $benches} continue
    set pt [dict get $d -corner]_[dict get $d -temp]_[dict get $d -vin]
    if {$b eq "lift_tran" && $pt ni $lift_points} continue
    lappend lines [list $l [file join $sim $tag $b ${pt}_[dict get $d -load].res]]
}
# the slow whole-block transients first, so they do not trail the batch
set lines [concat [lsearch -all -inline -index 0 -glob $lines "-bench lift_tran *"] \
                  [lsearch -all -inline -index 0 -not -glob $lines "-bench lift_tran *"]]
set todo [lmap x $lines {expr {[file exists [lindex $x 1]] ? [continue] : [lindex $x 0]}}]
puts "signoff: tag $tag, netlists $netlists, [llength $points] points ([llength $lift_points] for lift_tran),\
 [llength $lines] bench runs planned, [expr {[llength $lines]-[llength $todo]}] already done, [llength $todo] to run on $jobs jobs"

if {$run} {
    file mkdir [file join $sim $tag]
    # area from the layout bounding box of lift (build/mag/lift.mag, make build)
    exec tclsh bench/area_layout.tcl -cell lift -points $points -tag $tag -out $sim >@ stdout
    if {[llength $todo]} {
        set pf [file join $sim $tag signoff_plan.txt]
        rung::write_file $pf "[join $todo \n]\n"
        rung::run_plan $todo [list tclsh bench/run.tcl] $jobs "signoff bench"
    }
}

# ---- spec table (tcl/rung/spec.tcl)
source [file join $root tcl rung spec.tcl]
if {[catch {rung::spec_read spec/spec.txt} sp]} { die $sp }
set spec [dict create]
dict for {row r} [dict get $sp rows] {
    dict set spec $row [dict merge $r [dict create src [dict get $r bench].[dict get $r key]]]
}
# rows measured on the whole-block transient only: lift_tran's, and oxide_1v8 (the 1.8 V
# devices -- clock driver, regulator, bandgap -- are in lift_tran alone among the sign-off
# benches; at a point without it the row has no result)
proc lifted {row} { expr {[string match lift_tran.* [dict get $::spec $row src]] || $row eq "oxide_1v8"} }
# rows: every spec row whose bench was run; mc (fixed-seed MC, make mc) is not a PVT row
set rows_all {}; set rows_lift {}; set skipped {}
dict for {row r} $spec {
    if {$row eq "mc"} continue
    set b [lindex [split [dict get $r src] .] 0]
    if {$b ni {point area_layout *} && $b ni $benches} { lappend skipped $row; continue }
    if {[lifted $row]} { lappend rows_lift $row } else { lappend rows_all $row }
}
if {![llength $lift_points]} { lappend skipped {*}$rows_lift; set rows_lift {} }

# run check.tcl; return {output rc}
proc check {pts rows rep} {
    global tag sim label netlists
    set lab [expr {$label ne "" ? $label : "signoff, netlists $netlists"}]
    set rc [catch {exec tclsh spec/check.tcl -tag $tag -sim [file normalize $sim] -points $pts -rows $rows \
        -label $lab -report $rep} out]
    return [list $out $rc]
}
file mkdir build/reports
set tables {}
set res {} ;# row -> dict
foreach {grp pts rows} [list all $points $rows_all lift $lift_points $rows_lift] {
    if {![llength $rows]} continue
    lassign [check $pts $rows build/reports/signoff_$grp.txt] out rc
    append tables $out \n
    set ls [split $out \n]
    set hi [lsearch -inline -glob $ls "row *"]
    if {$hi eq ""} { die "check.tcl gave no table:\n$out" }
    set off {}
    foreach p $pts { dict set off $p [string first " $p " "$hi "] }
    foreach row $rows {
        set l [lsearch -inline -regexp $ls "^$row\\s"]
        set r [dict get $spec $row]
        lassign [split [dict get $r show] :] u s
        set vals {}; set np 0; set nf 0; set nm 0; set typ -
        foreach p $pts {
            set x [string trim [string range $l [dict get $off $p]+1 [dict get $off $p]+14]]
            if {$x eq "n/a"} continue
            if {$x in {MISSING ERROR} || ![string is double -strict $x]} { incr nm; continue }
            lappend vals $x
            if {$p eq "tt_27_1.8"} { set typ $x }
            set y [expr {$x*$s}]; set lo [dict get $r lo]; set hv [dict get $r hi]
            # the printed value has 4 digits: compare with a relative 1e-4 slack
            set ok [expr {($lo eq "-" || $y >= $lo - abs($lo)*1e-4) && ($hv eq "-" || $y <= $hv + abs($hv)*1e-4)}]
            if {$ok} {incr np} else {incr nf}
        }
        set verdict FAIL; set worst -; set where -; set why ""
        if {[regexp {\s(PASS|FAIL|UNMET|STALE)\s+\(worst: ([^)]*)\)(.*)$} $l -> verdict w why]} {
            set why [string trim $why]
            # "pt pt_load" -> point, load; oxide: "pt bench device pair t=..."
            set wp [lindex $w 0]; set rest [lrange $w 1 end]
            if {[regexp "^${wp}_(\\S+)\$" $rest -> ld]} { set where "$wp, load $ld A" } elseif {$rest eq ""} { set where $wp } else { set where "$wp, $rest" }
            regexp {\s(-?[0-9.eE+-]+)\s+(PASS|FAIL|UNMET|STALE)\s+\(worst} $l -> mg
        } elseif {[regexp {\sERROR\s+(.*)$} $l -> why]} { set verdict FAIL }
        # the worst value printed for the worst point
        if {$where ne "-"} { set worst [string trim [string range $l [dict get $off $wp]+1 [dict get $off $wp]+14]] }
        # only missing results (no measured failure): incomplete, worst over what exists
        if {$nm && !$nf && ($verdict eq "PASS" || [regexp {^(missing [^;]*(; )?)+$} $why])} {
            set verdict INCOMPLETE; set why "missing at $nm point(s)"
            set wm Inf
            foreach p $pts {
                set x [string trim [string range $l [dict get $off $p]+1 [dict get $off $p]+14]]
                if {![string is double -strict $x]} continue
                set y [expr {$x*$s}]; set lo [dict get $r lo]; set hv [dict get $r hi]; set m Inf
                if {$lo ne "-"} {set m [expr {min($m, $y-$lo)}]}
                if {$hv ne "-"} {set m [expr {min($m, $hv-$y)}]}
                if {$m < $wm} { set wm $m; set worst $x; set where "$p (of the measured points)" }
            }
        }
        dict set res $row [dict create grp $grp vals $vals typ $typ np $np nf $nf nm $nm n [llength $pts] \
            verdict $verdict worst $worst where $where why $why u $u]
    }
}

# ---- missing planned results
set missing {}; set errored {}
foreach x $lines {
    set f [lindex $x 1]
    if {![file exists $f]} { lappend missing [file tail [file dirname $f]]/[file rootname [file tail $f]]; continue }
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp -line {^status ok} $t]} { lappend errored [file tail [file dirname $f]]/[file rootname [file tail $f]] }
}

# ---- report
set stamp [exec tclsh tcl/rung/stamp.tcl]
set nfail 0; set nincomp 0; set nunmet 0
foreach row [dict keys $res] {
    switch [dict get $res $row verdict] { FAIL - STALE {incr nfail} INCOMPLETE {incr nincomp} UNMET {incr nunmet} }
}
set complete [expr {![llength $missing] && ![llength $skipped]}]
set md {}
lappend md "# rung-lift sign-off" ""
if {!$complete} {
    lappend md "**INCOMPLETE**: [llength $missing] of [llength $lines] planned bench results missing[expr {[llength $skipped] ? "; rows not run: [join $skipped {, }]" : ""}]. Figures below are over the results that exist." ""
}
# the run that made the figures: command line and the commit of the tree (dirty = uncommitted edits)
if {[catch {exec git -C $root describe --always --dirty} commit]} { set commit "(no git: $commit)" }
lappend md "Generated [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}] by \`tclsh scripts/signoff.tcl $::argv\` (\`make signoff\` runs it) on commit $commit, tag \`$tag\`[expr {$run ? "" : " (-run 0: this report only, from the results already under $sim/$tag; the netlist set's md5 below names what they ran on)"}]."
lappend md "" "- Tools/PDK: $stamp"
set nls [lsort [glob -nocomplain -directory $netlists *.spice]]
set pl [lmap f $nls {
    set fh [open $f]; set t [read $fh]; close $fh
    expr {[regexp {post-layout} $t] ? "[file rootname [file tail $f]] (extracted)" : [file rootname [file tail $f]]}
}]
lappend md "- Netlist set: \`$netlists\` -- [join $pl {, }]"
set nlsum [lindex [exec sh -c "cat [join $nls { }] | md5sum"] 0]
set nlt [clock format [tcl::mathfunc::max {*}[lmap f $nls {file mtime $f}]] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]
lappend md "- Netlist set content md5 $nlsum (newest file $nlt); results run before that time are stale if those files changed."
lappend md "- PVT: [llength $points] points ([expr {[llength $points]==45 ? "corners tt ss ff sf fs x -40/27/125 C x VIN 1.62/1.8/1.98 V" : "subset: [join $points {, }]"}])."
lappend md "- Rows marked **all** use every point; rows marked **subset** come from the whole-block transient \`lift_tran\` (about 10 min per run post-layout), run only at [join $lift_points {, }]."
lappend md "- oxide: worst over every transient bench present at each point (\`ldo_step\` at all points, \`lift_tran\` only at the subset)."
set copied {}
foreach x $lines {
    set f [lindex $x 1]
    if {[file exists $f]} { set fh [open $f]; set t [read $fh]; close $fh
        if {[regexp -line {^# copied by signoff from tag (\S+)} $t -> from]} { lappend copied "[file tail [file dirname $f]]/[file rootname [file tail $f]] (tag $from)" } }
}
if {[llength $copied]} { lappend md "- Reused results (same bench and deck on the same netlist set, run earlier under another tag): [join $copied {, }]." }
lappend md "- area: the layout bounding box of lift (bench/area_layout.tcl on build/mag/lift.mag), the same at every point."
lappend md "- min/typ/max are over the per-point values, each already the worst over that row's loads."
lappend md "- typ = tt_27_1.8; worst = closest to or beyond the limit (spec/check.tcl), with the point (corner_temp_VIN) and load where it occurs."
lappend md "- Not in this table: mc (fixed-seed mismatch Monte Carlo, \`make mc\`; not a PVT row)[expr {[llength $skipped] ? "; rows whose bench was not run: [join $skipped {, }]" : ""}]."
lappend md "" "| row | brief | our limit | points | min | typ | max | worst | where | pass/fail/missing | result |"
lappend md "|---|---|---|---|---|---|---|---|---|---|---|"
dict for {row r} $spec {
    if {![dict exists $res $row]} continue
    set x [dict get $res $row]
    dict with x {}
    set mn -; set mx -
    if {[llength $vals]} { set mn [tcl::mathfunc::min {*}$vals]; set mx [tcl::mathfunc::max {*}$vals] }
    set v [expr {$why ne "" ? "$verdict ($why)" : $verdict}]
    if {[string length $v] > 160} { set v "[string range $v 0 156]..." }
    lappend md "| $row | [dict get $r brief] | [rung::spec_limit_text $r] | [expr {$grp eq "all" ? "all $n" : "subset $n"}] | $mn | $typ | $mx | $worst $u | $where | $np/$nf/$nm | **$v** |"
}
lappend md ""
set ntot [dict size $res]
set overall [expr {$nfail ? "FAIL: $nfail row(s) fail" : ($nincomp || !$complete ? "INCOMPLETE" : ($nunmet ? "every row passes but $nunmet UNMET, as spec/unmet.txt lists" : "PASS: all $ntot rows pass at every point"))}]
lappend md "**Sign-off: $overall.**"
# the rail beside the rows: lift_tran's settled window (the 40 clock periods before the load
# release at 50 us): vout mean and peak-to-peak (the ripple_pp row), vp mean and peak-to-peak,
# and the peaks of vp (whole run) and of vout at start-up and after the release (the overshoot
# row is the larger), docs/hand_pump.md section 10.8
set lr {}
set keys {vout ripple_pp vp_avg vp_pp vp_peak vout_peak_su vout_peak_rel}
foreach p $lift_points {
    foreach f [lsort [glob -nocomplain [file join $sim $tag lift_tran ${p}_*.res]]] {
        set fh [open $f]; set t [read $fh]; close $fh
        set v {}
        foreach k $keys {
            if {[regexp -line "^$k (\\S+)" $t -> x] && [string is double -strict $x]} { dict set v $k $x } else { dict set v $k - }
        }
        set ld [string range [file rootname [file tail $f]] [string length $p]+1 end]
        set row "| $p | $ld |"
        foreach k $keys {
            set x [dict get $v $k]
            append row " [expr {$x eq "-" ? "-" : ($k in {ripple_pp vp_pp} ? [format %.3f [expr {$x*1e3}]] : [format %.5g $x])}] |"
        }
        lappend lr $row
    }
}
if {[llength $lr]} {
    lappend md "" "Rail detail from lift_tran (not a row of the brief): the settled window is the 40 clock periods (2 us) before the load release at 50 us; vp peak over the whole run; vout peaks at start-up and after the 100 -> 5 uA release (100 uA runs only)." ""
    lappend md "| point | load A | vout V | vout p-p mV | vp V | vp p-p mV | vp peak V | vout peak start-up V | vout peak release V |" "|---|---|---|---|---|---|---|---|---|" {*}$lr
}
if {[llength $missing]} { lappend md "" "Missing results ([llength $missing]): [join [lrange $missing 0 39] {, }][expr {[llength $missing] > 40 ? ", ..." : ""}]" }
if {[llength $errored]} { lappend md "" "Errored runs ([llength $errored]): [join [lrange $errored 0 39] {, }]" }
lappend md "" "Full per-point tables: build/reports/signoff_all.txt, build/reports/signoff_lift.txt (not committed, nor are the waveforms)." ""
rung::write_file $report [join $md \n]
puts $tables
puts "signoff: wrote $report -- $overall"
set bad 0
foreach row [dict keys $res] {
    if {[dict get $res $row verdict] ni {PASS UNMET}} {
        puts stderr "signoff: row $row [dict get $res $row verdict] (worst [dict get $res $row worst] at [dict get $res $row where]) [dict get $res $row why]"
        set bad 1
    }
}
if {[llength $missing]} { puts stderr "signoff: [llength $missing] result(s) missing: [join [lrange $missing 0 19] { }][expr {[llength $missing]>20 ? " ..." : ""}]"; set bad 1 }
if {[llength $skipped]} { puts stderr "signoff: rows not run (bench filtered out): $skipped"; set bad 1 }
exit $bad
