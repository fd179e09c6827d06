#!/usr/bin/env tclsh
# tests/t_rail.tcl -- the rail compare (scripts/rail_compare.tcl) as a gate. tests/cases/rail/
# holds real results (bench/run.tcl on the schematic set, the benches of this change; run under
# the tags h2 / h2rail, filed under the default ones): lift_tran at 0 and 100e-6 in
# sch/lift_tran/, pctl_rail in rail/pctl_rail/, at tt_27_1.8, ss_125_1.62, ff_-40_1.98 and
# sf_-40_1.62. The real pair must PASS at every point. Variants written here from those files
# (build/tests/rail/c<k>/; only the real results are committed), at tt_27_1.8, must FAIL: each
# compared quantity just past its tolerance on each side (and PASS just inside), a factor 2 and
# 0.5, a swapped edge or sign, min taken for max, a removed result file, a garbled value or
# line, a status error, a bench that -run 1 cannot run; refused options exit 2. The tolerances
# are pinned here: a looser one in the script fails the just-past cases. ~1 s in all (no
# simulation).
source [file join [file dirname [info script]] lib.tcl]
set d [tests::scratch rail]
set src [file join $cases rail]
set pt tt_27_1.8
# the tolerances of scripts/rail_compare.tcl
set FAC 1.3
set REL 0.20
set ABS 3e-3
set allpts "tt_27_1.8 ss_125_1.62 ff_-40_1.98 sf_-40_1.62"
# the fixture files by role: L0 / L1 lift_tran at 0 / 100e-6, R pctl_rail
proc rel {role} {
    global pt
    switch $role {
        L0 { return [file join sch lift_tran ${pt}_0.res] }
        L1 { return [file join sch lift_tran ${pt}_100e-6.res] }
        R  { return [file join rail pctl_rail ${pt}_0.res] }
    }
}
# a key of a committed fixture
proc val {role k} {
    global src
    set fh [open [file join $src [rel $role]]]; set txt [read $fh]; close $fh
    if {![regexp -line "^$k\\s+(\\S+)\\s*$" $txt -> v]} { error "fixture [rel $role]: no key $k" }
    return $v
}
# a case: the committed tree copied to build/tests/rail/<name>, then edits, each one of
#   {set ROLE key value}   replace the value of an existing key (an error if it has none)
#   {del ROLE key}         remove the key's line
#   {add ROLE text}        append a line
#   {text ROLE text}       replace the whole file
#   {rm ROLE}              remove the file
set ncase 0
proc case {edits} {
    global d src ncase
    set c [file join $d c[incr ncase]]
    file copy $src $c
    foreach e $edits {
        lassign $e op role a b
        set f [file join $c [rel $role]]
        if {$op eq "rm"} { file delete $f; continue }
        set fh [open $f]; set txt [read $fh]; close $fh
        switch $op {
            set  { if {![regsub -line "^$a\\s+.*$" $txt "$a $b" txt]} { error "case: [rel $role] has no key $a" } }
            del  { if {![regsub -line "^$a\\s+.*\n" $txt "" txt]} { error "case: [rel $role] has no key $a" } }
            add  { append txt "$a\n" }
            text { set txt $a }
            default { error "case: unknown edit '$op'" }
        }
        set fh [open $f w]; puts -nonewline $fh $txt; close $fh
    }
    return $c
}
# rail_compare on a folder: "rc=N <sorted unique quantities that FAIL>" (+ MISSING if any)
proc rc {dir args} {
    global root pt
    set rc [catch {exec tclsh [file join $root scripts rail_compare.tcl] -sim $dir -points $pt {*}$args 2>@1} out opt]
    if {$rc} { set rc [expr {[lindex [dict get $opt -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opt -errorcode] 2] : "?"}] }
    set q {}
    foreach l [split $out \n] {
        if {[regexp {^FAIL (\S+)\s+\S+\s+(MISSING)?} $l -> n m]} { lappend q $n; if {$m ne ""} {lappend q MISSING} }
    }
    return [string trim "rc=$rc [lsort -unique $q]"]
}
proc f {x} { format %.9g $x }
# the figures of the committed pair at tt_27_1.8
set r1 [expr {[val R vout_hf_100u] + [val R vout_pp_5u]}];  set l1 [val L1 ripple_pp]
set r0 [val R vout_pp_5u];    set l0 [val L0 ripple_pp]
set relR [expr {[val R vout_max_release] - [val R vout_100u]}]
set relL [expr {[val L1 vout_peak_rel] - [val L1 vout]}]
set suR  [expr {[val R vout_peak_startup] - [val R vout]}]
set suL  [expr {[val L0 vout_peak_su] - [val L0 vout]}]
set vo1 [val L1 vout]; set vo0 [val L0 vout]

