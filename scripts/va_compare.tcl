#!/usr/bin/env tclsh
# scripts/va_compare.tcl -- the Verilog-A view of lift (views/lift.va, build/views/lift.osdi)
# against the transistor-level block, at tt_27_1.8 and ss_125_1.62, loads 0 and 100 uA.
#   tclsh scripts/va_compare.tcl [-tag sch] [-points "tt_27_1.8 ss_125_1.62"]
#        [-set "name=value ..."]   override model parameters (all points), e.g. to show a FAIL
#        [-run 0|1] [-netlists build/spice] [-jobs 8]
#                                  -run 1: first run the missing transistor-level results
#                                  (lift_tran, ldo_psrr, ldo_dc) with bench/run.tcl under -tag/-netlists
#        [-fit 1]                  print the model card derived from the results under -tag
#                                  (how the cards below were made) and exit
#        [-sim build/sim]          where the transistor-level results are read (and -run
#                                  writes them); tests/t_va.tcl points it at tests/cases/va
#        [-out DIR]                where the model decks run (default <sim>/<tag>/va_lift)
#        [-osdi build/views/lift.osdi]  the compiled model (built from views/lift.va if stale)
#        [-loads "0 100e-6"]       a subset runs fewer model decks (tests/t_va.tcl); load_reg
#                                  and vin_drop need both loads
# Reads <sim>/<tag>/lift_tran/<pt>_<load>.res (the long-window keys ripple_fclk_long and
# iin_avg_long of bench/lift_tran.sp: results older than those keys are MISSING),
# <sim>/<tag>/ldo_psrr/<pt>_<load>.res and <sim>/<tag>/ldo_dc/<pt>_<load>.res; runs
# bench/va_lift.sp (the model card of the point replaces "* @CARD@") into <sim>/<tag>/va_lift/
# (or -out). One PASS/FAIL line per quantity;
# exit 1 on any FAIL or missing result. Run from anywhere (it cds to the repo root).
set root [file normalize [file join [file dirname [info script]] ..]]
set cwd [pwd]
cd $root
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung design.tcl]
source [file join $root tcl rung runs.tcl]
set o [rung::opts va_compare.tcl {tag sch points "tt_27_1.8 ss_125_1.62" set "" run 0
        netlists build/spice jobs 8 fit 0 sim build/sim out "" osdi build/views/lift.osdi loads "0 100e-6"} $argv]
dict with o {}
# paths: given ones relative to the caller's folder, the defaults relative to the repo root
foreach v {sim out osdi netlists} {
    if {[set $v] ne ""} { set $v [file normalize [file join [expr {"-$v" in $argv ? $cwd : $root}] [set $v]]] }
}
set N [rung::dget pump_stages]
set fclk [rung::dget fclk]
foreach l $loads { if {$l ni {0 100e-6}} {puts stderr "va_compare.tcl: -loads: '$l' is not 0 or 100e-6"; exit 2} }
if {![llength $loads]} {puts stderr "va_compare.tcl: -loads is empty"; exit 2}

# ---- measured model cards, POST-LAYOUT (tag pex, the CI set build/spice_pex: extracted cp5,
# ldo45 and pctl1 in the schematic top), refit in session 11 (2026-12-17) on the issue-16 design
# (the linear regulator pumpctl on the clock driver's supply, vpres of 5 footprints, no pump
# reservoir): input current at 0 uA 123 -> 183 uA (the regulator's 36 uA OTA tail and the
# clock driver's supply now passing the pass device), fclk ripple at 100 uA 42 -> 12 uV (no
# bursts). Produced by -fit 1 from build/sim/pex/{lift_tran,ldo_dc,ldo_psrr,pump_load_xcoupled}/
# <pt>_*.res of a make test on the working tree before the session's commit. Before: session 8,
# on the burst-comparator design. On the whole extracted lift (build/spice_pex_lift) the input
# current and start-up differ from this set (extracted clock driver, phi lines); the card follows
# the set CI compares against.
# tt = the .va defaults. The model is card-based: CI compares it with the post-layout
# results of the same run, so a design change that moves a figure fails the compare.
set cards {
  tt_27_1.8   {}
  ss_125_1.62 {vout_nom 4.47484 rout 72 rdo 2706 tstart 2.057e-05 iq 0.0001789 eff 0.9742 kv 0.9831 rpump 2.531e+04 vp_set 5.1177 psrr0_db 50.44 psrr_db 35.92 psrr0_lf_db 61.87 psrr_lf_db 45.09 ripple0 5.637e-06 ripple 1.21e-05 iq_ldo 1.32e-05}
}

