#!/usr/bin/env tclsh
# scripts/rail_compare.tcl -- the ripple_pp and overshoot rows (bench/lift_tran.sp: the whole
# block through the lift subckt) against the independent rail bench bench/pctl_rail.sp (the
# same blocks instanced in the bench, its own load profile 5 -> 100 -> 5 uA and its own windows).
#   tclsh scripts/rail_compare.tcl [-tag sch] [-points "tt_27_1.8"] [-sim build/sim]
#        [-rail_tag rail]          the tag of the pctl_rail results
#        [-run 0|1]                -run 1: first run the missing results with bench/run.tcl
#                                  (lift_tran at 0 and 100e-6 under -tag, pctl_rail under
#                                  -rail_tag, on -netlists, into -sim), -jobs at a time
#        [-netlists build/spice] [-jobs 3]
# Reads <sim>/<tag>/lift_tran/<pt>_0.res, <sim>/<tag>/lift_tran/<pt>_100e-6.res and
# <sim>/<rail_tag>/pctl_rail/<pt>_0.res (pctl_rail ignores the -load value; its results keep
# the load-0 name). One PASS/FAIL line per compared quantity and point; exit 1 on any FAIL.
# A result that cannot be used is a FAIL (MISSING) of every line that needs it: no file, a
# status other than ok, a line that is not "key value", a key given twice, a needed key
# absent, or a value that is not a finite number. Run from anywhere (it cds to the repo root);
# given paths are relative to the caller's folder, the defaults to the repo root.
# tests/t_rail.tcl holds the gate to committed fixture results (tests/cases/rail/).
set root [file normalize [file join [file dirname [info script]] ..]]
set cwd [pwd]
cd $root
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung runs.tcl]
if {[catch {rung::opts rail_compare.tcl {tag sch points "tt_27_1.8" sim build/sim rail_tag rail run 0
        netlists build/spice jobs 3} $argv} o]} { puts stderr $o; exit 2 }
dict with o {}
foreach v {sim netlists} {
    set $v [file normalize [file join [expr {"-$v" in $argv ? $cwd : $root}] [set $v]]]
}
if {$run ni {0 1}} { puts stderr "rail_compare.tcl: -run '$run' is not 0 or 1"; exit 2 }
if {![string is integer -strict $jobs] || $jobs < 1} { puts stderr "rail_compare.tcl: -jobs '$jobs' is not a whole number >= 1"; exit 2 }
if {![llength $points]} { puts stderr "rail_compare.tcl: -points is empty"; exit 2 }
foreach pt $points {
    if {![regexp {^(tt|ss|ff|sf|fs)_(-?[0-9]+)_([0-9.]+)$} $pt]} {
        puts stderr "rail_compare.tcl: point '$pt' is not corner_temp_vin (e.g. ss_125_1.62)"; exit 2
    }
}

# ---- a result file: {ok <dict>} or {bad <why>}
proc readres {f} {
    if {![file exists $f]} { return [list bad "no file"] }
    set d {}
    set fh [open $f]; set txt [read $fh]; close $fh
    set n 0
    foreach line [split $txt \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> k v]} { return [list bad "line $n not 'key value': '[string range $line 0 60]'"] }
        if {[dict exists $d $k]} { return [list bad "line $n: key $k given twice"] }
        dict set d $k [string trim $v]
    }
    if {![dict exists $d status]} { return [list bad "no status line"] }
    if {[dict get $d status] ne "ok"} { return [list bad "status [string range [dict get $d status] 0 80]"] }
    return [list ok $d]
}
# a finite number, or an error naming the key
proc num {r k} {
    lassign $r st d
    if {$st ne "ok"} { error $d }
    if {![dict exists $d $k]} { error "no key $k" }
    set x [dict get $d $k]
    if {![string is double -strict $x] || [catch {expr {$x == $x && abs($x) < 1e30}} fin] || !$fin} {
        error "$k '$x' is not a finite number"
    }
    return [expr {double($x)}]
}
proc resfile {tag bench pt l} { file join $::sim $tag $bench ${pt}_$l.res }