# ---- the real pair
t real-tt      {rc $src} "rc=0"
t real-all     {rc $src -points $allpts} "rc=0"
t real-lines   {regexp -all -line {^PASS } [exec tclsh [file join $root scripts rail_compare.tcl] -sim $src -points $allpts]} 16
t real-checks  {regexp -inline -line {^CHECKS .*} [exec tclsh [file join $root scripts rail_compare.tcl] -sim $src -points $allpts]} "{CHECKS rail-compare: 16 passed, 0 failed}"
# the part of the overshoot row no bench here checks is named, not passed: the start-up peak
# under 100 uA sets vout_peak@100e-6 at ss 125 C; the release peak at tt
t info-ss {regexp -inline -line {^info overshoot\s+ss_125_1.62 .*NOT compared.*} [exec tclsh [file join $root scripts rail_compare.tcl] -sim $src -points ss_125_1.62]} "{info overshoot*4.70540 V: the start-up peak under 100 uA*NOT compared*}"
t info-tt {regexp -inline -line {^info overshoot.*} [exec tclsh [file join $root scripts rail_compare.tcl] -sim $src]} "{info overshoot*4.54165 V: the release peak (compared: release)}"
# the committed pair's own margins at every point: at most half the tolerance (in log for the
# factors), else the tolerance table of the script is out of date
t margins {
    set m {}
    foreach p $allpts {
        set pt $p
        set a [val L1 ripple_pp]; set b [expr {[val R vout_hf_100u] + [val R vout_pp_5u]}]
        if {max($a/$b, $b/$a) > sqrt($FAC)} { lappend m ripple_100u@$p }
        set a [val L0 ripple_pp]; set b [val R vout_pp_5u]
        if {max($a/$b, $b/$a) > sqrt($FAC)} { lappend m ripple_0@$p }
        set a [expr {[val L1 vout_peak_rel] - [val L1 vout]}]; set b [expr {[val R vout_max_release] - [val R vout_100u]}]
        if {abs($a-$b)/abs($b) > $REL/2} { lappend m release@$p }
        set a [expr {[val L0 vout_peak_su] - [val L0 vout]}]; set b [expr {[val R vout_peak_startup] - [val R vout]}]
        if {abs($a-$b) > $ABS/2} { lappend m startup@$p }
    }
    set pt tt_27_1.8
    set m
} ""

