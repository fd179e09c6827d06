#!/usr/bin/env tclsh
# scripts/lyrdb_count.tcl -- count the items of a KLayout report database
# (.lyrdb, e.g. from sky130A_mr.drc) per rule category.
#   tclsh scripts/lyrdb_count.tcl <file.lyrdb> ?-report <out.txt>? ?-title <text>?
# Prints "total N" and one "count rule" line per violated rule; writes the
# same (with a tool stamp) to -report. Exit 0 if no items, 1 if items,
# 2 if the file is missing or is not a report database (a crashed run must
# not pass as clean).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
proc usage {msg} { puts stderr "lyrdb_count: $msg\nusage: tclsh scripts/lyrdb_count.tcl <file.lyrdb> ?-report out.txt? ?-title text?"; exit 2 }
if {[llength $argv] < 1} { usage "no .lyrdb given" }
set file [lindex $argv 0]
if {[catch {rung::opts lyrdb_count {report "" title ""} {*}[lrange $argv 1 end]} o]} { usage $o }
if {![file readable $file]} { usage "cannot read '$file'" }
set fh [open $file]; set xml [read $fh]; close $fh
if {![regexp {<report-database>} $xml] || ![regexp {</report-database>\s*$} $xml]} {
    usage "'$file' is not a complete KLayout report database"
}
# rule names as declared (the description carries the rule text)
set desc {}
foreach {- name d} [regexp -all -inline {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $xml] {
    dict set desc $name $d
}
set per {}; set total 0
set items [regexp -all -inline {<item>.*?</item>} $xml]
foreach it $items {
    if {![regexp {<category>([^<]*)</category>} $it -> cat]} { set cat "?" }
    set cat [string trim $cat "'\""]
    # nested categories are written as 'outer'.'inner'; keep the innermost
    set cat [lindex [split [string map {'.' \x01} $cat] \x01] end]
    dict incr per $cat
    incr total
}
set lines [list "total $total"]
foreach k [lsort [dict keys $per]] {
    set d [expr {[dict exists $desc $k] ? [dict get $desc $k] : $k}]
    lappend lines [format "%6d  %s" [dict get $per $k] $d]
}
puts "DRC klayout [file tail $file]: $total items ([dict size $per] rules)"
foreach l [lrange $lines 1 end] { puts "  $l" }
if {[dict get $o report] ne ""} {
    set stamp [exec tclsh [file join $root tcl rung stamp.tcl]]
    file mkdir [file dirname [dict get $o report]]
    set fh [open [dict get $o report] w]
    puts $fh "# KLayout DRC [dict get $o title] ($file)"
    puts $fh "# $stamp"
    puts $fh [join $lines \n]
    close $fh
}
exit [expr {$total > 0}]
