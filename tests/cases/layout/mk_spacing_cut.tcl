# tests/cases/layout/mk_spacing_cut.tcl -- planted DRC fault: a copy of the
# HV nfet leaf whose guard-ring right leg is pulled in to `cut` um from the
# drain diffusion (rule: MV diff to MV tap >= mvdiff_tap_s 0.27 (diff/tap.3),
# MV N-diff to MV P-tap >= mvndiff_ptap_s 0.37 (diff/tap.15b)).
# Writes build/faults_layout/hvnfet_w10l0p5_cut.mag; scripts/drc.tcl on it must fail.
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
set leaf hvnfet_w10l0p5
set cut 0.2
if {$cut >= [rung::rule mvdiff_tap_s]} {error "mk_spacing_cut: cut $cut is not below the rule"}
set src [file join $rung::leafdir $leaf.mag]
set diff [rung::mag_rects $src mvndiff]
set xd [tcl::mathfunc::max {*}[lmap r $diff {lindex $r 2}]]
set yd0 [tcl::mathfunc::min {*}[lmap r $diff {lindex $r 1}]]
set yd1 [tcl::mathfunc::max {*}[lmap r $diff {lindex $r 3}]]
set xr [tcl::mathfunc::min {*}[lmap r [rung::mag_rects $src mvpsubdiff] {
    if {[lindex $r 0] > $xd && [lindex $r 1] <= $yd0 && [lindex $r 3] >= $yd1} {lindex $r 0} else continue}]]
set out [file join $rung::root build faults_layout]
file mkdir $out
load $src
cellname rename $leaf ${leaf}_cut
rung::paint_rect mvpsubdiff [rung::snap [expr {$xd+$cut}]] [rung::snap $yd0] [rung::snap $xr] [rung::snap $yd1]
rung::save_cell [file join $out ${leaf}_cut]
puts "spacing cut: tap at [expr {$xd+$cut}] um, drain diffusion edge $xd um"
quit -noprompt