# ---- helpers
proc readres {f} {
    if {![file exists $f]} {return {}}
    set d {}
    set fh [open $f]
    foreach line [split [read $fh] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> k v] && ![string match #* $k]} {dict set d $k [string trim $v]}
    }
    close $fh
    if {![dict exists $d status] || [dict get $d status] ne "ok"} {return {}}
    return $d
}
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }
proc simdir {tag bench} { return [file join $::sim $tag $bench] }

# ---- -fit: derive a card from the results under -tag
if {$fit} {
    foreach pt $points {
        lassign [split $pt _] c t v
        set r0 [readres [simdir $tag lift_tran]/${pt}_0.res]
        set r1 [readres [simdir $tag lift_tran]/${pt}_100e-6.res]
        set i0 [get $r0 iin_avg_long]
        set i1 [get $r1 iin_avg_long]
        set d0 [readres [simdir $tag ldo_dc]/${pt}_0.res]
        set d1 [readres [simdir $tag ldo_dc]/${pt}_100e-6.res]
        set p0 [readres [simdir $tag ldo_psrr]/${pt}_0.res]
        set p1 [readres [simdir $tag ldo_psrr]/${pt}_100e-6.res]
        set q0 [readres [simdir $tag pump_load_xcoupled]/${pt}_0.res]
        set q1 [readres [simdir $tag pump_load_xcoupled]/${pt}_130e-6.res]
        if {[catch {
            set von 1.0
            set card [list \
                vout_nom [format %.6g [get $r0 vout]] \
                rout [format %.4g [expr {([get $r0 vout]-[get $r1 vout])/100e-6}]] \
                rdo [format %.4g [expr {[get $d1 dropout]/100e-6}]] \
                tstart [format %.4g [expr {[get $r1 t_startup] - $von/$v*1e-6}]] \
                iq [format %.4g [expr {-$i0}]] \
                eff [format %.4g [expr {($N+1)*100e-6/(-$i1+$i0)}]] \
                kv [format %.4g [expr {[get $q0 vp_avg]/(($N+1)*$v)}]] \
                rpump [format %.4g [expr {([get $q0 vp_avg]-[get $q1 vp_avg])/130e-6}]] \
                vp_set [format %.5g [get $r0 vp_avg]] \
                psrr0_db [format %.4g [get $p0 psrr_fclk]] psrr_db [format %.4g [get $p1 psrr_fclk]] \
                psrr0_lf_db [format %.4g [get $p0 psrr_1k]] psrr_lf_db [format %.4g [get $p1 psrr_1k]] \
                ripple0 [format %.4g [get $r0 ripple_fclk_long]] ripple [format %.4g [get $r1 ripple_fclk_long]] \
                iq_ldo [format %.4g [get $d0 iq]]]
        } err]} { puts stderr "va_compare.tcl -fit $pt: missing/invalid result ($err)"; exit 1 }
        puts "$pt {$card}"
    }
    exit 0
}