# ---- optional: run the missing results
# the keys the compare reads, per bench and load
set needs {
    lift_tran0      {vout ripple_pp vout_peak_su vout_peak}
    lift_tran100e-6 {vout ripple_pp vout_peak_su vout_peak_rel vout_peak}
    pctl_rail0      {vout vout_pp_5u vout_hf_100u vout_100u vout_max_release vout_peak_startup}
}
if {$run} {
    set plan {}
    foreach pt $points {
        lassign [split $pt _] c t v
        foreach {b l tg} [list lift_tran 0 $tag lift_tran 100e-6 $tag pctl_rail 0 $rail_tag] {
            # missing: no usable file, or one from before a key compared below (an older bench)
            set r [readres [resfile $tg $b $pt $l]]
            if {[lindex $r 0] ne "ok" || [llength [lmap k [dict get $needs $b$l] {expr {[dict exists [lindex $r 1] $k] ? [continue] : $k}}]]} {
                lappend plan "-bench $b -corner $c -temp $t -vin $v -load $l -tag $tg -netlists $netlists -out $sim"
            }
        }
    }
    if {[llength $plan]} {
        puts "rail_compare: running [llength $plan] bench(es) on $jobs job(s) (pctl_rail ~1.5-2 min of one core, lift_tran ~2-2.5 min, on the schematic set)"
        set t0 [clock milliseconds]
        set nf [rung::run_benches $plan [file join $sim $rail_tag rail_compare_plan.txt] $jobs "rail_compare bench"]
        puts "rail_compare: benches done in [format %.0f [expr {([clock milliseconds]-$t0)/1000.0}]] s[expr {$nf ? ", $nf FAILED" : ""}]"
        set nrunfail $nf
    }
}

