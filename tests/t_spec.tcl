#!/usr/bin/env tclsh
# tests/t_spec.tcl -- the spec checker (spec/check.tcl) and the unmet list (spec/unmet.txt):
#  - every row just past each limit FAILS, just inside PASSES, a wrong sign is an ERROR
#    (tests/cases/check/edges.txt; result files are written under build/tests/spec_edges/)
#  - a row over two loads (ripple_pp, overshoot): one load just past, the other inside FAILS in
#    either order, both inside PASS, the worst load's figure is reported; a key missing from
#    either load's result is an ERROR
#  - a missing, empty or errored result, an unknown key or row, a malformed table: ERROR/exit 1
#  - the unmet list: a listed failing row is UNMET (exit 0), a listed row that passes is
#    STALE, a failure at a point the list does not name FAILS, a malformed list is refused,
#    and `spec/unmet.tcl -release 1` refuses while the list holds a row
source [file join [file dirname [info script]] lib.tcl]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung spec.tcl]
set spec [rung::spec_read [file join $root spec spec.txt]]
set none [file join $cases check unmet none.txt]

# run check.tcl; "rc=<exit> <verdict of the row line>" or the checker's own message
proc run_check {sim pts rows args} {
    global root
    set rc [catch {exec tclsh [file join $root spec check.tcl] -sim $sim -tag t -points $pts \
        -rows $rows -stamp /nonexistent {*}$args 2>@1} out]
    foreach l [split $out \n] {
        if {[regexp {^check.tcl:} $l]} { return "rc=$rc $l" }
        if {[lindex $l 0] eq [lindex $rows 0] && [regexp {\m(PASS|FAIL|UNMET|STALE|ERROR)\M(.*)$} $l -> v rest]} {
            return "rc=$rc $v$rest"
        }
    }
    return "rc=$rc no row line: $out"
}
# write one row's result files (value x at every load of the row, or at a load the dict
# byload names its own value) under dir/t/
proc put_row {dir row x pt {byload {}}} {
    global spec
    set r [dict get $spec rows $row]
    set b [dict get $r bench]
    if {$b eq "point"} return
    if {$b eq "*"} { set b tranx; set loads {0} } else { set loads [dict get $r loads] }
    foreach ld $loads {
        set k [dict get $r key]
        set x [expr {[dict exists $byload $ld] ? [dict get $byload $ld] : $x}]
        set extra [expr {[dict get $r bench] eq "*" ? "oxide_classes 5v 1v8\n[regsub {_max$} $k _where] {xm1 gs t=1e-6}\n" : ""}]
        rung::write_file [file join $dir t $b ${pt}_$ld.res] "$k $x\n${extra}status ok\n"
    }
}

# ---- edges of every row
set fh [open [file join $cases check edges.txt]]; set etxt [read $fh]; close $fh
set covered {}
set i 0
foreach l [split $etxt \n] {
    if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "#"} continue
    lassign [lmap x [split $l |] {string trim $x}] row x want
    incr i
    set pt [expr {$row eq "vin" ? "tt_27_$x" : "tt_27_1.8"}]
    set d [tests::scratch spec_edges/$i]
    put_row $d $row $x $pt
    set rcw [expr {$want eq "PASS" ? 0 : 1}]
    t "edge-$row-$x" [list run_check $d $pt $row -unmet $none] "rc=$rcw $want*"
    dict lappend covered $row $want
}
# every row has a just-past and a just-inside case on each limited side, and a sign case
# where its sense forbids one
foreach row [dict get $spec order] {
    set r [dict get $spec rows $row]
    set n [expr {[dict exists $covered $row] ? [dict get $covered $row] : {}}]
    set nf [llength [lsearch -all $n FAIL]]; set np [llength [lsearch -all $n PASS]]
    set sides [expr {([dict get $r lo] ne "-") + ([dict get $r hi] ne "-")}]
    set ok [expr {$nf >= $sides && $np >= $sides && ([dict get $r sense] eq "any" || "ERROR" in $n)}]
    t "edges-cover-$row" [list list $ok $n] "1 *"
}

