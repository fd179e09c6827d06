#!/usr/bin/env tclsh
# scripts/bgr_sch.tcl -- the bandgap schematic for the layout (rung::bgr),
# rendered from spice/bgr.sp.tpl by rung::size_bgr (the path of
# scripts/netlist.tcl). The layout adds no dummies. Two textual
# substitutions, which the lead should fold into the template:
#   1. Rf `res_high_po W=0.35` is written res_high_po_0p35, the class Magic
#      extracts for that width (same kit model; as scripts/ldo_sch.tcl).
#   2. The cap_mim_m3_2 ends of Cf2 are swapped (XCf2 vss vref): Cf1 and Cf2
#      are stacked on one footprint, the shared met4 is c0 of the m3_1 and c1
#      of the m3_2, so (vref, vss) for both cannot be built; netgen does not
#      permute MiM terminals. Electrically the same (vref-vss either way).
#   tclsh scripts/bgr_sch.tcl -out build/bgr_layout/bgr1_sch.spice
# The subckt is bgr (ports vdd vref vss). Options other than -out go to size_bgr.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach f {netlist design size_bgr} { source [file join $root tcl rung $f.tcl] }
set out ""; set a {}
foreach {k v} $argv { if {$k eq "-out"} { set out $v } else { lappend a $k $v } }
if {$out eq ""} { puts stderr "bgr_sch.tcl: give -out <file>"; exit 2 }
if {[catch {
    set sz [rung::size_bgr {*}$a]
    set text [rung::render bgr $sz]
    set n0 [regsub -all {sky130_fd_pr__res_high_po W=0\.35 } $text "sky130_fd_pr__res_high_po_0p35 " text]
    set n1 [regsub {\nXCf2 vref vss sky130_fd_pr__cap_mim_m3_2} $text "\nXCf2 vss vref sky130_fd_pr__cap_mim_m3_2" text]
    if {$n0 != 1 || $n1 != 1} { error "template changed: res_high_po W=0.35 found $n0 times, XCf2 vref vss $n1 times" }
} err]} { puts stderr "bgr_sch.tcl: $err"; exit 2 }
rung::write_file $out "* rendered by scripts/bgr_sch.tcl ($a): spice/bgr.sp.tpl (Rf class, Cf2 ends swapped)\n$text"
puts "bgr_sch: $out"
