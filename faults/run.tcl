#!/usr/bin/env tclsh
# faults/run.tcl -- plant each schematic-level fault (faults/sch_*.tcl) in a copy of the
# netlists, run the benches its row needs, and require that the spec check FAILS that
# row on its value, while the unplanted design (tag sch, same make run) PASSES it.
#   tclsh faults/run.tcl [-points "..."] [-jobs N] [-only name]
# Prints "CAUGHT <fault>: spec <row> ..." or "MISSED <fault>: ..."; exit 1 if any missed.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root faults lib.tcl]
# unit of a row, for the message (tcl/rung/spec.tcl)
source [file join $root tcl rung spec.tcl]
proc rung::spec_show {row} {
    return [dict create show [dict get [rung::spec_read [file join $::root spec spec.txt]] rows $row show]]
}
set o [rung::opts faults/run.tcl {points "tt_27_1.8 ss_125_1.62 ff_-40_1.98" jobs 2 only "" sim build/sim} $argv]
dict with o {}
set missed 0; set lines {}
set allpoints $points
# faults/open/ would hold faults that our checks do not catch yet (none at present);
# they run only when named with -only
set files [lsort [glob [file join $root faults sch_*.tcl] [file join $root faults pex_*.tcl]]]
if {$only ne ""} { lappend files {*}[glob -nocomplain [file join $root faults open $only.tcl]] }
foreach ff $files {
    set name [file rootname [file tail $ff]]
    if {$only ne "" && $name ne $only} continue
    # defines ::f::row ::f::benches ::f::apply; optional ::f::base (sch: the schematic
    # netlists, tag sch; pex: the post-layout set build/spice_pex, tag pex) and ::f::points
    namespace eval ::f { variable base sch }
    namespace eval ::f [list source $ff]
    set base $::f::base
    set points [expr {[info exists ::f::points] ? $::f::points : $allpoints}]
    set src [file join $root build [expr {$base eq "pex" ? "spice_pex" : "spice"}]]
    set dir [file join $root build faults $name spice]
    file delete -force $dir; file mkdir $dir
    if {![llength [glob -nocomplain [file join $src *.spice]]]} {
        lappend lines "MISSED $name: no netlists in $src (make pex-sim first)"; incr missed
        namespace delete ::f; continue
    }
    foreach n [glob [file join $src *.spice]] { file copy $n $dir }
    # the unplanted design, same benches and points (run here if this make run has not yet)
    set plan0 {}
    foreach pt $points {
        lassign [split $pt _] c t v
        foreach {b loads} $::f::benches { foreach l $loads {
            if {![file exists [file join $sim $base $b ${c}_${t}_${v}_$l.res]]} {
                lappend plan0 "-bench $b -corner $c -temp $t -vin $v -load $l -tag $base -out $sim[expr {$base eq "pex" ? " -netlists $src" : ""}]"
            }
        } }
    }
    if {[catch {::f::apply $dir} err]} {
        lappend lines "MISSED $name: could not plant: $err"; incr missed
        namespace delete ::f; continue
    }
    set plan {}
    foreach pt $points {
        lassign [split $pt _] c t v
        foreach {b loads} $::f::benches { foreach l $loads {
            lappend plan "-bench $b -corner $c -temp $t -vin $v -load $l -tag fault_$name -netlists $dir -out $sim"
        } }
    }
    set pf [file join $root build faults $name plan.txt]
    rung::write_file $pf "[join [concat $plan0 $plan] \n]\n"
    catch {exec xargs -P $jobs -L 1 tclsh [file join $root bench run.tcl] < $pf >@stdout 2>@stderr}
    set frow $::f::row
    set chk [file join $root spec check.tcl]
    set rcf [catch {exec tclsh $chk -tag fault_$name -points $points -rows $frow -sim $sim -label "fault $name" 2>@1} outf]
    set rcg [catch {exec tclsh $chk -tag $base -points $points -rows $frow -sim $sim 2>@1} outg]
    set fl [lindex [lsearch -inline -all -regexp [split $outf \n] "^$frow "] 0]
    if {$rcg} {
        lappend lines "MISSED $name: the unplanted design does not pass row $frow in this run"; incr missed
    } elseif {$rcf && [regexp {FAIL  \(worst: (.*)\)} $fl -> where]} {
        regexp {(\S+)\s+FAIL  \(worst} $fl -> margin
        lappend lines "CAUGHT $name: spec $frow fails on its value (margin $margin [lindex [split [dict get [rung::spec_show $frow] show] :] 0], worst at $where); the unplanted design ($base) passes $frow"
    } else {
        lappend lines "MISSED $name: row $frow did not fail on its value: [string trim $fl]"; incr missed
    }
    puts [regsub {\nchild process exited abnormally$} $outf {}]
    namespace delete ::f
}
puts [join $lines \n]
exit [expr {$missed ? 1 : 0}]
