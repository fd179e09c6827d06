# scripts/pump_sweep.tcl -- builds the cases of tests/cases/pump_sweep.txt with rung::pump.
#   cd build && PUMP_CASES='px3 bad_cap' magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../scripts/pump_sweep.tcl
# PUMP_CASES: names to run (default: all). "ok" cases are written to
# build/pump_layout/<name>.mag and build/spice_layout/<name>.spice; "error:"
# cases must fail with that text and write nothing. Prints one line per case:
#   SWEEP <name> built <info> | SWEEP <name> caught: <msg> | SWEEP <name> FAIL: <why>
# and a last line "pump_sweep: n built, m caught, f failed"; exits 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung place.tcl]
foreach f {lnet design size_pump pump} { source [file join $root tcl rung $f.tcl] }
set out [file join $root build pump_layout]
file mkdir $out
set fh [open [file join $root tests cases pump_sweep.txt]]; set txt [read $fh]; close $fh
set want [expr {[info exists ::env(PUMP_CASES)] && $::env(PUMP_CASES) ne "" ? $::env(PUMP_CASES) : "*"}]
set nb 0; set nc 0; set nf 0; set seen {}
foreach line [split $txt \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    set parts [lmap x [split $line |] {string trim $x}]
    if {[llength $parts] != 3} { puts "SWEEP ? FAIL: bad line '$line'"; incr nf; continue }
    lassign $parts name opts expect
    if {$want ne "*" && $name ni $want} continue
    lappend seen $name
    set mag [file join $out $name.mag]; set sp [file join $root build spice_layout $name.spice]
    file delete -force $mag $sp
    set rc [catch {rung::pump $name {*}$opts -outdir $out} res]
    if {$expect eq "ok"} {
        if {$rc} { puts "SWEEP $name FAIL: $res"; incr nf } elseif {![file exists $mag] || ![file exists $sp]} {
            puts "SWEEP $name FAIL: no $mag or $sp"; incr nf
        } else {
            # the schematic for the same options (flat LVS against it in make pump-sweep)
            set st [dict get $res style]
            set sz [rung::size_pump {*}[dict remove [dict create {*}$opts] -outdir -spicedir]]
            rung::write_file [file join $out ${name}_sch.spice] "* rendered by scripts/pump_sweep.tcl ($opts)\n[rung::render pump_$st $sz]"
            puts "SWEEP $name built [dict remove $res mag spice ring geom]"; incr nb
        }
    } elseif {[regexp {^error:\s*(.*)$} $expect -> msg]} {
        if {!$rc} { puts "SWEEP $name FAIL: no error (expected '$msg')"; incr nf
        } elseif {[string first $msg $res] < 0} { puts "SWEEP $name FAIL: wrong error '$res' (expected '$msg')"; incr nf
        } elseif {[file exists $mag] || [file exists $sp]} { puts "SWEEP $name FAIL: error raised but files written"; incr nf
        } else { puts "SWEEP $name caught: $res"; incr nc }
    } else { puts "SWEEP $name FAIL: bad expect '$expect'"; incr nf }
}
if {$want ne "*"} { foreach w $want { if {$w ni $seen} { puts "SWEEP $w FAIL: no such case"; incr nf } } }
puts "pump_sweep: $nb built, $nc caught, $nf failed"
exit [expr {$nf ? 1 : 0}]