# ---- just past each tolerance, each side (FAIL), and just inside (PASS); the lift_tran figure moves
foreach {q role key ref} [list ripple_100u L1 ripple_pp $r1 ripple_0 L0 ripple_pp $r0] {
    t $q-above-fail  [list rc [case [list [list set $role $key [f [expr {$ref*$FAC*1.02}]]]]]] "rc=1 $q"
    t $q-above-pass  [list rc [case [list [list set $role $key [f [expr {$ref*$FAC*0.98}]]]]]] "rc=0"
    t $q-below-fail  [list rc [case [list [list set $role $key [f [expr {$ref/$FAC/1.02}]]]]]] "rc=1 $q"
    t $q-below-pass  [list rc [case [list [list set $role $key [f [expr {$ref/$FAC*1.02}]]]]]] "rc=0"
    t $q-x2          [list rc [case [list [list set $role $key [f [expr {[val $role $key]*2}]]]]]] "rc=1 $q"
    t $q-x0.5        [list rc [case [list [list set $role $key [f [expr {[val $role $key]*0.5}]]]]]] "rc=1 $q"
    t $q-negative    [list rc [case [list [list set $role $key [f [expr {-[val $role $key]}]]]]]] "rc=1 $q"
    t $q-zero        [list rc [case [list [list set $role $key 0]]]] "rc=1 $q"
}
# the pctl_rail side x2 / x0.5: its clock-rate ripple at 100 uA, its 5 uA pp (both quantities)
t ripple_100u-rail-x2   [list rc [case [list [list set R vout_hf_100u [f [expr {2*$r1 - $r0}]]]]]] "rc=1 ripple_100u"
t ripple_100u-rail-x0.5 [list rc [case [list [list set R vout_hf_100u [f [expr {0.5*$r1 - $r0}]]]]]] "rc=1 ripple_100u"
t ripple_0-rail-x2      [list rc [case [list [list set R vout_pp_5u [f [expr {2*$r0}]]]]]] "rc=1 ripple_0 ripple_100u"
# the plain 100 uA pp of pctl_rail (38-40 us, settling) in place of its clock-rate part: the
# pairing the script does not use (ratio 0.79 at tt, 0.06 at sf) would be caught here too
t ripple_100u-plain-pp  [list rc [case [list [list set R vout_hf_100u [val R vout_pp_100u]]]]] "rc=1 ripple_100u"
# release (rel) and startup (abs): the peak moves, the settled base stays
foreach {q role key base ref below above} [list \
        release L1 vout_peak_rel $vo1 $relR [expr {$relR*(1-$REL*1.04)}] [expr {$relR*(1+$REL*1.04)}] \
        startup L0 vout_peak_su  $vo0 $suR  [expr {$suR-$ABS*1.04}]      [expr {$suR+$ABS*1.04}]] {
    set din [expr {$q eq "release" ? $relR*$REL*0.96 : $ABS*0.96}]
    t $q-above-fail  [list rc [case [list [list set $role $key [f [expr {$base+$above}]]]]]] "rc=1 $q"
    t $q-above-pass  [list rc [case [list [list set $role $key [f [expr {$base+$ref+$din}]]]]]] "rc=0"
    t $q-below-fail  [list rc [case [list [list set $role $key [f [expr {$base+$below}]]]]]] "rc=1 $q"
    t $q-below-pass  [list rc [case [list [list set $role $key [f [expr {$base+$ref-$din}]]]]]] "rc=0"
}
foreach {q role key base own} [list release L1 vout_peak_rel $vo1 $relL  startup L0 vout_peak_su $vo0 $suL] {
    t $q-x2          [list rc [case [list [list set $role $key [f [expr {$base+2*$own}]]]]]] "rc=1 $q"
    t $q-x0.5        [list rc [case [list [list set $role $key [f [expr {$base+0.5*$own}]]]]]] "rc=1 $q"
    t $q-sign        [list rc [case [list [list set $role $key [f [expr {$base-$own}]]]]]] "rc=1 $q"
}
# the pctl_rail side x2 / x0.5 (its peak moves)
t release-rail-x2    [list rc [case [list [list set R vout_max_release [f [expr {[val R vout_100u]+2*$relR}]]]]]] "rc=1 release"
t release-rail-x0.5  [list rc [case [list [list set R vout_max_release [f [expr {[val R vout_100u]+0.5*$relR}]]]]]] "rc=1 release"
t startup-rail-x2    [list rc [case [list [list set R vout_peak_startup [f [expr {[val R vout]+2*$suR}]]]]]] "rc=1 startup"
# a swapped edge: pctl_rail's step-up minimum (30-40 us) in place of its release maximum;
# lift_tran's settled-window minimum (vout - ripple_pp/2) in place of its release peak
t release-swapped-rail [list rc [case [list [list set R vout_max_release [val R vout_min_step]]]]] "rc=1 release"
t release-swapped-lift [list rc [case [list [list set L1 vout_peak_rel [f [expr {$vo1 - [val L1 ripple_pp]/2}]]]]]] "rc=1 release"
# min for max: the settled vout in place of a peak
t startup-min-for-max-lift [list rc [case [list [list set L0 vout_peak_su $vo0]]]] "rc=1 startup"
t startup-min-for-max-rail [list rc [case [list [list set R vout_peak_startup [val R vout]]]]] "rc=1 startup"
t release-min-for-max-lift [list rc [case [list [list set L1 vout_peak_rel $vo1]]]] "rc=1 release"
t release-min-for-max-rail [list rc [case [list [list set R vout_max_release [val R vout_100u]]]]] "rc=1 release"
# the start-up peak of the 100 uA run taken for the release peak
t release-su-for-rel       [list rc [case [list [list set L1 vout_peak_rel [val L1 vout_peak_su]]]]] "rc=1 release"

