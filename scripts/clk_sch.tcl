#!/usr/bin/env tclsh
# scripts/clk_sch.tcl -- the clock-driver schematic for the options a rung::clkdrv
# call got: spice/clkdrv.sp.tpl rendered by rung::size_clkdrv (the path of
# scripts/netlist.tcl), unchanged. Flat LVS of the layout against it proves the
# lnet reference (leaf fingers) equals the schematic (netgen merges parallel
# fingers; the NAND pull-up W=2.404 is drawn 2.405 on the 5 nm grid, inside
# netgen's W tolerance).
#   tclsh scripts/clk_sch.tcl -out build/clk_layout/clk1_sch.spice ?-tedge 8e-9?
# The subckt is clkdrv (ports clk en phi1 phi2 vdd vss).
set root [file normalize [file join [file dirname [info script]] ..]]
foreach f {netlist design size_pump size_clkdrv} { source [file join $root tcl rung $f.tcl] }
set out ""; set a {}
foreach {k v} $argv { if {$k eq "-out"} { set out $v } else { lappend a $k $v } }
if {$out eq ""} { puts stderr "clk_sch.tcl: give -out <file>"; exit 2 }
if {[catch {
    set sz [rung::size_clkdrv {*}$a]
    set text [rung::render clkdrv $sz]
} err]} { puts stderr "clk_sch.tcl: $err"; exit 2 }
file mkdir [file dirname $out]
rung::write_file $out "* rendered by scripts/clk_sch.tcl ($a): spice/clkdrv.sp.tpl\n$text"
puts "clk_sch: $out"
