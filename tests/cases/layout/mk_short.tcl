# tests/cases/layout/mk_short.tcl -- planted LVS fault: a copy of
# build/layout_test/ring_demo.mag (run ring_demo.tcl first) with a met1 strap
# shorting the device's S and D. Writes build/faults_layout/ring_demo_short.mag;
# scripts/lvs.tcl against tests/cases/layout/ring_demo.spice must fail.
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
set src [file join $rung::root build layout_test ring_demo.mag]
if {![file exists $src]} {error "mk_short: $src missing, run tests/cases/layout/ring_demo.tcl first"}
load $src
cellname rename ring_demo ring_demo_short
set dev hvnfet_w10l0p5
lassign [rung::pin_xy $dev S 0 0] sx sy
lassign [rung::pin_xy $dev D 0 0] dx dy
rung::wire metal1 [list $sx $sy $dx $sy]
rung::save_cell [file join $rung::root build faults_layout ring_demo_short]
puts "short: S ($sx,$sy) to D ($dx,$sy) on metal1"
quit -noprompt