# ---- a row over several loads (our rows ripple_pp and overshoot, loads 0 and 100 uA): one
# load just past the limit while the other is inside FAILS, in either order; both inside
# PASS; the figure reported is the worst load's, for these max-only rows the larger value.
# The values are written here, as in edges.txt.
# run check.tcl on one point: "rc=<exit> <value> <margin> <verdict and the rest of the line>"
proc run_value {sim pt row} {
    global root none
    set rc [catch {exec tclsh [file join $root spec check.tcl] -sim $sim -tag t -points $pt \
        -rows $row -stamp /nonexistent -unmet $none 2>@1} out]
    foreach l [split $out \n] {
        if {[lindex $l 0] eq $row && [regexp {(\S+)\s+(\S+)\s+((?:PASS|FAIL|UNMET|STALE|ERROR)\M.*)$} $l -> v m rest]} {
            return "rc=$rc $v $m $rest"
        }
    }
    return "rc=$rc no row line: $out"
}
proc put_loads {name row v0 v1} {
    set d [tests::scratch spec_loads/$name]
    put_row $d $row "" tt_27_1.8 [dict create 0 $v0 100e-6 $v1]
    return $d
}
#   row        inside    past      low     high    shown: high, its margin
foreach {row in past lo hi show} {
    ripple_pp  1.999e-3  2.001e-3  1.2e-3  1.8e-3  {1.8 0.2}
    overshoot  4.5899    4.5901    4.52    4.58    {4.58 0.01}
} {
    t loads-$row-100u-past [list run_check [put_loads $row-100u-past $row $in $past] tt_27_1.8 $row -unmet $none] \
        "rc=1 FAIL  (worst: tt_27_1.8 tt_27_1.8_100e-6)"
    t loads-$row-0u-past   [list run_check [put_loads $row-0u-past $row $past $in] tt_27_1.8 $row -unmet $none] \
        "rc=1 FAIL  (worst: tt_27_1.8 tt_27_1.8_0)"
    t loads-$row-inside    [list run_check [put_loads $row-inside $row $in $in] tt_27_1.8 $row -unmet $none] "rc=0 PASS*"
    t loads-$row-max-100u  [list run_value [put_loads $row-max-100u $row $lo $hi] tt_27_1.8 $row] \
        "rc=0 $show PASS  (worst: tt_27_1.8 tt_27_1.8_100e-6)"
    t loads-$row-max-0u    [list run_value [put_loads $row-max-0u $row $hi $lo] tt_27_1.8 $row] \
        "rc=0 $show PASS  (worst: tt_27_1.8 tt_27_1.8_0)"
    # a check that cannot run fails: the key missing from either load's result is an ERROR
    set key [dict get $spec rows $row key]
    foreach ld {0 100e-6} {
        set d [put_loads $row-nokey-$ld $row $in $in]
        rung::write_file [file join $d t lift_tran tt_27_1.8_$ld.res] "vout 4.5\nstatus ok\n"
        t loads-$row-nokey-$ld [list run_check $d tt_27_1.8 $row -unmet $none] "rc=1 ERROR*lift_tran/tt_27_1.8_$ld.res: no key $key"
    }
}

# ---- kinds of bad result
proc chk {sub args} {
    global cases none
    set rc [catch {exec tclsh [file join $::root spec check.tcl] -sim [file join $cases check $sub] \
        -tag t -points tt_27_1.8 -stamp /nonexistent -unmet $none {*}$args 2>@1} out]
    return "rc=$rc [join [lmap l [split $out \n] {expr {[regexp {PASS|FAIL|ERROR|check.tcl:} $l] ? $l : [continue]}}] { / }]"
}
t check-pass    {chk good -rows "dropout iq"} "rc=0*PASS*PASS*"
t check-value   {chk bad -rows "dropout"} "rc=1*dropout*FAIL  (worst*"
t check-missing {chk good -rows "pm"} "rc=1*pm*ERROR*missing ldo_lg*"
t check-empty   {chk empty -rows "dropout"} "rc=1*ERROR*dropout=*"
t check-simerr  {chk simerr -rows "dropout"} "rc=1*ERROR*error simulator*"
t check-unknown {chk good -rows "bogus"} "rc=1*unknown row 'bogus'*"
t check-table   {chk good -table [file join $cases check bad_table.txt]} "rc=1*check.tcl:*want 8 fields*"
t check-nokey   {
    set d [tests::scratch spec_nokey]
    rung::write_file [file join $d t ldo_dc tt_27_1.8_100e-6.res] "dropoutx 0.2\nstatus ok\n"
    run_check $d tt_27_1.8 dropout -unmet $none
} "rc=1 ERROR*no key dropout*"
# the oxide rows: a scanned transient with no device of the class is skipped, none at all is an error
t check-oxide-none {
    set d [tests::scratch spec_oxnone]
    rung::write_file [file join $d t tranx tt_27_1.8_0.res] "oxide_classes 5v\nox5v_max 3\nstatus ok\n"
    run_check $d tt_27_1.8 oxide_1v8 -unmet $none
} "rc=1 ERROR*no result holds ox1v8_max*"
t check-oxide-scan-error {
    set d [tests::scratch spec_oxerr]
    rung::write_file [file join $d t tranx tt_27_1.8_0.res] "oxide_classes 5v 1v8\nox5v_max 3\nox1v8_max 1.8\nstatus ok\n"
    rung::write_file [file join $d t trany tt_27_1.8_0.res] "oxide_classes 5v 1v8\nstatus error simulator: timestep too small\n"
    run_check $d tt_27_1.8 oxide -unmet $none
} "rc=1 ERROR*timestep too small*"
# asides: printed beside the row, never a verdict; one short line when the tag never ran it
proc aside_line {d} {
    set rc [catch {exec tclsh [file join $::root spec check.tcl] -sim $d -tag t -points "tt_27_1.8 ss_125_1.62" \
        -rows area -stamp /nonexistent -unmet $::none 2>@1} out]
    return "rc=$rc [lsearch -inline -glob [split $out \n] "  aside, area:*"]"
}
set d [tests::scratch spec_aside]
foreach pt {tt_27_1.8 ss_125_1.62} { put_row $d area 0.1 $pt }
t aside-not-run {aside_line $d} "rc=0   aside, area: not run for tag t -- planning estimate*"
rung::write_file [file join $d t area_est tt_27_1.8_0.res] "area_mm2 0.117\nstatus ok\n"
t aside-values  {aside_line $d} "rc=0   aside, area: tt_27_1.8 0.117, ss_125_1.62 not run mm2 -- planning estimate*"
# tables with a swapped min/max, an unknown sense, a missing row, a missing points line
proc bad_table {name map} {
    global root
    set fh [open [file join $root spec spec.txt]]; set t [read $fh]; close $fh
    set f [file join [tests::scratch spec_tables] $name.txt]
    set t2 [string map $map $t]
    if {$t2 eq $t} { error "bad_table $name: the edit did not apply" }
    rung::write_file $f $t2
    return $f
}
t table-swapped {chk good -rows dropout -table [bad_table swapped {"| 4.41   | 4.59    |" "| 4.59   | 4.41    |"}]} "rc=1*min 4.59 above max 4.41*"
t table-sense   {chk good -rows dropout -table [bad_table sense {"| 0.400   | >0 " "| 0.400   | pos "}]} "rc=1*sense 'pos'*"
t table-norow   {chk good -rows dropout -table [bad_table norow {"\npm " "\n#pm "}]} "rc=1*row 'pm' is missing*"
t table-nopts   {chk good -rows dropout -table [bad_table nopts {"\npoints:" "\n#points:"}]} "rc=1*no 'points:' line*"

