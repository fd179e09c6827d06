#!/usr/bin/env tclsh
# spec/unmet.tcl -- print spec/unmet.txt, the one list of figures not yet met, with each row's
# limit from spec/spec.txt. `make`, `make test` and `make sim` end with it.
#   tclsh spec/unmet.tcl [-release 1] [-unmet spec/unmet.txt] [-table spec/spec.txt]
# -release 1: exit 1, naming the rows, while the list holds any (make release).
# Exit 2 on a malformed list.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung spec.tcl]
if {[catch {rung::opts unmet.tcl [list release 0 unmet [file join $root spec unmet.txt] \
        table [file join $root spec spec.txt]] $argv} o]} { puts stderr "unmet.tcl: $o"; exit 2 }
dict with o {}
if {[catch {rung::unmet_read $unmet [rung::spec_read $table]} list]} { puts stderr "unmet.tcl: $list"; exit 2 }
set spec [rung::spec_read $table]
puts "UNMET LIST (spec/unmet.txt): [llength $list] figure(s) not yet met"
if {[llength $list]} {
    puts [format "  %-10s %-16s %-22s %-7s %s" row "ours (brief)" measured issue where]
}
foreach u $list {
    set r [dict get $spec rows [dict get $u row]]
    puts [format "  %-10s %-16s %-22s %-7s %s" [dict get $u row] "[rung::spec_limit_text $r]" \
        [dict get $u measured] "#[dict get $u issue]" [dict get $u where]]
    puts "             brief: [dict get $r brief]; cause: [dict get $u cause]"
}
if {$release && [llength $list]} {
    puts "release: REFUSED while spec/unmet.txt holds [llength $list] row(s): [join [lmap u $list {dict get $u row}] {, }]"
    exit 1
}
exit 0
