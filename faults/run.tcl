#!/usr/bin/env tclsh
# faults/run.tcl -- plant each schematic-level fault (faults/sch_*.tcl) in a copy of the
# netlists, run the benches its row needs, and require that the spec check FAILS that
# row on its value, while the unplanted design (tag sch, same make run) PASSES it.
#   tclsh faults/run.tcl [-points "..."] [-jobs N] [-only name] [-sim build/sim]
#        [-files "path ..."]   run these fault files instead of faults/sch_*.tcl faults/pex_*.tcl
#                              (tests/t_faults.tcl: the null and the broken fault of tests/cases/faults/)
#        [-work build/faults]  where the planted copies go (<work>/<fault>/spice)
#        [-netlists DIR]       the unplanted netlists (default build/spice for base sch,
#                              build/spice_pex for base pex)
# Prints "CAUGHT <fault>: spec <row> ..." or "MISSED <fault>: ..."; exit 1 if any missed.
# Progress (tcl/rung/runs.tcl): "faults k/N done: <fault> CAUGHT|MISSED" per fault and
# "fault <name>: bench k/N done: ..." per bench run (make faults shows these lines).
# CAUGHT needs all of: the planted copies differ from the unplanted netlists; the unplanted
# design's row line says PASS (and check.tcl exits 0); the faulted row line says
# "FAIL  (worst: ...)", i.e. it failed on its VALUE (check.tcl exits 1). A row that fails
# because a result is missing or errored ("FAIL (missing ...)") is MISSED, and the fault's
# results of an earlier run are deleted first, so a stale .res cannot stand in for them.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root faults lib.tcl]
source [file join $root tcl rung runs.tcl]
fconfigure stdout -buffering line
# unit of a row, for the message (tcl/rung/spec.tcl)
source [file join $root tcl rung spec.tcl]
proc rung::spec_show {row} {
    return [dict create show [dict get [rung::spec_read [file join $::root spec spec.txt]] rows $row show]]
}
set o [rung::opts faults/run.tcl {points "tt_27_1.8 ss_125_1.62 ff_-40_1.98" jobs 2 only "" sim build/sim
        files "" netlists "" work build/faults} $argv]
dict with o {}
set sim [file normalize $sim]
set work [file normalize $work]
set missed 0; set lines {}
set allpoints $points
# faults/open/ would hold faults that our checks do not catch yet (none at present);
# they run only when named with -only
if {[llength $files]} {
    set files [lmap f $files {file normalize $f}]
    foreach f $files { if {![file exists $f]} {puts stderr "faults/run.tcl: -files: no file $f"; exit 2} }
} else {
    set files [lsort [glob [file join $root faults sch_*.tcl] [file join $root faults pex_*.tcl]]]
    if {$only ne ""} { lappend files {*}[glob -nocomplain [file join $root faults open $only.tcl]] }
}
if {$only ne ""} { set files [lmap ff $files {expr {[file rootname [file tail $ff]] eq $only ? $ff : [continue]}}] }
# one progress line per fault, with its verdict (the last line of $lines)
set nfaults [llength $files]; set kf 0
proc fault_done {name} { global kf nfaults lines; rung::progress faults [incr kf] $nfaults "$name [lindex [lindex $lines end] 0]" }
foreach ff $files {
    set name [file rootname [file tail $ff]]
    # defines ::f::row ::f::benches ::f::apply; optional ::f::base (sch: the schematic
    # netlists, tag sch; pex: the post-layout set build/spice_pex, tag pex) and ::f::points
    namespace eval ::f { variable base sch }
    namespace eval ::f [list source $ff]
    set base $::f::base
    set points [expr {[info exists ::f::points] ? $::f::points : $allpoints}]
    set src [expr {$netlists ne "" ? [file normalize $netlists] : [file join $root build [expr {$base eq "pex" ? "spice_pex" : "spice"}]]}]
    set dir [file join $work $name spice]
    file delete -force $dir; file mkdir $dir
    if {![llength [glob -nocomplain [file join $src *.spice]]]} {
        lappend lines "MISSED $name: no netlists in $src (make pex-sim first)"; incr missed
        namespace delete ::f; fault_done $name; continue
    }
    foreach n [glob [file join $src *.spice]] { file copy $n $dir }
    # the unplanted design, same benches and points (run here if this make run has not yet)
    set plan0 {}
    foreach pt $points {
        lassign [split $pt _] c t v
        foreach {b loads} $::f::benches { foreach l $loads {
            if {![file exists [file join $sim $base $b ${c}_${t}_${v}_$l.res]]} {
                lappend plan0 "-bench $b -corner $c -temp $t -vin $v -load $l -tag $base -out $sim -netlists $src"
            }
        } }
    }
    if {[catch {::f::apply $dir} err]} {
        lappend lines "MISSED $name: could not plant: $err"; incr missed
        namespace delete ::f; fault_done $name; continue
    }
    # a fault whose copies are byte-identical to the unplanted netlists planted nothing
    set changed 0
    foreach n [glob -nocomplain [file join $src *.spice]] {
        set c [file join $dir [file tail $n]]
        if {![file exists $c] || [fault::slurp $c] ne [fault::slurp $n]} { incr changed }
    }
    if {[llength [glob -nocomplain [file join $dir *.spice]]] != [llength [glob -nocomplain [file join $src *.spice]]]} { incr changed }
    if {!$changed} {
        lappend lines "MISSED $name: planted nothing (every netlist copy equals $src)"; incr missed
        namespace delete ::f; fault_done $name; continue
    }
    # the fault's own results: from this run only
    file delete -force [file join $sim fault_$name]
    set plan {}
    foreach pt $points {
        lassign [split $pt _] c t v
        foreach {b loads} $::f::benches { foreach l $loads {
            lappend plan "-bench $b -corner $c -temp $t -vin $v -load $l -tag fault_$name -netlists $dir -out $sim"
        } }
    }
    set pf [file join $work $name plan.txt]
    rung::write_file $pf "[join [concat $plan0 $plan] \n]\n"
    rung::run_plan [concat $plan0 $plan] [list tclsh [file join $root bench run.tcl]] $jobs "fault $name: bench"
    set frow $::f::row
    set chk [file join $root spec check.tcl]
    set rcf [catch {exec tclsh $chk -tag fault_$name -points $points -rows $frow -sim $sim -label "fault $name" 2>@1} outf]
    set rcg [catch {exec tclsh $chk -tag $base -points $points -rows $frow -sim $sim 2>@1} outg]
    set fl [lindex [lsearch -inline -all -regexp [split $outf \n] "^$frow "] 0]
    set gl [lindex [lsearch -inline -all -regexp [split $outg \n] "^$frow "] 0]
    if {$rcg || ![regexp {\sPASS  \(worst: } $gl]} {
        lappend lines "MISSED $name: the unplanted design does not pass row $frow in this run: [string trim $gl]"; incr missed
    } elseif {$rcf && [regexp {\sFAIL  \(worst: (.*)\)} $fl -> where]} {
        regexp {(\S+)\s+FAIL  \(worst} $fl -> margin
        lappend lines "CAUGHT $name: spec $frow fails on its value (margin $margin [lindex [split [dict get [rung::spec_show $frow] show] :] 0], worst at $where); the unplanted design ($base) passes $frow"
    } else {
        lappend lines "MISSED $name: row $frow did not fail on its value: [string trim $fl]"; incr missed
    }
    puts [regsub {\nchild process exited abnormally$} $outf {}]
    namespace delete ::f
    fault_done $name
}
puts [join $lines \n]
exit [expr {$missed ? 1 : 0}]
