#!/usr/bin/env tclsh
# scripts/preg_sch.tcl -- the pump regulator schematic for the layout, rendered
# from spice/pumpreg.sp.tpl by rung::size_pumpreg (the path of
# scripts/netlist.tcl). The layout (rung::pumpreg) adds no dummies. A 0.35 um
# high_po is written as res_high_po_0p35 (the class Magic extracts for that
# width; same kit model). So: layout reference = schematic, checked by flat LVS.
#   tclsh scripts/preg_sch.tcl -out build/preg_layout/preg1_sch.spice
# The subckt is pumpreg (ports vp vref en vdd vss). Options other than -out go to size_pumpreg.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach f {netlist design size_pumpreg} { source [file join $root tcl rung $f.tcl] }
set out ""; set a {}
foreach {k v} $argv { if {$k eq "-out"} { set out $v } else { lappend a $k $v } }
if {$out eq ""} { puts stderr "preg_sch.tcl: give -out <file>"; exit 2 }
if {[catch {
    set sz [rung::size_pumpreg {*}$a]
    set text [rung::render pumpreg $sz]
    set text [string map {"sky130_fd_pr__res_high_po W=0.35 " "sky130_fd_pr__res_high_po_0p35 "} $text]
    if {![regexp {\n\.ends pumpreg} $text]} { error "no '.ends pumpreg' in the rendered schematic" }
} err]} { puts stderr "preg_sch.tcl: $err"; exit 2 }
rung::write_file $out "* rendered by scripts/preg_sch.tcl ($a): spice/pumpreg.sp.tpl, no layout dummies\n$text"
puts "preg_sch: $out"