# ---- the unmet list
set past [tests::scratch spec_unmet_past]
put_row $past dropout 0.401 tt_27_1.8
put_row $past dropout 0.401 ss_125_1.62
set inside [tests::scratch spec_unmet_inside]
put_row $inside dropout 0.35 tt_27_1.8
put_row $inside dropout 0.401 ss_125_1.62
proc ul {name} { file join $::cases check unmet $name.txt }
t unmet-listed   {run_check $past tt_27_1.8 dropout -unmet [ul dropout_tt]} "rc=0 UNMET*issue 99*"
t unmet-all      {run_check $past "tt_27_1.8 ss_125_1.62" dropout -unmet [ul dropout_all]} "rc=0 UNMET*"
t unmet-pattern  {run_check $past ss_125_1.62 dropout -unmet [ul dropout_ss]} "rc=0 UNMET*"
t unmet-newpoint {run_check $past "tt_27_1.8 ss_125_1.62" dropout -unmet [ul dropout_tt]} "rc=1 FAIL*past the limit at ss_125_1.62, where spec/unmet.txt does not list it*"
t unmet-stale    {run_check $inside "tt_27_1.8 ss_125_1.62" dropout -unmet [ul dropout_all]} "rc=1 STALE*lists dropout at tt_27_1.8 but it passes*"
t unmet-stale-pt {run_check $inside tt_27_1.8 dropout -unmet [ul dropout_tt]} "rc=1 STALE*"
t unmet-notlisted {run_check $past tt_27_1.8 dropout -unmet $none} "rc=1 FAIL*"
t unmet-error    {chk empty -rows dropout -unmet [ul dropout_all]} "rc=1*ERROR*"
foreach b {bad_row bad_issue twice bad_point} {
    t unmet-$b [list run_check $past tt_27_1.8 dropout -unmet [ul $b]] "rc=1 check.tcl: *unmet*"
}
proc release {list} {
    set rc [catch {exec tclsh [file join $::root spec unmet.tcl] -release 1 -unmet $list 2>@1} out]
    return "rc=$rc [lindex [split [regsub {\nchild process exited abnormally$} $out {}] \n] end]"
}
t release-refused {release [ul dropout_all]} "rc=1 release: REFUSED*dropout*"
t release-empty   {release $none} "rc=0 UNMET LIST (spec/unmet.txt): 0 figure(s) not yet met"
# the committed list is well formed and names rows of the table
t unmet-committed {llength [rung::unmet_read [file join $root spec unmet.txt] $spec]} {[0-9]*}
# the README shows the list as spec/unmet.tcl prints it
t unmet-readme {
    set fh [open [file join $root README.md]]; set rd [read $fh]; close $fh
    set want [exec tclsh [file join $root spec unmet.tcl]]
    expr {[string first $want $rd] >= 0}
} 1
tests::done
