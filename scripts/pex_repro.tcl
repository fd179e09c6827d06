#!/usr/bin/env tclsh
# scripts/pex_repro.tcl -- "the same commit gives the same figures twice" on the extracted
# layout (issue 15; make pex-repro, a step of make test). Each cell is extracted twice into
# two folders (make pex PEX_OUT=<out>/a|b/<cell>) and the two netlists must be the same
# bytes; a post-layout netlist set is assembled from each (scripts/pex_netlists.tcl
# -pexdir) and the same short benches run on both (the two copies of a bench at once) must
# end "status ok" with the same values (every "key value" line of the .res; the "#" lines,
# which hold the run time, are left out). pump_load_xcoupled at 130 uA is the sensitive
# one: on two extractions in Magic's own cap order its vp_ripple read 18.326 / 18.366 mV.
#   tclsh scripts/pex_repro.tcl [-blocks "pump_xcoupled:cp5 ldo:ldo45"]
#        [-benches "pump_load_xcoupled:130e-6 ldo_step:5e-6"] [-point tt_27_1.8] [-out build/pex_repro]
# Needs the layout (make build) and build/spice (make netlist). Prints one line per check
# and "CHECKS pex-repro: P passed, F failed"; exit 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
set o [rung::opts pex_repro.tcl {blocks "pump_xcoupled:cp5 ldo:ldo45" benches "pump_load_xcoupled:130e-6 ldo_step:5e-6"
        point tt_27_1.8 out build/pex_repro} $argv]
dict with o {}
if {![regexp {^(tt|ss|ff|sf|fs)_(-?[0-9]+)_([0-9.]+)$} $point -> c t v]} { puts stderr "pex_repro.tcl: -point '$point' is not corner_temp_vin"; exit 2 }
set out [file normalize $out]
file delete -force $out
proc slurp {f} { set fh [open $f rb]; set x [read $fh]; close $fh; return $x }
set pass 0; set fail 0
proc check {ok what} {
    incr ::[expr {$ok ? "pass" : "fail"}]
    puts "[expr {$ok ? "ok  " : "FAIL"}] pex-repro: $what"
}
set t0 [clock seconds]
# two extractions of each cell, two netlist sets
foreach ab {a b} {
    foreach bc $blocks {
        set cell [lindex [split $bc :] 1]
        if {[catch {exec make -C $root --no-print-directory pex CELL=$cell PEX_OUT=[file join $out $ab $cell] 2>@1} err]} {
            puts stderr "pex_repro.tcl: make pex CELL=$cell failed: $err"; exit 1
        }
    }
    if {[catch {exec tclsh [file join $root scripts pex_netlists.tcl] -blocks $blocks -pexdir [file join $out $ab] \
            -out [file join $out $ab spice] 2>@1} err]} { puts stderr "pex_repro.tcl: pex_netlists.tcl: $err"; exit 1 }
}
foreach bc $blocks {
    set cell [lindex [split $bc :] 1]
    set fa [file join $out a $cell ${cell}_pex_c.spice]; set fb [file join $out b $cell ${cell}_pex_c.spice]
    check [expr {[slurp $fa] eq [slurp $fb]}] "two extractions of $cell are byte-identical ([regexp -all -line {^C} [slurp $fa]] caps)"
}
# each bench on both sets at once, then compare
foreach bl $benches {
    lassign [split $bl :] b l
    set pipes {}
    foreach ab {a b} {
        lappend pipes [open "|tclsh [file join $root bench run.tcl] -bench $b -corner $c -temp $t -vin $v -load $l -tag repro \
            -netlists [file join $out $ab spice] -out [file join $out $ab sim] 2>@1"]
    }
    foreach p $pipes { set msg [read $p]; catch {close $p}; puts -nonewline $msg }
    set vals {}
    foreach ab {a b} {
        set f [file join $out $ab sim repro $b ${point}_$l.res]
        lappend vals [expr {[file exists $f] ? [join [lsearch -all -inline -not [split [slurp $f] \n] #*] \n] : "(no $f)"}]
    }
    lassign $vals va vb
    set ok [expr {$va eq $vb && [regexp -line {^status ok$} $va]}]
    set why [expr {![regexp -line {^status ok$} $va] ? "not status ok" : $va ne $vb ? "values differ" : "identical"}]
    check $ok "$b $point load $l on the two extractions: $why ([llength [split $va \n]] lines)"
    if {$va ne $vb} { foreach x [split $va \n] y [split $vb \n] { if {$x ne $y} { puts "    a: $x\n    b: $y" } } }
}
puts "pex-repro: [expr {[clock seconds] - $t0}] s, results in $out"
puts "CHECKS pex-repro: $pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
