# tests/cases/layout2/clkdrv_demo.tcl -- a clock driver tiled from NU units of
# the clkinv_n2p4 leaf in parallel (env NU, default 4): units abut at the leaf
# pitch (their nwells merge), placed with rung::inst -nets; IN (met1),
# OUT (met2), VSS/VDD (met1 on the guard straps) strapped across with
# rung::wire. The LVS reference comes from rung::lnet_write.
# Writes build/layout2/clkdrv_demo.mag and build/spice_layout/clkdrv_demo.spice.
#   cd build/layout2 && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../tests/cases/layout2/clkdrv_demo.tcl
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
source [file join $rung::root tcl rung lnet.tcl]
set cell [expr {[info exists ::env(CELLNAME)] ? $::env(CELLNAME) : "clkdrv_demo"}]
set nu [expr {[info exists ::env(NU)] ? $::env(NU) : 4}]
if {![string is integer -strict $nu] || $nu < 1} {error "clkdrv_demo: NU '$nu' must be a positive integer"}
set out [file join $rung::root build layout2]
file mkdir $out
file delete -force $cell.mag
load $cell -force
rung::lnet_reset $cell
set leaf clkinv_n2p4
lassign [dict get [rung::leaf_info $leaf] bbox] x0 y0 x1 y1
set pitch [rung::snap [expr {$x1-$x0}]]
for {set k 0} {$k < $nu} {incr k} {
    rung::inst $leaf [expr {$k*$pitch}] 0 -name U$k -nets {IN IN OUT OUT VDD VDD VSS VSS}
}
set last [expr {($nu-1)*$pitch}]
foreach {p layer} {IN metal1 OUT metal2 VDD metal1 VSS metal1} {
    lassign [rung::pin_xy $leaf $p 0 0] xa y
    lassign [rung::pin_xy $leaf $p $last 0] xb
    rung::wire $layer [list $xa $y $xb $y]
    rung::label_port $p $layer $xa $y
}
rung::save_cell [file join $out $cell]
rung::lnet_write $cell -ports {IN OUT VDD VSS}
puts "$cell: $nu units, pitch $pitch"
quit -noprompt
