#!/usr/bin/env tclsh
# tcl/rung/stamp.tcl -- one line naming the tool and PDK versions, for every report.
proc first {cmd pat} {
    if {[catch {exec {*}$cmd 2>@1} out]} { set out [string cat $out] }
    if {[regexp $pat $out m]} {return $m}
    return "?"
}
set ng  [first {ngspice -v} {ngspice-\d+}]
set mg  [first {magic --version} {\d+\.\d+\.\d+}]
set nt  [first {sh -c {echo quit | netgen -batch 2>&1 | head -5}} {Netgen \S+}]
set kl  [first {klayout -v} {KLayout \S+}]
set pdk "?"
set ni [file join $::env(PDK_ROOT) $::env(PDK) .config nodeinfo.json]
if {[file exists $ni]} {
    set fh [open $ni]; set j [read $fh]; close $fh
    regexp {"sky130_fd_pr":\s*"([0-9a-f]{7})} $j -> pdk
}
puts "tools: $ng, magic $mg, $nt, $kl, tclsh [info patchlevel]; PDK $::env(PDK) (sky130_fd_pr $pdk) at $::env(PDK_ROOT)"
