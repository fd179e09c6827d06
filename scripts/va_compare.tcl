#!/usr/bin/env tclsh
# scripts/va_compare.tcl -- the Verilog-A view of lift (views/lift.va, build/views/lift.osdi)
# against the transistor-level block, at tt_27_1.8 and ss_125_1.62, loads 0 and 100 uA.
#   tclsh scripts/va_compare.tcl [-tag sch] [-points "tt_27_1.8 ss_125_1.62"]
#        [-set "name=value ..."]   override model parameters (all points), e.g. to show a FAIL
#        [-run 0|1] [-netlists build/spice] [-jobs 8]
#                                  -run 1: first run the missing transistor-level results
#                                  (lift_tran, ldo_psrr) with bench/run.tcl under -tag/-netlists
#        [-fit 1]                  print the model card derived from the results under -tag
#                                  (how the cards below were made) and exit
# Reads build/sim/<tag>/lift_tran/<pt>_<load>.res (+ iin_avg from its .log) and
# build/sim/<tag>/ldo_psrr/<pt>_<load>.res; runs bench/va_lift.sp (the model card of the
# point replaces "* @CARD@") into build/sim/<tag>/va_lift/. One PASS/FAIL line per quantity;
# exit 1 on any FAIL or missing result. Run from anywhere (it cds to the repo root).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung design.tcl]
set o [rung::opts va_compare.tcl {tag sch points "tt_27_1.8 ss_125_1.62" set "" run 0
        netlists build/spice jobs 8 fit 0} $argv]
dict with o {}
set N [rung::dget pump_stages]
set fclk [rung::dget fclk]
set loads {0 100e-6}
set osdi build/views/lift.osdi

# ---- measured model cards, POST-LAYOUT (tag pex, the CI set build/spice_pex: extracted cp5 +
# ldo45 in the schematic top), 2026-12-16, refit in session 5 after the LDO caps moved over its
# rows with Cc 4 footprints (psrr0 53.5 -> 50.2 dB at tt). Produced by -fit 1 from
# build/sim/pex/{lift_tran,ldo_dc,ldo_psrr,pump_load_xcoupled}/<pt>_*.res.
# On the whole extracted lift (build/spice_pex_lift) the input current at 0 uA is 135 uA
# instead of 97 uA (the extracted clock driver and the phi lines to the pump) and t_startup
# 19.4 instead of 17.1 us at tt; the card follows the set CI compares against.
# tt = the .va defaults. The model is card-based: CI compares it with the post-layout
# results of the same run, so a design change that moves a figure fails the compare.
set cards {
  tt_27_1.8   {}
  ss_125_1.62 {vout_nom 4.47587 rout 77 rdo 2706 tstart 1.723e-05 iq 0.0001165 eff 0.9404 kv 0.9831 rpump 2.533e+04 vp_set 5.079 psrr0_db 50.44 psrr_db 35.92 psrr0_lf_db 61.87 psrr_lf_db 45.09 ripple0 1.554e-05 ripple 7.528e-05 iq_ldo 1.32e-05}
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
proc logmeas {f name} {
    if {![file exists $f]} {return ""}
    set fh [open $f]; set t [read $fh]; close $fh
    if {[regexp -line "^$name\\s*=\\s*(\\S+)" $t -> v]} {return $v}
    return ""
}
proc get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : ""} }
proc simdir {tag bench} { return [file join build sim $tag $bench] }

# ---- -fit: derive a card from the results under -tag
if {$fit} {
    foreach pt $points {
        lassign [split $pt _] c t v
        set r0 [readres [simdir $tag lift_tran]/${pt}_0.res]
        set r1 [readres [simdir $tag lift_tran]/${pt}_100e-6.res]
        set i0 [logmeas [simdir $tag lift_tran]/${pt}_0.log iin_avg]
        set i1 [logmeas [simdir $tag lift_tran]/${pt}_100e-6.log iin_avg]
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
                ripple0 [format %.4g [get $r0 ripple_fclk]] ripple [format %.4g [get $r1 ripple_fclk]] \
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
        foreach l $loads { foreach b {lift_tran ldo_psrr} {
            if {![dict size [readres [simdir $tag $b]/${pt}_$l.res]]} {
                lappend plan "-bench $b -corner $c -temp $t -vin $v -load $l -tag $tag -netlists $netlists"
            }
        } }
    }
    if {[llength $plan]} {
        puts "va_compare: running [llength $plan] transistor-level bench(es) (lift_tran ~10-15 min each)"
        set pf [file join build sim $tag va_plan.txt]
        file mkdir [file dirname $pf]
        rung::write_file $pf "[join $plan \n]\n"
        catch {exec xargs -P $jobs -L 1 tclsh bench/run.tcl < $pf >@ stdout 2>@ stderr}
    }
}

