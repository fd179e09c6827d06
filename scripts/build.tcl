# scripts/build.tcl -- the user's entry point (brief):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/build.tcl
# Sources tcl/rung/*.tcl and builds the blocks into build/mag/<cell>.mag with
# their LVS references in build/spice_layout/<cell>.spice. Then:
#   make drc CELL=cp5 ; make lvs CELL=cp5 ; make pex CELL=cp5 ; make lrc CELL=cp5 BLOCK='C* MN* MP* gd*'
# Optional: BUILD_ONLY=pump|ldo|bgr|pctl|clk|res|top (env) builds one block.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build]
cd [file join $root build] ;# Magic scratch files stay under build/
source [file join $root tcl rung place.tcl]
foreach f [lsort [glob -directory [file join $root tcl rung] *.tcl]] {
    # place.tcl is already in; stamp.tcl is a tclsh script (it runs the tools for a version line)
    if {[file tail $f] in {place.tcl stamp.tcl}} continue
    source $f
}
set only [expr {[info exists ::env(BUILD_ONLY)] ? $::env(BUILD_ONLY) : ""}]
set t0 [::tcl::clock::milliseconds]
set rc 0
proc step {what script} {
    global only rc
    if {$only ne "" && $only ne $what} return
    if {[catch {uplevel #0 $script} err]} { puts stderr "build.tcl: $what failed: $err"; set rc 1 }
}
# -- pump (tcl/rung/pump.tcl): the brief's line, -stages 5 as given ----------
step pump { rung::pump cp5 -stages 5 -style xcoupled -cap_um 40x40 -clk twophase }
# the same pump in the thesis's Dickson style, for the comparison benches (not in lift)
step pump { rung::pump cp5d -stages 5 -style dickson -cap_um 40x40 -clk twophase }
# -- LDO: hook for rung::ldo (other work) --------------------------------------
step ldo {
    if {[info commands ::rung::ldo] ne ""} { rung::ldo ldo45 -pass_fingers 16 -cc_um 20x20 } else { puts "build.tcl: rung::ldo not written yet (skipped)" }
}
# -- reference, linear pump regulation, clock driver (tcl/rung/{bgr,pumpctl,clkdrv}_lay.tcl) --
step bgr  { rung::bgr bgr1 }
step pctl { rung::pumpctl pctl1 }
step clk  { rung::clkdrv clk1 }
# the vp reservoir, laid over the bandgap's rows by rung::top (tcl/rung/vpres.tcl)
step res  { rung::vpres vpres1 -n 5 -cols 3 -rows 2 -cap_um 40x40 }
# -- top: hook for rung::top (other work) --------------------------------------
step top {
    if {[info commands ::rung::top] ne ""} { rung::top lift cp5 ldo45 } else { puts "build.tcl: rung::top not written yet (skipped)" }
}
# the Dickson rail: the same top around the Dickson pump (LVS against build/spice/lift_dickson.spice)
step top { rung::top liftd cp5d ldo45 }
puts "build.tcl: done in [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}] s"
exit $rc
