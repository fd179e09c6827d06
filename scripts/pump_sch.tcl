#!/usr/bin/env tclsh
# scripts/pump_sch.tcl -- the pump's schematic netlist for the same options a
# rung::pump call got, rendered from spice/pump_<style>.sp.tpl by
# rung::size_pump (the same path as scripts/netlist.tcl), so the layout can be
# compared with the schematic itself and not only with its lnet reference:
#   tclsh scripts/pump_sch.tcl -out build/pump_layout/cp5_sch.spice -style xcoupled -stages 5 -cap_um 40x40 -clk twophase
# The subckt is pump_<style> (ports vin phi1 phi2 vp vss).
set root [file normalize [file join [file dirname [info script]] ..]]
foreach f {netlist design size_pump} { source [file join $root tcl rung $f.tcl] }
set out ""; set a {}
foreach {k v} $argv { if {$k eq "-out"} { set out $v } else { lappend a $k $v } }
if {$out eq ""} { puts stderr "pump_sch.tcl: give -out <file>"; exit 2 }
set style xcoupled
foreach {k v} $a { if {$k eq "-style"} { set style $v } }
if {[catch {rung::render pump_$style [rung::size_pump {*}$a]} text]} { puts stderr "pump_sch.tcl: $text"; exit 2 }
rung::write_file $out "* rendered by scripts/pump_sch.tcl ($a)\n$text"
puts "pump_sch: $out"
