#!/usr/bin/env tclsh
# tests/t_views.tcl -- the pin cross-check (scripts/views_check.tcl) of lift. The clean
# views (views/lift.sym, views/lift.lef, lift.spice rendered from spice/lift.sp.tpl by
# scripts/netlist.tcl, tests/cases/views/lift_tb.sch)
# must agree; each case below is ONE edit of a clean file (written to build/tests/views/)
# just past a check's limit -- one pin missing, one extra, one renamed, one out of order,
# one with the wrong direction or use, a file or header missing -- and must exit 1 naming
# that mismatch. Then the planted mismatches of tests/cases/views/planted.txt.
source [file join [file dirname [info script]] lib.tcl]
set d [tests::scratch views]
cd $root
# the simulated lift netlist, rendered here so the test needs nothing built
exec tclsh [file join $root scripts netlist.tcl] -out [file join $d spice]
# exit code of a child run by exec under catch (catch alone says 1 for any exit)
proc xrc {rc} { expr {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $rc} }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# copy of clean file $src as build/tests/views/<case>/<tail>, with regsub re -> sub applied
# exactly once (an edit that no longer applies to the clean file is a test error, not a pass)
proc variant {case src re sub} {
    global root d
    set t [slurp [file join $root $src]]
    set n [regsub -line -- $re $t $sub t]
    if {$n != 1} {error "variant $case: /$re/ matched $n times in $src"}
    set f [file join $d $case [file tail $src]]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}
# views_check.tcl -cell lift with the clean views, some replaced: "rc=N <MISMATCH lines>"
proc vc {args} {
    global root cases d
    set o [dict create -sym [file join $root views lift.sym] -lef [file join $root views lift.lef] \
        -spice [file join $d spice lift.spice] -tb [file join $cases views lift_tb.sch]]
    foreach {k v} $args { dict set o $k $v }
    set rc [xrc [catch {exec tclsh [file join $root scripts views_check.tcl] -cell lift {*}$o 2>@1} out]]
    set m [lmap l [split $out \n] {expr {[regexp {^MISMATCH |^VIEWS CHECK|views_check.tcl:} $l] ? $l : [continue]}}]
    return "rc=$rc [join $m { / }]"
}
set tpl [file join $d spice lift.spice]
set sym views/lift.sym
set lef views/lift.lef
t clean {vc} "rc=0 VIEWS CHECK lift: all views agree"
# netlist ports == pin table (names and order)
t net-missing {vc -spice [variant net-missing $tpl {^\.subckt lift vin clk vout vss} {.subckt lift vin clk vout}]} \
    "rc=1 *ports 'vin clk vout' != pin table 'vin clk vout vss'*"
t net-extra {vc -spice [variant net-extra $tpl {^\.subckt lift vin clk vout vss} {.subckt lift vin clk vout vss en}]} \
    "rc=1 *ports 'vin clk vout vss en' != pin table*"
t net-renamed {vc -spice [variant net-renamed $tpl {^\.subckt lift vin clk vout vss} {.subckt lift vin clk vo vss}]} \
    "rc=1 *ports 'vin clk vo vss' != pin table*"
t net-order {vc -spice [variant net-order $tpl {^\.subckt lift vin clk vout vss} {.subckt lift vin clk vss vout}]} \
    "rc=1 *ports 'vin clk vss vout' != pin table*"
t net-nosubckt {vc -spice [variant net-nosubckt $tpl {^\.subckt lift } {.subckt lift2 }]} "rc=1 *no .subckt lift*"
t net-nofile {vc -spice [file join $d nofile.spice]} "rc=1 *nofile.spice: file missing*"
# symbol pins == pin table (names, order, dir); the test schematic is left out where the
# symbol's own check is the one under test
t sym-missing {vc -tb "" -sym [variant sym-missing $sym {^B 5 [^\n]*name=vss [^\n]*\n} {}]} \
    "rc=1 MISMATCH symbol *pins/order 'vin clk vout' != pin table 'vin clk vout vss' / VIEWS CHECK lift: 1 mismatch(es)"
t sym-extra {vc -tb "" -sym [variant sym-extra $sym {^(B 5 [^\n]*name=vss [^\n]*)$} "\\1\nB 5 97.5 27.5 102.5 32.5 {name=en dir=in use=signal}"]} \
    "rc=1 *pins/order 'vin clk vout vss en' != pin table*"
t sym-renamed {vc -tb "" -sym [variant sym-renamed $sym {name=vout } {name=vo }]} "rc=1 *pins/order 'vin clk vo vss' != pin table*"
t sym-order {vc -tb "" -sym [variant sym-order $sym {^(B 5 [^\n]*name=vin [^\n]*)\n(B 5 [^\n]*name=clk [^\n]*)$} "\\2\n\\1"]} \
    "rc=1 *pins/order 'clk vin vout vss' != pin table*"