# ---- inputs removed or garbled: MISSING, never a pass
t rm-lift0   [list rc [case {{rm L0}}]] "rc=1 MISSING ripple_0 startup"
t rm-lift100 [list rc [case {{rm L1}}]] "rc=1 MISSING release ripple_100u"
t rm-rail    [list rc [case {{rm R}}]]  "rc=1 MISSING release ripple_0 ripple_100u startup"
t no-point   {rc $src -points ff_-40_2.5} "rc=1 MISSING release ripple_0 ripple_100u startup"
t wrong-tag  {rc $src -rail_tag sch} "rc=1 MISSING release ripple_0 ripple_100u startup"
t garbled-value  [list rc [case [list [list set L1 ripple_pp "[val L1 ripple_pp]x"]]]] "rc=1 MISSING ripple_100u"
t garbled-nan    [list rc [case [list [list set R vout_pp_5u nan]]]] "rc=1 MISSING ripple_0 ripple_100u"
t garbled-inf    [list rc [case [list [list set L0 vout_peak_su inf]]]] "rc=1 MISSING startup"
t garbled-huge   [list rc [case [list [list set R vout_100u 1e400]]]] "rc=1 MISSING release"
t key-absent-hf  [list rc [case {{del R vout_hf_100u}}]] "rc=1 MISSING ripple_100u"
t key-absent     [list rc [case {{del R vout_100u}}]] "rc=1 MISSING release"
t key-absent-rel [list rc [case {{del L1 vout_peak_rel}}]] "rc=1 MISSING release"
t unparsed-line  [list rc [case {{add L0 "ripple_pp"}}]] "rc=1 MISSING ripple_0 startup"
t key-twice      [list rc [case [list [list add R "vout_peak [val R vout_peak]"]]]] "rc=1 MISSING release ripple_0 ripple_100u startup"
t status-error   [list rc [case {{set R status "error simulator: Timestep too small"}}]] "rc=1 MISSING release ripple_0 ripple_100u startup"
t no-status      [list rc [case {{del L1 status}}]] "rc=1 MISSING release ripple_100u"
t empty-file     [list rc [case {{text L0 ""}}]] "rc=1 MISSING ripple_0 startup"
# -run 1 runs what is missing (here the pctl_rail result of an older bench, without
# vout_hf_100u): its plan holds that one line (run-plan); a bench that cannot run (no
# netlists) gives a 'FAIL bench-run' line and exit 1 (run-fails)
set crun [case {{del R vout_hf_100u}}]
t run-fails  {rc $crun -run 1 -jobs 1 -netlists [file join $d no_netlists]} "rc=1 MISSING bench-run ripple_100u"
t run-plan   {
    set fh [open [file join $crun rail rail_compare_plan.txt]]; set p [string trim [read $fh]]; close $fh
    regsub -all {\S+/} $p {} p
    set p
} "-bench pctl_rail -corner tt -temp 27 -vin 1.8 -load 0 -tag rail -netlists no_netlists -out c*"
# refused options (exit 2, nothing compared)
t bad-option  {rc $src -fingers 4} "rc=2"
t bad-run     {rc $src -run 2} "rc=2"
t bad-jobs    {rc $src -jobs 0} "rc=2"
t bad-point   {rc $src -points tt_27} "rc=2"
t no-points   {rc $src -points ""} "rc=2"
tests::done
