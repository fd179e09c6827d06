# tests/cases/pump_faults.tcl -- planted layout faults of the pump (make pump-layout-test):
#   cp5_short : cp5 with a met3 strap between stage 2's X and Y tracks (x2-y2 short) -> LVS must fail
#   cp5_noring: cp5 with every instance of its p guard ring (gp_*) removed -> LRC must report
#               "missing guard ring around pump"
# Run in build/: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../tests/cases/pump_faults.tcl
# Writes build/faults_pump/{cp5,cp5_short,cp5_noring}.mag and build/faults_pump/cp5.spice (reference).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl rung place.tcl]
foreach f {lnet design size_pump pump} { source [file join $root tcl rung $f.tcl] }
set out [file join $root build faults_pump]
file mkdir $out
set info [rung::pump cp5 -stages 5 -style xcoupled -cap_um 40x40 -clk twophase -outdir $out -spicedir $out]
set gm [dict get $info geom]
# short: met3 from the X track to the Y track of stage 2 at its column centre
set x [rung::snap [expr {1.5*[dict get $gm P]}]]
rung::wire metal3 [list $x [dict get $gm yx] $x [dict get $gm yy]] -width [rung::rule track_w]
cellname rename cp5 cp5_short
rung::save_cell [file join $out cp5_short]
# no ring: the clean cell again, without the gp_* guard instances
load [file join $out cp5]
set n 0
foreach side {cll clr cul cur} { select cell gp_$side; delete; incr n }
foreach s {b t l r} {
    for {set i 0} {1} {incr i} {
        if {[catch {select cell gp_$s$i} e] || [llength [what -list]] == 0 || [lindex [lindex [what -list] 2] 0] eq ""} break
        delete; incr n
        if {$i > 2000} break
    }
}
cellname rename cp5 cp5_noring
rung::save_cell [file join $out cp5_noring]
puts "pump_faults: cp5_short (x2-y2 at $x), cp5_noring ($n ring instances removed)"
quit -noprompt