t sym-dir {vc -tb "" -sym [variant sym-dir $sym {name=vout dir=out } {name=vout dir=inout }]} \
    "rc=1 MISMATCH symbol *: pin vout dir=inout, pin table says out / VIEWS CHECK lift: 1 mismatch(es)"
t sym-nofile {vc -tb "" -sym [file join $d nofile.sym]} "rc=1 *nofile.sym: file missing*"
# LEF pins == pin table (set, DIRECTION, USE), SIZE present
t lef-missing {vc -lef [variant lef-missing $lef {^  PIN vss\n(?:[^\n]*\n)*?  END vss\n} {}]} \
    "rc=1 MISMATCH LEF *: pin vss missing / VIEWS CHECK lift: 1 mismatch(es)"
t lef-extra {vc -lef [variant lef-extra $lef {^  OBS$} "  PIN en\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met3 ;\n        RECT 0.000 0.000 1.000 1.000 ;\n    END\n  END en\n  OBS"]} \
    "rc=1 MISMATCH LEF *: pin en not in the pin table / VIEWS CHECK lift: 1 mismatch(es)"
t lef-renamed {vc -lef [variant lef-renamed $lef {^  PIN vout\n((?:[^\n]*\n)*?)  END vout$} "  PIN vo\n\\1  END vo"]} \
    "rc=1 *pin vout missing / MISMATCH LEF *: pin vo not in the pin table / VIEWS CHECK lift: 2 mismatch(es)"
t lef-dir {vc -lef [variant lef-dir $lef {^(  PIN vout\n    DIRECTION) OUTPUT} {\1 INOUT}]} \
    "rc=1 MISMATCH LEF *: pin vout DIRECTION inout, pin table says output / VIEWS CHECK lift: 1 mismatch(es)"
t lef-use {vc -lef [variant lef-use $lef {^(  PIN vss\n    DIRECTION INOUT ;\n    USE) GROUND} {\1 POWER}]} \
    "rc=1 MISMATCH LEF *: pin vss USE power, pin table says ground / VIEWS CHECK lift: 1 mismatch(es)"
t lef-nosize {vc -lef [variant lef-nosize $lef {^  SIZE [^\n]*\n} {}]} "rc=1 MISMATCH LEF *: no SIZE / VIEWS CHECK lift: 1 mismatch(es)"
t lef-nomacro {vc -lef [variant lef-nomacro $lef {^MACRO lift$} {MACRO lift2}]} "rc=1 *no MACRO lift*"
t lef-nofile {vc -lef [file join $d nofile.lef]} "rc=1 *nofile.lef: file missing*"
# the test schematic netlisted by xschem: instance nets in the subckt port order
t tb-order {
    set s [variant tb-order $sym {^(B 5 [^\n]*name=vout [^\n]*)\n(B 5 [^\n]*name=vss [^\n]*)$} "\\2\n\\1"]
    vc -sym $s
} "rc=1 *instance nets 'supply18 clk20m gnd0 rail45', port order * wants 'supply18 clk20m rail45 gnd0'*"
t tb-net {vc -tb [variant tb-net tests/cases/views/lift_tb.sch {vout=rail45} {vout=rail46}]} \
    "rc=1 *instance nets 'supply18 clk20m rail45 gnd0', port order * wants 'supply18 clk20m rail46 gnd0' / VIEWS CHECK lift: 1 mismatch(es)"
# the pin table itself: another direction for one pin is caught against symbol and LEF
t pins-dir {
    set p [variant pins-dir views/pins_lift.txt {^(vout\s+\|) output } {\1 inout  }]
    vc -pins [file dirname $p]
} "rc=1 MISMATCH symbol *: pin vout dir=out, pin table says inout / MISMATCH LEF *: pin vout DIRECTION output, pin table says inout / VIEWS CHECK lift: 2 mismatch(es)"
t pins-bad {vc -pins [file dirname [variant pins-bad views/pins_lift.txt {^(vout\s+\|) output } {\1 outward}]]} \
    "rc=2 *direction 'outward' is not input/output/inout*"
# the planted mismatches (tests/cases/views/planted.txt; formerly a loop in mk/views.mk)
set fh [open [file join $cases views planted.txt]]; set planted [read $fh]; close $fh
foreach line [split $planted \n] {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
    lassign [lmap x [split $line |] {string trim $x}] name args want
    set args [string map [list @LIFT_SPICE@ [file join $d spice lift.spice]] $args]
    t planted-$name [list apply {{args} {
        global root
        set rc [xrc [catch {exec tclsh [file join $root scripts views_check.tcl] -cell lift {*}$args 2>@1} out]]
        return "rc=$rc $out"
    } ::} {*}$args] "rc=1 *[string map {* \\* ? \\? [ \\[ ] \\]} $want]*"
}
tests::done