# ---- optional: run the missing transistor-level results
if {$run} {
    set plan {}
    foreach pt $points {
        lassign [split $pt _] c t v
        foreach l $loads { foreach b {lift_tran ldo_psrr ldo_dc} {
            if {![dict size [readres [simdir $tag $b]/${pt}_$l.res]]} {
                lappend plan "-bench $b -corner $c -temp $t -vin $v -load $l -tag $tag -netlists $netlists -out $sim"
            }
        } }
    }
    if {[llength $plan]} {
        puts "va_compare: running [llength $plan] transistor-level bench(es) (lift_tran ~1-4 min each on the CI set, 10-16 min on the whole extracted lift)"
        rung::run_benches $plan [file join $sim $tag va_plan.txt] $jobs "va_compare bench"
    }
}

# ---- the model: build (if stale), one deck per point and load, run in parallel
if {![file exists $osdi] || [file mtime $osdi] < [file mtime views/lift.va]} {
    file mkdir [file dirname $osdi]
    exec -ignorestderr openvaf views/lift.va -o $osdi
}
set fh [open bench/va_lift.sp]; set body [read $fh]; close $fh
set n [regsub -line {^pre_osdi \S+$} $body "pre_osdi $osdi" body]
if {$n != 1} {puts stderr "va_compare.tcl: bench/va_lift.sp: want one 'pre_osdi <file>' line, found $n"; exit 1}
foreach kv $set {
    if {![regexp {^[a-z_][a-z0-9_]*=[-+0-9.eE]+$} $kv]} {puts stderr "va_compare.tcl: -set entry '$kv' is not name=number"; exit 1}
}
set vdir [expr {$out ne "" ? $out : [simdir $tag va_lift]}]
file mkdir $vdir
set nhome [rung::ngspice_home $vdir]
set pids {}
set t0 [clock milliseconds]
foreach pt $points {
    lassign [split $pt _] c t v
    if {![dict exists $cards $pt]} {puts stderr "va_compare.tcl: no model card for point $pt (known: [dict keys $cards])"; exit 1}
    set card [dict get $cards $pt]
    foreach kv $set { lassign [split $kv =] k x; dict set card $k $x }
    set cardtxt [expr {[llength $card] ? "+ [join [lmap {k x} $card {string cat $k = $x}] { }]" : "* (card: .va defaults)"}]
    foreach l $loads {
        set plist "vin=$v iload=[expr {double($l)}] fclk=$fclk"
        set deck "* va_lift $pt load $l tag $tag  overrides: $set\n.temp $t\n.param $plist\n.csparam $plist\n"
        append deck [string map [list "* @CARD@" $cardtxt] $body]
        set base [file join $vdir ${pt}_$l]
        rung::write_file $base.sp $deck
        # a pipe per run: all start now, close waits for each (and reaps it)
        # one OpenMP thread per ngspice (rung::ngspice_home): the four decks run at once
        lappend pids [open [list | sh -c "HOME='$nhome' ngspice -b '$base.sp' > '$base.log' 2>&1"] r]
    }
}
foreach p $pids { catch {close $p} }
set vsecs [expr {([clock milliseconds]-$t0)/1000.0}]