# ---- tolerances: name -> {kind value}; fac = lift/rail within 1/x..x (both of one sign, the
# reference not 0), rel = |lift - rail|/|rail|, abs = |lift - rail|. Each lies strictly inside
# the error it must catch (a factor 2 or 0.5, a swapped edge or sign, min taken for max), with
# the measured agreement of the two benches well inside it. Measured when the rows came in
# (schematic set build/spice, bench/lift_tran.sp with its release at 50 us, bench/pctl_rail.sp
# with its 100 ns release edge; tests/cases/rail/ holds these results), lift_tran vs pctl_rail
# at tt_27_1.8 / ss_125_1.62 / ff_-40_1.98 / sf_-40_1.62:
#   ripple_100u  fac 1.3: lift_tran ripple_pp@100e-6 (48-50 us, vout at 100 uA since t = 0)
#                against pctl_rail vout_hf_100u + vout_pp_5u. Both windows' pp is the clock-rate
#                ripple plus the slow settling of vout that goes on ~30 us after start-up, the
#                same at any load (waveforms at tt / ss, 48-50 us: lift_tran at 100 uA 18.7 /
#                28.0 uV/us, pctl_rail at 5 uA 18.6 / 26.4 uV/us):
#                vout_hf_100u is pctl_rail's clock-rate part at 100 uA (38-40 us, each clock
#                period's average removed), vout_pp_5u its settling over 48-50 us, the same
#                time after start-up as lift_tran's window (at 5 uA its clock ripple is ~1 uV).
#                96/96, 121/121, 98/110, 189/210 uV: ratio 1.000 / 1.000 / 0.891 / 0.900, so a
#                factor 2 (>= 1.78) and 0.5 (<= 0.50) fail everywhere. The plain vout_pp_100u
#                (38-40 us, 8 us after pctl_rail's 5 -> 100 uA step, still settling) is no
#                reference: ratio 0.79 / 1.34 / 0.20 / 0.062 (121, 90, 481, 3030 uV).
#   ripple_0     fac 1.3: lift_tran ripple_pp@0 against pctl_rail vout_pp_5u (48-50 us, 5 uA,
#                8 us after its release): both are the settling above (pctl_rail's 5 uA pp with
#                the trend removed is 1.2 / 3.2 uV at tt / ss). 37/37, 56/53, 43/44, 32/31 uV: ratio 1.000 /
#                1.057 / 0.977 / 1.032.
#   release      rel 20 %: the release overshoot above the settled 100 uA vout, lift_tran
#                (vout_peak_rel - vout)@100e-6 against pctl_rail (vout_max_release - vout_100u).
#                44.17/44.19, 69.93/69.98, 29.10/29.00, 31.36/29.69 mV: -0.05 / -0.07 / +0.34 /
#                +5.6 % (sf: pctl_rail's 100 uA average is taken 8 us after its step, vout
#                still moving). x2 is +100 %, x0.5 -50 %, a sign flip -200 %, whatever the
#                overshoot's size; the step-up droop in place of the release peak (pctl_rail's
#                vout_min_step, a swapped edge) 189..379 %. Not caught: the release peak
#                taken over the 5 uA vout instead of the 100 uA one (the load regulation,
#                +8.6 % at tt, +9.5 % at ss).
#   startup      abs 3 mV: the start-up overshoot above the settled vout, lift_tran
#                (vout_peak_su - vout)@0 against pctl_rail (vout_peak_startup - vout) (1-30 us,
#                5 uA; the settled vout of 48-50 us). 18.44/18.50, 15.05/15.13, 17.36/17.39,
#                44.85/44.92 mV: -0.06 / -0.08 / -0.03 / -0.07 mV. The settled vout taken for
#                the peak (min for max) gives 0 mV, >= 15 mV off; x2 and x0.5 move it by
#                >= 7.5 mV at these points.
# Not compared: lift_tran's start-up peak under 100 uA (vout_peak_su@100e-6): pctl_rail starts
# at 5 uA. Where it sets the overshoot row's figure vout_peak@100e-6 an info line says so (ss
# 125 C: 4.7054 V, sf -40 C: 4.6770 V; tt and ff: the release peak sets it).
set tol {
    ripple_100u {fac 1.3}
    ripple_0    {fac 1.3}
    release     {rel 0.20}
    startup     {abs 3e-3}
}
set nfail 0; set nline 0
# a bench that -run 1 could not run is a FAIL of its own (besides the MISSING lines)
if {[info exists nrunfail]} {
    incr nline
    if {$nrunfail} { puts "FAIL bench-run   [format %-11s -] $nrunfail of [llength $plan] bench run(s) failed (above)"; incr nfail }
}
# q: quantity, pt: point, lscr / rscr: scripts giving the lift_tran / pctl_rail figure
proc line {q pt lscr rscr} {
    global tol nfail nline
    incr nline
    lassign [dict get $tol $q] kind x
    set what "[format %-11s $q] [format %-11s $pt]"
    set errs {}
    if {[catch {uplevel 1 $lscr} a]} { lappend errs "lift_tran: $a" }
    if {[catch {uplevel 1 $rscr} b]} { lappend errs "pctl_rail: $b" }
    if {[llength $errs]} { puts "FAIL $what MISSING ([join $errs {; }])"; incr nfail; return }
    switch $kind {
        rel { set ok [expr {$b != 0 && abs($a-$b)/abs($b) <= $x}]
              set es "[if {$b != 0} {format %+.2f [expr {100*($a-$b)/abs($b)}]} else {string cat inf}] % (tol [expr {100*$x}] %)"
              set fa "[format %.3f [expr {$a*1e3}]] mV"; set fb "[format %.3f [expr {$b*1e3}]] mV" }
        abs { set ok [expr {abs($a-$b) <= $x}]
              set es "diff [format %+.3f [expr {($a-$b)*1e3}]] mV (tol [expr {$x*1e3}] mV)"
              set fa "[format %.3f [expr {$a*1e3}]] mV"; set fb "[format %.3f [expr {$b*1e3}]] mV" }
        fac { set ok [expr {$b != 0 && $a/$b > 0 && $a/$b <= $x && $a/$b >= 1.0/$x}]
              set es "ratio [if {$b != 0} {format %.3f [expr {$a/$b}]} else {string cat inf}] (tol x$x)"
              set fa "[format %.1f [expr {$a*1e6}]] uV"; set fb "[format %.1f [expr {$b*1e6}]] uV" }
    }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what lift_tran [format %-10s $fa] pctl_rail [format %-10s $fb] $es"
    if {!$ok} { incr nfail }
}
puts "rail_compare: lift_tran under $tag, pctl_rail under $rail_tag ($sim)"
foreach pt $points {
    set f0 [resfile $tag lift_tran $pt 0]; set f1 [resfile $tag lift_tran $pt 100e-6]; set fr [resfile $rail_tag pctl_rail $pt 0]
    set L0 [readres $f0]; set L1 [readres $f1]; set R [readres $fr]
    foreach r [list $L0 $L1 $R] f [list $f0 $f1 $fr] {
        if {[lindex $r 0] ne "ok"} { puts "note: $f: [lindex $r 1]" }
    }
    line ripple_100u $pt {num $L1 ripple_pp} {expr {[num $R vout_hf_100u] + [num $R vout_pp_5u]}}
    line ripple_0    $pt {num $L0 ripple_pp} {num $R vout_pp_5u}
    line release     $pt {expr {[num $L1 vout_peak_rel] - [num $L1 vout]}} {expr {[num $R vout_max_release] - [num $R vout_100u]}}
    line startup     $pt {expr {[num $L0 vout_peak_su] - [num $L0 vout]}} {expr {[num $R vout_peak_startup] - [num $R vout]}}
    # the overshoot row's figure is lift_tran's vout_peak: say which part sets it and whether
    # that part is compared above (not a check: no PASS or FAIL)
    if {![catch {list [num $L1 vout_peak] [num $L1 vout_peak_su] [num $L1 vout_peak_rel]} v]} {
        lassign $v pk su rl
        puts "info overshoot   [format %-11s $pt] lift_tran vout_peak@100e-6 [format %.5f $pk] V: [expr {$rl >= $su ? "the release peak (compared: release)" : "the start-up peak under 100 uA, [format %.1f [expr {($su-$rl)*1e3}]] mV above the release peak: NOT compared (pctl_rail starts at 5 uA)"}]"
    }
}
puts "rail_compare: [expr {$nfail ? "$nfail FAIL" : "all PASS"}]"
puts "CHECKS rail-compare: [expr {$nline - $nfail}] passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
