# tests/cases/layout/ring_demo.tcl -- test input for the layout flow: the
# HV nfet leaf, a closed p-tap guard ring and, around it, a closed HV n-tap
# ring, tied and labelled with rung::place_leaf / guard_ring / wire /
# label_port. Writes build/layout_test/ring_demo.mag. Reference netlist:
# tests/cases/layout/ring_demo.spice. $RING_DEMO_OUT, if set, names another
# output folder (tests/t_layout.tcl draws it into build/tests/layout_gates).
#   cd build/layout_test && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../tests/cases/layout/ring_demo.tcl
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
set out [file join $rung::root build layout_test]
if {[info exists ::env(RING_DEMO_OUT)] && $::env(RING_DEMO_OUT) ne ""} { set out [file normalize $::env(RING_DEMO_OUT)] }
file mkdir $out
load ring_demo -force
set dev hvnfet_w10l0p5
lassign [rung::place_leaf $dev 0 0 -name M1] use bb
set pr [rung::guard_ring -kind p -bbox $bb -prefix gp]
set nr [rung::guard_ring -kind n -bbox $pr -prefix gn]
# B of the device to the p ring: met1 straight down to the ring's met1
lassign [rung::pin_xy $dev B 0 0] bx by
set ymid [expr {[lindex $pr 1] + [rung::guard_width p]/2.0}]
rung::wire metal1 [list $bx $by $bx $ymid]
# top-level stubs on the device pins, then ports
foreach p {S D G} {
    lassign [rung::pin_xy $dev $p 0 0] x y
    rung::wire metal1 [list $x $y $x $y]
    rung::label_port $p metal1 $x $y
}
rung::label_port B metal1 $bx $ymid
# n ring: a stub on its bottom met1, centre of the first straight
set nx [expr {[lindex $nr 0] + [rung::guard_width n] + [rung::rule guard_pitch]/2.0}]
set ny [expr {[lindex $nr 1] + [rung::guard_width n]/2.0}]
rung::wire metal1 [list $nx $ny $nx $ny]
rung::label_port NW metal1 $nx $ny
rung::save_cell [file join $out ring_demo]
puts "ring_demo: p ring $pr, n ring $nr"
quit -noprompt
