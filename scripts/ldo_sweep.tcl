#!/usr/bin/env tclsh
# scripts/ldo_sweep.tcl -- runs cases of tests/cases/ldo_sweep.txt:
#   tclsh scripts/ldo_sweep.tcl ?-file f? ?-only {name ...}?
# ok  cases: build (scripts/build_ldo.tcl with LDO_ARGS), make drc, make lvs-layout
#            (lnet reference), make lvs FLAT=1 against spice/ldo.sp.tpl rendered by
#            rung::size_ldo with the case's options (dummies included, as simulated).
# bad cases: the build must fail with the expected text and write no .mag/.spice.
# Prints one line per check; exits 1 if any check fails.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach f {netlist design size_ldo} { source [file join $root tcl rung $f.tcl] }
set file tests/cases/ldo_sweep.txt; set only {}
foreach {k v} $argv {
    switch -- $k { -file {set file $v} -only {set only $v} default {puts stderr "ldo_sweep.tcl: unknown option $k"; exit 2} }
}
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc]
set fh [open $file]; set lines [split [read $fh] \n]; close $fh
set fail 0; set n 0
proc run {args} { set rc [catch {exec {*}$args 2>@1} out]; return [list $rc $out] }
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set kind [lindex $line 0]; set name [lindex $line 1]
    if {[llength $only] && $name ni $only} continue
    incr n
    set t0 [clock milliseconds]
    set mag build/mag/$name.mag; set sp build/spice_layout/$name.spice
    file delete -force $mag $sp
    if {$kind eq "bad"} {
        set exp [lindex $line 2]; set opts [lrange $line 3 end]
        set ::env(LDO_ARGS) [list $name {*}$opts]
        lassign [run {*}$magic scripts/build_ldo.tcl < /dev/null] rc out
        if {$rc == 0} { puts "FAIL $name: bad options accepted"; incr fail; continue }
        if {[string first $exp $out] < 0} { puts "FAIL $name: message lacks '$exp': [lindex [split [string trim $out] \n] end]"; incr fail; continue }
        if {[file exists $mag] || [file exists $sp]} { puts "FAIL $name: refused but wrote a file"; incr fail; continue }
        set msg [lindex [regexp -inline -line {build_ldo.tcl: .*} $out] 0]
        puts "ok   $name refused: $msg"
        continue
    }
    set opts [lrange $line 2 end]
    set ::env(LDO_ARGS) [list $name {*}$opts]
    lassign [run {*}$magic scripts/build_ldo.tcl < /dev/null] rc out
    if {$rc != 0 || ![file exists $mag]} { puts "FAIL $name: build: [lindex [split [string trim $out] \n] end]"; incr fail; continue }
    set info [lindex [regexp -inline -line {^ldo .*} $out] 0]
    regexp {size_um \{([^\}]*)\} area_mm2 (\S+) insts (\d+)} $info -> sz area ni
    set res {}
    lassign [run make --no-print-directory drc CELL=$name] rc out
    if {$rc} { lappend res "DRC FAIL" } else { lappend res "DRC 0/0" }
    lassign [run make --no-print-directory lvs-layout CELL=$name] rc out
    if {$rc} { lappend res "LVS(lnet) FAIL" } else { lappend res "LVS(lnet) clean" }
    set rc [catch {rung::write_file build/ldo_layout/${name}_sch.spice \
        "* rendered by scripts/ldo_sweep.tcl ($opts)\n[rung::render ldo [rung::size_ldo {*}$opts]]"} out]
    if {!$rc} { lassign [run make --no-print-directory lvs CELL=$name FLAT=1 REF=build/ldo_layout/${name}_sch.spice REFCELL=ldo] rc out }
    if {$rc} { lappend res "LVS(sch) FAIL" } else { lappend res "LVS(sch) clean" }
    set bad [expr {[string first FAIL $res] >= 0}]
    if {$bad} { incr fail }
    puts "[expr {$bad ? {FAIL} : {ok  }}] $name ($opts): $sz um, $area mm2, $ni leaves: [join $res {, }] ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
}
puts "ldo_sweep: $n cases, $fail failed"
exit [expr {$fail ? 1 : 0}]
