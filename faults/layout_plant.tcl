# faults/layout_plant.tcl -- plants the layout faults in COPIES of cp5 under
# build/faults/layout/ (the sources and build/mag/ are never touched). Run in build/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../faults/layout_plant.tcl
# Writes (all in build/faults/layout/):
#   cp5.mag + cp5.spice      the clean cell, built by rung::pump exactly as scripts/build.tcl does
#   cp5_short.mag            met3 strap from stage 2's X track to its Y track (two pump-stage nodes shorted)
#   cp5_open.mag             stage 2's X track cut by a gap of one track width (a net opened)
#   cp5_badl.mag             stage 3 uses ccvd_stage_badl: its nfet MNx gate 0.5 -> 0.55 um (a key device mis-sized)
#   cp5_hvcut.mag            stage 2 uses ccvd_stage_hvcut: MNx's drain diffusion grown to 0.25 um from
#                            its MV p-tap guard (rule 0.27 um: MV diffusion to MV tap, HV spacing cut)
#   cp5_noring.mag           every instance of the pump's p guard ring (gp_*) removed
# Geometry of the leaf edits is read from the leaf itself (the mvnmos / mvndiff / mvpsubdiff
# rectangles of MNx), never typed as coordinates.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung place.tcl]
foreach f {lnet design size_pump pump} { source [file join $root tcl rung $f.tcl] }
set out [file join $root build faults layout]
file delete -force $out; file mkdir $out
set info [rung::pump cp5 -stages 5 -style xcoupled -cap_um 40x40 -clk twophase -outdir $out -spicedir $out]
set gm [dict get $info geom]
set P [dict get $gm P]
set tw [rung::rule track_w]

# ---- rectangles of one layer in a .mag file, in Magic internal units ----------
proc mag_layer_rects {file layer} {
    set fh [open $file]; set t [read $fh]; close $fh
    set cur ""; set r {}
    foreach l [split $t \n] {
        if {[regexp {^<< (\S+) >>} $l -> cur]} continue
        if {$cur eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} { lappend r [list $a $b $c $d] }
    }
    return $r
}
# leaf copy with a different name, edited by a script that runs with the copy loaded
proc leaf_variant {leaf newname body} {
    global root out
    load [file join $root mag leaf $leaf]
    cellname rename $leaf $newname
    uplevel #0 $body
    rung::save_cell [file join $out $newname]
}
# point instance <inst> of the copy <cell> at leaf <newleaf> (same origin, same ports)
proc retarget {cell inst newleaf} {
    global out
    set f [file join $out $cell.mag]
    set fh [open $f]; set t [read $fh]; close $fh
    set n [regsub -line "^use ccvd_stage +$inst .*\$" $t "use $newleaf  $inst $out" t]
    if {$n != 1} { error "retarget: no 'use ccvd_stage $inst' in $f" }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
}

set leaf_mag [file join $root mag leaf ccvd_stage.mag]
# MNx: the leftmost mvnmos rectangle; its drain is the mvndiff column right of it
set gates [lsort -integer -index 0 [mag_layer_rects $leaf_mag mvnmos]]
lassign [lindex $gates 0] gx0 gy0 gx1 gy1
# internal units per micron (magscale 1 2 -> 0.005 um per unit)
set upm 200
# 1) mis-sized: the gate grows by 10 % in L on its drain side (0.5 -> 0.55 um)
leaf_variant ccvd_stage ccvd_stage_badl {
    set dx [expr {round(0.1*($gx1-$gx0))}]
    box values [expr {$gx1}]i ${gy0}i [expr {$gx1+$dx}]i ${gy1}i
    paint mvnmos
}
# 2) HV spacing cut: the drain diffusion of MNx (right of the gate) is grown toward the
#    inner edge of the device's own MV p-tap guard, leaving 0.25 um (diff/tap.3: 0.27 um)
set ndiff [mag_layer_rects $leaf_mag mvndiff]
set dr_x1 [tcl::mathfunc::max {*}[lmap r $ndiff {expr {[lindex $r 0] >= $gx1 && [lindex $r 0] < $gx1+100 ? [lindex $r 2] : -1e9}}]]
set gym [expr {($gy0+$gy1)/2}]
set tap_x [tcl::mathfunc::min {*}[lmap r [mag_layer_rects $leaf_mag mvpsubdiff] {
    expr {[lindex $r 0] > $dr_x1 && [lindex $r 1] < $gym && [lindex $r 3] > $gym ? [lindex $r 0] : 1e9}}]]
set cut_to [expr {$tap_x - round(0.25*$upm)}]
if {$cut_to <= $dr_x1} { error "hvcut: the drain ($dr_x1) is already within 0.25 um of the tap ($tap_x)" }
leaf_variant ccvd_stage ccvd_stage_hvcut {
    box values ${dr_x1}i ${gy0}i ${cut_to}i ${gy1}i
    paint mvndiff
}

# 3) stage-node short (x2-y2) and 4) open (x2 cut), on copies of the clean top cell
set xs [rung::snap [expr {1.5*$P}]]
load [file join $out cp5]
rung::wire metal3 [list $xs [dict get $gm yx] $xs [dict get $gm yy]] -width $tw
cellname rename cp5 cp5_short
rung::save_cell [file join $out cp5_short]

load [file join $out cp5]
box [expr {$xs - $tw/2.0}]um [expr {[dict get $gm yx] - $tw}]um [expr {$xs + $tw/2.0}]um [expr {[dict get $gm yx] + $tw}]um
erase metal3
cellname rename cp5 cp5_open
rung::save_cell [file join $out cp5_open]

# 5) no ring
load [file join $out cp5]
set n 0
foreach side {cll clr cul cur} { select cell gp_$side; delete; incr n }
foreach s {b t l r} {
    for {set i 0} {$i < 5000} {incr i} {
        if {[catch {select cell gp_$s$i}] || [llength [what -list]] == 0 || [lindex [lindex [what -list] 2] 0] eq ""} break
        delete; incr n
    }
}
cellname rename cp5 cp5_noring
rung::save_cell [file join $out cp5_noring]

# 6) mis-size and HV cut: copies of the clean cell with one stage retargeted
foreach {cell inst leaf} {cp5_badl S3 ccvd_stage_badl cp5_hvcut S2 ccvd_stage_hvcut} {
    file copy -force [file join $out cp5.mag] [file join $out $cell.mag]
    retarget $cell $inst $leaf
}
puts "layout_plant: cp5 + short (x2-y2 at $xs um), open (x2 at $xs um), badl (S3 MNx L +10 %), hvcut (S2 MNx drain to [expr {($tap_x-$cut_to)/double($upm)}] um of its MV tap), noring ($n ring instances removed) in $out"
quit -noprompt
