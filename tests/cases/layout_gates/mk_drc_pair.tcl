# tests/cases/layout_gates/mk_drc_pair.tcl -- two tiny met1 cells for the DRC
# gate tests (tests/t_layout.tcl): one met1 strip 1.0 um long,
#   gates_m1_ok  : width = met1_w (0.14 um, met1.1)          -> 0 errors
#   gates_m1_bad : width = met1_w - one grid step (0.135 um)  -> exactly 1 error
# Area 0.135-0.14 um^2 stays above met1_area (0.083, met1.6), so met1.1 is
# the only rule in play. A width error is one drc(full) tile in Magic (a
# spacing error between two shapes is two: one per facing edge) and one
# m1.1 item in KLayout's sky130A_mr.drc.
# Writes <dir>/gates_m1_{ok,bad}.mag, dir from $GATES_OUT (default
# build/tests/layout_gates).
#   GATES_OUT=<dir> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/layout_gates/mk_drc_pair.tcl
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
set out [expr {[info exists ::env(GATES_OUT)] ? $::env(GATES_OUT) : [file join $rung::root build tests layout_gates]}]
file mkdir $out
set len 1.0
set w [rung::rule met1_w]
set g [rung::rule grid]
foreach {name width} [list gates_m1_ok $w gates_m1_bad [rung::snap [expr {$w - $g}]]] {
    load $name -force
    rung::paint_rect metal1 0 0 $width $len
    rung::save_cell [file join $out $name]
    puts "wrote $name (met1 width [format %.3f $width] um)"
}
quit -noprompt