# ---- compare
# tolerances: name -> {kind value}; rel = |m-r|/|r|, abs = |m-r|, fac = m/r within 1/x..x.
# Every one is strictly inside the errors a card can carry: a parameter off by x2 or x0.5, a
# swapped sign, or the figure of the other load (min taken for max) must FAIL (tests/t_va.tcl
# holds the x2 and x0.5 of every compared card parameter on tests/cases/va/).
# Measured scatter (session 7, tag pex, the CI set build/spice_pex): the same extracted
# circuit run twice, the second time with the element order of the extracted pump and LDO
# reversed (what differs between two extractions of one layout), at tt_27_1.8 / ss_125_1.62:
#   40-period figures of lift_tran (2 us window, 0 or 1 regulation burst in it):
#     ripple_fclk 0 uA 148 / 115 uV, 25.3 / 4.0 uV; 100 uA 65 / 78 uV, 59 / 40 uV (x1.2 .. x6.3)
#     iin 0 uA 134 / 105 uA, 115 / 120 uA (up to 28 %); earlier sessions: 124 vs 260 uV
#     (tt, 100 uA) and 98.6 vs 122.3 uA (ss, 0 uA) between two extractions
#   long-window figures (ripple_fclk_long, iin_avg_long: 600 periods = 30 us):
#     ripple 0 uA 9.4 / 7.6 uV, 3.9 / 4.8 uV (x1.23); 100 uA 42.5 / 44.8 uV, 69.4 / 71.6 uV
#     iin 0 uA 124.4 / 122.4 uA, 128.35 / 128.42 uA (1.7 %); 100 uA 754 / 756, 769 / 769 uA
#   vout 0.006 %, t_startup 0.1 %, vp_avg 0.03 %; the LDO's own benches are DC/AC, not bursty.
# So ripple and input current are compared on the long-window keys (the 40-period ripple is
# the spec row's figure, but it measures which burst fell in the window, not the model).
#   vout       0.05 %: catches vout_nom taken at 100 uA (0.09 % tt, 0.17 % ss); model 0.01 %
#   load_reg   1 mV abs: rout x2 / x0.5 moves it by >= 1.9 mV (3.8..7.3 mV), a sign flip by
#              7.6 mV; model-to-transistor 0.3..0.5 mV, run-to-run 0.3 mV
#   t_startup  10 %: the model's start-up is load-independent; ss 0 vs 100 uA differ 2.6 %
#   iin        5 % at 100 uA (0.3 % scatter), 10 % at 0 uA (1.7 % scatter): iq x0.5 / x2 is
#              -50 / +100 % at 0 uA, eff x0.5 +80 % at 100 uA (x2 is outside eff's range)
#   vp_avg     1 %: the model regulates vp 20..25 mV (0.4..0.5 %) above the transistor mean
#              at 0 uA (smooth comparator); vp_set x2 / x0.5 is far outside
#   ripple     x1.6 (no absolute floor): long-window scatter x1.23 at 0 uA (4..9 uV),
#              5 % at 100 uA; x2 and x0.5 fail at every point; ripple0 for ripple is x4..x18
#   psrr_fclk, psrr_1k  1 dB: a factor 2 is 6 dB; 0 vs 100 uA differ 14..17 dB; model <= 0.33 dB
#   iq_ldo, dropout     5 %: DC results the model reproduces exactly (rdo = dropout/100 uA)
# Not compared: kv and rpump (the pump's open-loop strength) are hidden behind the regulator
# at these points: kv x2 and rpump x2 or x0.5 change none of the figures above (kv x0.5
# drops VOUT out at 100 uA and fails; pump_load_xcoupled would be their reference).
set tol {
    vout       {rel 0.0005}
    load_reg   {abs 1e-3}
    t_startup  {rel 0.10}
    iin        {rel 0.05}
    iin0       {rel 0.10}
    vp_avg     {rel 0.01}
    ripple     {fac 1.6}
    psrr_fclk  {abs 1.0}
    psrr_1k    {abs 1.0}
    iq_ldo     {rel 0.05}
    dropout    {rel 0.05}
}
set nfail 0; set nline 0
proc line {q pt l ref mod} {
    global tol nfail nline
    incr nline
    set k $q
    if {$q eq "iin" && $l == 0} { set k iin0 }
    lassign [dict get $tol $k] kind x
    set what "[format %-10s $q] [format %-20s ${pt}_$l]"
    if {$ref eq "" || $mod eq "" || ![string is double -strict $ref] || ![string is double -strict $mod]} {
        puts "FAIL $what MISSING (transistor '$ref', model '$mod')"; incr nfail; return
    }
    switch $kind {
        rel { set e [expr {abs($mod-$ref)/abs($ref)}]; set ok [expr {$e <= $x}]; set es "[format %.2f [expr {100*$e}]] % (tol [expr {100*$x}] %)" }
        abs { set e [expr {abs($mod-$ref)}]; set ok [expr {$e <= $x}]; set es "[format %.3g $e] (tol $x)" }
        fac { set e [expr {$ref != 0 ? $mod/$ref : 1e9}]
              set ok [expr {$e <= $x && $e >= 1.0/$x}]
              set es "ratio [format %.2f $e] (tol x$x)" }
    }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what transistor [format %-12.6g $ref] model [format %-12.6g $mod] $es"
    if {!$ok} {incr nfail}
}
puts "va_compare: tag $tag, model [file tail $osdi] ([expr {$set eq "" ? "measured cards" : "overrides: $set"}]), model runs ${vsecs}s"
foreach pt $points {
    set T {}; set M {}
    foreach l $loads {
        set r [readres [simdir $tag lift_tran]/${pt}_$l.res]
        if {[string is double -strict [get $r iin_avg_long]]} { dict set r iin [expr {-[dict get $r iin_avg_long]}] }
        set p [readres [simdir $tag ldo_psrr]/${pt}_$l.res]
        foreach k {psrr_fclk psrr_1k} { if {[dict exists $p $k]} {dict set r $k [dict get $p $k]} }
        # ldo_dc: iq at 0 uA, dropout (its own fixed 100 uA instance) from the 100 uA run
        set q [readres [simdir $tag ldo_dc]/${pt}_$l.res]
        if {$l == 0 && [dict exists $q iq]} {dict set r iq_ldo [dict get $q iq]}
        if {$l != 0 && [dict exists $q dropout]} {dict set r dropout [dict get $q dropout]}
        dict set T $l $r
        # model results: RESULT lines of the log
        set m {}
        set f [file join $vdir ${pt}_$l.log]
        set fh [open $f]; set txt [read $fh]; close $fh
        foreach ln [split $txt \n] { if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $ln -> k x]} {dict set m $k $x} }
        if {[regexp -line {^Error:.*} $txt err]} {puts "note: model log $f: $err"}
        dict set M $l $m
    }
    foreach l $loads {
        set r [dict get $T $l]; set m [dict get $M $l]
        line vout $pt $l [get $r vout] [get $m vout]
        line t_startup $pt $l [get $r t_startup] [get $m t_startup]
        line iin $pt $l [get $r iin] [get $m iin_long]
        line vp_avg $pt $l [get $r vp_avg] [get $m vp_avg]
        line ripple $pt $l [get $r ripple_fclk_long] [get $m ripple_fclk_long]
        line psrr_fclk $pt $l [get $r psrr_fclk] [get $m psrr_fclk]
        line psrr_1k $pt $l [get $r psrr_1k] [get $m psrr_1k]
        if {$l == 0} { line iq_ldo $pt $l [get $r iq_ldo] [get $m iq_ldo] } \
        else         { line dropout $pt $l [get $r dropout] [get $m dropout] }
    }
    if {[llength $loads] < 2} continue
    set r0 [get [dict get $T 0] vout]; set r1 [get [dict get $T 100e-6] vout]
    set m0 [get [dict get $M 0] vout]; set m1 [get [dict get $M 100e-6] vout]
    if {[string is double -strict $r0] && [string is double -strict $r1] && [string is double -strict $m0] && [string is double -strict $m1] && "" ni [list $r0 $r1 $m0 $m1]} {
        line load_reg $pt 0-100u [expr {$r0-$r1}] [expr {$m0-$m1}]
    } else { line load_reg $pt 0-100u "" "" }
    set vd [get [dict get $M 100e-6] vin_drop]
    puts "info [format %-10s vin_drop] [format %-20s ${pt}_100e-6] model: VOUT within 1 % down to VIN = $vd V (no transistor-level reference)"
}
puts "va_compare: [expr {$nfail ? "$nfail FAIL" : "all PASS"}]"
puts "CHECKS va-compare: [expr {$nline - $nfail}] passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
