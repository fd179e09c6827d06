#!/usr/bin/env tclsh
# scripts/ldo_sch.tcl -- the LDO schematic for the options a rung::ldo call got,
# rendered from spice/ldo.sp.tpl by rung::size_ldo (the path of
# scripts/netlist.tcl), plus the two input-pair dummies the layout adds
# (nfet_g5v0d10v5 in_w/in_l, every terminal on vss; leaf ldo_inpair_w10l4).
# A 0.35 um high_po is written as res_high_po_0p35 (the class Magic extracts
# for that width; same kit model). So: layout reference = schematic +
# dummies, checked by flat LVS.
#   tclsh scripts/ldo_sch.tcl -out build/ldo_layout/ldo45_sch.spice -pass_fingers 16 -cc_um 20x20
# The subckt is ldo (ports vp vref vout vss). Options other than -out go to size_ldo.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach f {netlist design size_ldo} { source [file join $root tcl rung $f.tcl] }
set out ""; set a {}
foreach {k v} $argv { if {$k eq "-out"} { set out $v } else { lappend a $k $v } }
if {$out eq ""} { puts stderr "ldo_sch.tcl: give -out <file>"; exit 2 }
if {[catch {
    set sz [rung::size_ldo {*}$a]
    set text [rung::render ldo $sz]
    set w [dict get $sz in_w]; set l [dict get $sz in_l]
    set dum "* ---- layout dummies of the input pair (ldo_inpair_w10l4 devices 1 and 6), tied to vss\n"
    foreach i {1 2} { append dum "XMd$i vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=$w L=$l nf=1 mult=1 m=1\n" }
    # Magic extracts a 0.35 um wide high_po as its width-specific class (same model)
    set text [string map {"sky130_fd_pr__res_high_po W=0.35 " "sky130_fd_pr__res_high_po_0p35 "} $text]
    if {![regsub {\n\.ends ldo} $text "\n$dum.ends ldo" text]} { error "no '.ends ldo' in the rendered schematic" }
} err]} { puts stderr "ldo_sch.tcl: $err"; exit 2 }
rung::write_file $out "* rendered by scripts/ldo_sch.tcl ($a): spice/ldo.sp.tpl + 2 layout dummies\n$text"
puts "ldo_sch: $out"
