#!/usr/bin/env tclsh
# scripts/netlist.tcl -- render every block's schematic netlist into build/spice/
# from its template and sizing proc (the same procs rung::pump / rung::ldo use).
#   tclsh scripts/netlist.tcl [-out build/spice] [-style xcoupled]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung design.tcl]
foreach f [lsort [glob [file join $root tcl rung size_*.tcl]]] { source $f }
set o [rung::opts netlist.tcl [list out [file join $root build spice] style [rung::dget pump_style]] $argv]
file mkdir [dict get $o out]
foreach {file tpl proc args} [rung::netlist_blocks [dict get $o style]] {
    set text [rung::render $tpl [$proc {*}$args]]
    rung::write_file [file join [dict get $o out] $file.spice] "* rendered by scripts/netlist.tcl from spice/$tpl.sp.tpl ($proc $args)\n$text"
    puts "netlist: [dict get $o out]/$file.spice"
}
