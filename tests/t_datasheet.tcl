#!/usr/bin/env tclsh
# tests/t_datasheet.tcl -- the stale-datasheet check (scripts/datasheet_cmp.tcl, make
# datasheet-check): the fresh page is tests/cases/datasheet/base.md, the committed one base.md
# with one edit of tests/cases/datasheet/cases.txt (written to build/tests/datasheet/<case>/
# with the images it links): a figure just inside its tolerance passes, just past fails,
# a factor 2, a swapped sense or min/max, a missing row/table and every text change fail.
source [file join [file dirname [info script]] lib.tcl]
set d [tests::scratch datasheet]
set cmp [file join $root scripts datasheet_cmp.tcl]
set base [file join $cases datasheet base.md]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc xrc {rc} { expr {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $rc} }
# datasheet_cmp.tcl on a committed page: "rc=N <STALE lines joined by ' / '>"
proc cmp {committed {fresh ""} args} {
    global cmp base
    if {$fresh eq ""} { set fresh $base }
    set rc [xrc [catch {exec tclsh $cmp -committed $committed -fresh $fresh {*}$args 2>@1} out]]
    set m [lmap l [split $out \n] {expr {[regexp {^STALE |^datasheet_cmp.tcl:} $l] ? $l : [continue]}}]
    return "rc=$rc [join $m { / }]"
}
# base.md with old -> new applied exactly once, as build/tests/datasheet/<case>/datasheet.md
proc variant {case old new} {
    global d base
    set t [slurp $base]
    set n [regsub -all -- "***=$old" $t $new t2]
    if {$n != 1} { error "variant $case: '$old' occurs $n times in base.md" }
    set f [file join $d $case datasheet.md]
    spit $f $t2
    foreach png [regexp -all -inline {\(datasheet/[^)]+\.png\)} [slurp $base]] { spit [file join $d $case [string trim $png ()]] png }
    return $f
}
proc variant_cmp {name old new} { cmp [variant $name $old $new] }
t clean {cmp [variant clean {# lift -- datasheet} {# lift -- datasheet}]} "rc=0 "
set fh [open [file join $cases datasheet cases.txt]]; set lines [split [read $fh] \n]; close $fh
set n 0
foreach l $lines {
    if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
    lassign [subst -nocommands -novariables $l] name old new want
    t $name [list variant_cmp $name $old $new] $want
    incr n
}
t cases-read {expr {$n >= 20}} 1
# the LEF must be byte-equal; a missing or empty page is a usage error (rc 2)
spit [file join $d lef a.lef] "SIZE 1 BY 2 ;\n"; spit [file join $d lef b.lef] "SIZE 1 BY 3 ;\n"
t lef-differs {cmp [variant lef {# lift} {# lift}] "" -lef [file join $d lef a.lef] -fresh_lef [file join $d lef b.lef]} \
    "rc=1 STALE LEF *a.lef: differs from *b.lef (or one is missing)"
t lef-same {cmp [variant lef2 {# lift} {# lift}] "" -lef [file join $d lef a.lef] -fresh_lef [file join $d lef a.lef]} "rc=0 "
t no-committed {cmp [file join $d nofile.md]} "rc=2 datasheet_cmp.tcl: *nofile.md missing or empty"
spit [file join $d empty.md] ""
t empty-fresh {cmp $base [file join $d empty.md]} "rc=2 datasheet_cmp.tcl: *empty.md missing or empty"
spit [file join $d notable.md] "# lift -- datasheet\n\n## Pins\n"
t no-table {cmp $base [file join $d notable.md]} "rc=2 datasheet_cmp.tcl: *notable.md holds no result table*"
tests::done
