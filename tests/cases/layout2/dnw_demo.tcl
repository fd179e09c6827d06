# tests/cases/layout2/dnw_demo.tcl -- isolated p-well device: the HV nfet leaf
# (own p-tap guard = its p-well tap) with body tied to source, inside a Deep
# N-well with its HV n-tap ring (rung::dnw_ring). Nets are declared with
# rung::inst, the reference is written by rung::lnet_write.
# Writes build/layout2/dnw_demo.mag and build/spice_layout/dnw_demo.spice.
#   cd build/layout2 && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../tests/cases/layout2/dnw_demo.tcl
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
source [file join $rung::root tcl rung lnet.tcl]
set out [file join $rung::root build layout2]
file mkdir $out
file delete -force dnw_demo.mag
load dnw_demo -force
rung::lnet_reset dnw_demo
set dev hvnfet_w10l0p5
lassign [rung::inst $dev 0 0 -name M1 -nets {D D G G S S B S}] use bb
lassign [rung::dnw_ring -bbox $bb -prefix gd] ring dn
# body = source: met1 from the S strip down to the guard strap (B). The
# wire runs along the strip's outer (left) edge, away from the bottom gate pad.
lassign [rung::pin_xy $dev S 0 0] sx sy
lassign [rung::pin_xy $dev B 0 0] bx by
lassign [rung::leaf_pin_rect $dev S metal1] rx0
set lx0 [lindex [dict get [rung::leaf_info $dev] bbox] 0]
set wx [rung::snap [expr {$rx0 - $lx0 + [rung::rule met1_w]/2.0}]]
rung::wire metal1 [list $wx $sy $wx $by]
foreach p {S D G} {
    lassign [rung::pin_xy $dev $p 0 0] x y
    rung::wire metal1 [list $x $y $x $y]
    rung::label_port $p metal1 $x $y
}
set nx [expr {[lindex $ring 0] + [rung::guard_width n] + [rung::rule guard_pitch]/2.0}]
set ny [expr {[lindex $ring 1] + [rung::guard_width n]/2.0}]
rung::wire metal1 [list $nx $ny $nx $ny]
rung::label_port NW metal1 $nx $ny
rung::save_cell [file join $out dnw_demo]
rung::lnet_write dnw_demo -ports {S D G NW} -wells {NW}
puts "dnw_demo: ring $ring dnwell $dn S $sx,$sy B $bx,$by"
quit -noprompt
