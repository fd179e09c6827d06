# scripts/leaf/wrap_guard.tcl -- smallest wrapper that checks the four guard
# leaves (guard_{p,n}tap_{straight,corner}): a lone segment is not DRC-clean
# (open ends) and holds no device, so Magic writes no subckt for it. The
# wrapper is the HV nfet leaf (rung::inst) inside a closed p-tap ring tied to
# its B, inside a closed n-tap ring (port NW); every guard leaf is used, with
# rotations and mirrors. Writes build/leaf_wrap/wrap_guard.mag and its
# reference build/spice_layout/wrap_guard.spice (rung::lnet_write).
#   cd build/leaf_wrap && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../scripts/leaf/wrap_guard.tcl
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]
source [file join $rung::root tcl rung lnet.tcl]
set cell wrap_guard
set out [file join $rung::root build leaf_wrap]
file mkdir $out
cd $out
file delete -force $cell.mag
load $cell -force
rung::lnet_reset $cell
set dev hvnfet_w10l0p5
lassign [rung::inst $dev 0 0 -name M1 -nets {D D G G S S B B}] use bb
set pr [rung::guard_ring -kind p -bbox $bb -prefix gp]
set nr [rung::guard_ring -kind n -bbox $pr -prefix gn]
lassign [rung::pin_xy $dev B 0 0] bx by
set ymid [expr {[lindex $pr 1] + [rung::guard_width p]/2.0}]
rung::wire metal1 [list $bx $by $bx $ymid]
foreach p {S D G} {
    lassign [rung::pin_xy $dev $p 0 0] x y
    rung::wire metal1 [list $x $y $x $y]
    rung::label_port $p metal1 $x $y
}
rung::label_port B metal1 $bx $ymid
set nx [expr {[lindex $nr 0] + [rung::guard_width n] + [rung::rule guard_pitch]/2.0}]
set ny [expr {[lindex $nr 1] + [rung::guard_width n]/2.0}]
rung::wire metal1 [list $nx $ny $nx $ny]
rung::label_port NW metal1 $nx $ny
rung::save_cell [file join $out $cell]
rung::lnet_write $cell -ports {S D G B NW} -wells {NW}
puts "wrote [file join $out $cell].mag"
quit -noprompt