# ---- the model: build (if stale), one deck per point and load, run in parallel
if {![file exists $osdi] || [file mtime $osdi] < [file mtime views/lift.va]} {
    file mkdir [file dirname $osdi]
    exec -ignorestderr openvaf views/lift.va -o $osdi
}
set fh [open bench/va_lift.sp]; set body [read $fh]; close $fh
foreach kv $set {
    if {![regexp {^[a-z_][a-z0-9_]*=[-+0-9.eE]+$} $kv]} {puts stderr "va_compare.tcl: -set entry '$kv' is not name=number"; exit 1}
}
set vdir [simdir $tag va_lift]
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
# tolerances: name -> {kind value}; rel = |m-r|/|r|, abs = |m-r|, fac = m/r within 1/x..x or |m-r| <= floor
# At 0 uA the pump runs in short bursts (skip regulation) and two figures become
# ill-conditioned: the same post-layout circuit extracted twice (identical devices and caps,
# only the element order differs) gave iin 98.6 vs 122.3 uA at ss (2 us average window, 0
# or 1 burst in it) and fclk ripple 66.7 vs 22.9 uV at tt. So at 0 uA the input current
# gets 30 %. The fclk ripple scatters at every load (three clean CI runs of the same layout,
# tt 100 uA: 123.8, 123.8 and 259.5 uV; the burst pattern of the skip regulator is
# sensitive to the element order), so it is compared within x2 or 300 uV absolute, 15 % of
# the 2 mV limit the figure serves.
set tol {
    vout       {rel 0.01}
    load_reg   {abs 1e-3}
    t_startup  {rel 0.20}
    iin        {rel 0.15}
    iin0       {rel 0.30}
    vp_avg     {rel 0.01}
    ripple     {fac 2.0 300e-6}
    psrr_fclk  {abs 1.0}
}
set nfail 0
proc line {q pt l ref mod} {
    global tol nfail
    set k $q
    if {$q eq "iin" && $l == 0} { set k iin0 }
    lassign [dict get $tol $k] kind x floor
    set what "[format %-10s $q] [format %-20s ${pt}_$l]"
    if {$ref eq "" || $mod eq "" || ![string is double -strict $ref] || ![string is double -strict $mod]} {
        puts "FAIL $what MISSING (transistor '$ref', model '$mod')"; incr nfail; return
    }
    switch $kind {
        rel { set e [expr {abs($mod-$ref)/abs($ref)}]; set ok [expr {$e <= $x}]; set es "[format %.2f [expr {100*$e}]] % (tol [expr {100*$x}] %)" }
        abs { set e [expr {abs($mod-$ref)}]; set ok [expr {$e <= $x}]; set es "[format %.3g $e] (tol $x)" }
        fac { set e [expr {$ref != 0 ? $mod/$ref : 1e9}]
              set ok [expr {($e <= $x && $e >= 1.0/$x) || abs($mod-$ref) <= $floor}]
              set es "ratio [format %.2f $e] (tol x$x or $floor abs)" }
    }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $what transistor [format %-12.6g $ref] model [format %-12.6g $mod] $es"
    if {!$ok} {incr nfail}
}
puts "va_compare: tag $tag, model [file tail $osdi] ([expr {$set eq "" ? "measured cards" : "overrides: $set"}]), model runs ${vsecs}s"
foreach pt $points {
    set T {}; set M {}
    foreach l $loads {
        set r [readres [simdir $tag lift_tran]/${pt}_$l.res]
        if {[dict size $r]} {
            dict set r iin [expr {-[logmeas [simdir $tag lift_tran]/${pt}_$l.log iin_avg]}]
        }
        set p [readres [simdir $tag ldo_psrr]/${pt}_$l.res]
        if {[dict size $p]} {dict set r psrr_fclk [dict get $p psrr_fclk]}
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
        line iin $pt $l [get $r iin] [get $m iin]
        line vp_avg $pt $l [get $r vp_avg] [get $m vp_avg]
        line ripple $pt $l [get $r ripple_fclk] [get $m ripple_fclk]
        line psrr_fclk $pt $l [get $r psrr_fclk] [get $m psrr_fclk]
    }
    set r0 [get [dict get $T 0] vout]; set r1 [get [dict get $T 100e-6] vout]
    set m0 [get [dict get $M 0] vout]; set m1 [get [dict get $M 100e-6] vout]
    if {[string is double -strict $r0] && [string is double -strict $r1] && [string is double -strict $m0] && [string is double -strict $m1] && "" ni [list $r0 $r1 $m0 $m1]} {
        line load_reg $pt 0-100u [expr {$r0-$r1}] [expr {$m0-$m1}]
    } else { line load_reg $pt 0-100u "" "" }
    set vd [get [dict get $M 100e-6] vin_drop]
    puts "info [format %-10s vin_drop] [format %-20s ${pt}_100e-6] model: VOUT within 1 % down to VIN = $vd V (no transistor-level reference)"
}
puts "va_compare: [expr {$nfail ? "$nfail FAIL" : "all PASS"}]"
exit [expr {$nfail ? 1 : 0}]
