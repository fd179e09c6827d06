#!/usr/bin/env tclsh
# scripts/pex_netlists.tcl -- the post-layout netlist set: build/spice with a block's
# schematic subckt replaced by its extracted layout (Magic C extraction, flat), wrapped
# so that benches and lift instantiate it under the schematic's name and port order.
#   tclsh scripts/pex_netlists.tcl -block pump_xcoupled -cell cp5 [-out build/spice_pex]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
set o [rung::opts pex_netlists.tcl [list block pump_xcoupled cell cp5 out [file join $root build spice_pex] \
        sch [file join $root build spice] pex ""] $argv]
dict with o {}
if {$pex eq ""} {set pex [file join $root build pex $cell ${cell}_pex_c.spice]}
foreach f [list $pex [file join $sch $block.spice]] {
    if {![file exists $f]} {puts stderr "pex_netlists.tcl: $f not found (make netlist / make pex CELL=$cell)"; exit 1}
}
proc ports {text name} {
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> p]} {return -code error "no .subckt $name"}
    return [lmap t $p {expr {[string match *=* $t] ? [continue] : $t}}]
}
set fh [open $pex]; set ptxt [read $fh]; close $fh
set fh [open [file join $sch $block.spice]]; set stxt [read $fh]; close $fh
set sp [ports $stxt $block]; set lp [ports $ptxt $cell]
if {[lsort $sp] ne [lsort $lp]} {
    puts stderr "pex_netlists.tcl: ports differ: schematic $block {$sp}, layout $cell {$lp}"; exit 1
}
file delete -force $out; file mkdir $out
foreach f [glob -directory $sch *.spice] { file copy $f $out }
set w "* post-layout $block: Magic extraction of $cell ($pex)\n$ptxt\n"
append w ".subckt $block $sp\nXpex $lp $cell\n.ends $block\n"
rung::write_file [file join $out $block.spice] $w
puts "pex_netlists: $out/$block.spice = extracted $cell ([regexp -all -line {^C} $ptxt] parasitic caps)"
