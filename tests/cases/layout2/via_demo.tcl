# tests/cases/layout2/via_demo.tcl -- every rung::via stack that the flow
# offers, one per point, 6 um apart: all adjacent pairs, li..met5 and a few
# skips. Must be DRC 0 (Magic drc(full) and KLayout). Writes build/layout2/via_demo.mag.
#   cd build/layout2 && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../tests/cases/layout2/via_demo.tcl
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
set out [file join $rung::root build layout2]
file mkdir $out
file delete -force via_demo.mag
load via_demo -force
set pairs {locali metal1  metal1 metal2  metal2 metal3  metal3 metal4  metal4 metal5
           locali metal5  metal1 metal3  metal2 metal4  metal5 metal1  locali metal2}
set x 0
foreach {a b} $pairs {
    puts "via $a-$b at $x: [rung::via $a $b $x 0]"
    set x [expr {$x + 6}]
}
rung::save_cell [file join $out via_demo]
quit -noprompt
