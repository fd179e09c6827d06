#!/usr/bin/env tclsh
# bench/mc.tcl -- parallel, fixed-seed mismatch Monte Carlo report (make mc-report).
#   tclsh bench/mc.tcl [-runs 200] [-jobs 4] [-chunks 4] [-corner tt] [-temp 27] [-vin 1.8]
#                      [-seed0 1216] [-offset 1] [-netlists build/spice] [-out build/sim/mc]
# Two benches, each split into -chunks fixed chunks run by bench/run.tcl under <corner>_mm:
#   bench/vout_mc_chunk.sp  reference + LDO start-up transient: vout, vref, EA offset
#                           v(fb)-v(vref) in the chain, divider ratio vout/v(fb)
#   bench/ldo_offset_mc.sp  LDO alone (vref from a source) at DC + the input pair alone:
#                           whole-EA offset, pair offset (docs/matching.md)
# Seeds (documented in the report): chunk j of vout_mc_chunk uses seed0 + j, chunk j of
# ldo_offset_mc uses seed0 + 1000 + j; every draw is preceded by mc_source, so a run's
# values depend only on (seed0, runs, chunks) -- NOT on -jobs, which only sets how many
# ngspice processes run at once (at most -jobs). Per-run values are merged here.
# Writes <out>/report.txt (stamped), <out>/runs.txt (every run), prints "mc: run k/N ...".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung design.tcl]
set o [rung::opts mc.tcl {runs 200 jobs 4 chunks 4 corner tt temp 27 vin 1.8 seed0 1216
                          offset 1 netlists build/spice out build/sim/mc} $argv]
dict with o {}
foreach {k v} [list runs $runs jobs $jobs chunks $chunks seed0 $seed0] {
    if {![string is integer -strict $v] || $v < 1} {puts stderr "mc.tcl: -$k must be a positive integer"; exit 2}
}
# ngspice prints a vector with 6 significant digits ($&s): seeds must stay below 1e6 to
# reach setseed unchanged (20261216 and 20261217 would both become 2.02612e+07)
if {$seed0 + 1000 + $chunks >= 999999} {puts stderr "mc.tcl: -seed0 must be < 998999-chunks"; exit 2}
if {$runs < 2} {puts stderr "mc.tcl: -runs must be >= 2"; exit 2}
set chunks [expr {min($chunks, $runs)}]
set vout_nom [rung::dget vout_nom]
set vref_nom [rung::dget vref_nom]
set lim 0.02            ;# spec rows vout and mc: +-2 % of 4.5 V
set trim_lsb 2.28e-3    ;# bandgap trim step on vref (docs/hand_ref.md, bench/vout_mc.sp)
set out [file normalize $out]
set nlabs [file normalize $netlists]
file delete -force [file join $out chunks]
file mkdir [file join $out chunks]
set pt "${corner}_${temp}_${vin}_0"

# ---- the job list: {bench chunk seed k0 n}
set todo {}
set benches [list vout_mc_chunk]
if {$offset} { lappend benches ldo_offset_mc }
foreach b $benches {
    set base [expr {$b eq "vout_mc_chunk" ? $seed0 : $seed0 + 1000}]
    set k0 0
    for {set j 0} {$j < $chunks} {incr j} {
        set n [expr {($runs * ($j+1)) / $chunks - ($runs * $j) / $chunks}]
        lappend todo [list $b $j [expr {$base + $j}] $k0 $n]
        incr k0 $n
    }
}
proc logf {b j} {
    global out pt
    return [file join $out chunks ${b}_c$j mc $b $pt.log]
}
proc resf {b j} { return [regsub {\.log$} [logf $b $j] .res] }

# ---- run, at most $jobs at once, streaming progress from the ngspice logs
set t0 [clock milliseconds]
set running {}          ;# chan -> job
set seen [dict create]  ;# bench -> number of MCRUN lines printed
foreach b $benches { dict set seen $b 0 }
set printed [dict create]
proc poll_progress {} {
    global todo_all printed seen runs
    foreach job $todo_all {
        lassign $job b j seed k0
        set f [logf $b $j]
        if {![file exists $f]} continue
        set fh [open $f]; set txt [read $fh]; close $fh
        foreach line [split $txt \n] {
            if {![regexp {^MCRUN (\d+) (.*)$} $line -> k rest]} continue
            if {[dict exists $printed $b,$j,$k]} continue
            dict set printed $b,$j,$k 1
            dict incr seen $b
            set kv [dict create {*}$rest]
            if {$b eq "ldo_offset_mc"} { set k [expr {$k0 + $k}] }
            set tag [expr {$b eq "vout_mc_chunk" ? "mc" : "mc offset"}]
            if {$b eq "vout_mc_chunk"} {
                set what [format "vout=%.4f V vref=%.4f V" [dict get $kv vout] [dict get $kv vref]]
            } else {
                set what [format "EA offset=%+.3f mV pair=%+.3f mV" [expr {1e3*[dict get $kv eaos]}] [expr {1e3*[dict get $kv paos]}]]
            }
            puts "$tag: run [dict get $seen $b]/$runs (#$k) $what"
        }
    }
    flush stdout
}
set todo_all $todo
puts "mc: $runs runs x [llength $benches] bench(es) in $chunks chunks each, <= $jobs ngspice at once, ${corner}_mm $temp C $vin V, seed0 $seed0"
set failed {}
while {[llength $todo] || [dict size $running]} {
    while {[llength $todo] && [dict size $running] < $jobs} {
        set todo [lassign $todo job]
        lassign $job b j seed k0 n
        set params [list runs=$n seed=$seed]
        if {$b eq "vout_mc_chunk"} { lappend params k0=$k0 }
        set cmd [list tclsh [file join $root bench run.tcl] -bench $b -corner ${corner}_mm -temp $temp \
                     -vin $vin -load 0 -netlists $nlabs -out [file join $out chunks ${b}_c$j] -tag mc \
                     -params $params]
        set ch [open "|$cmd 2>@1" r]
        fconfigure $ch -blocking 0
        dict set running $ch $job
    }
    after 1000
    poll_progress
    dict for {ch job} $running {
        read $ch
        if {[eof $ch]} {
            fconfigure $ch -blocking 1
            if {[catch {close $ch} err]} { lappend failed "[lindex $job 0] chunk [lindex $job 1]: $err" }
            dict unset running $ch
        }
    }
}
poll_progress
set secs [expr {([clock milliseconds]-$t0)/1000.0}]

# ---- merge
set data [dict create]   ;# bench -> k -> dict
foreach job $todo_all {
    lassign $job b j seed k0 n
    set f [resf $b $j]
    if {![file exists $f]} { lappend failed "$b chunk $j: no result file"; continue }
    set fh [open $f]; set r [read $fh]; close $fh
    if {![regexp -line {^status ok$} $r]} { lappend failed "$b chunk $j: [lindex [regexp -inline -line {^status.*$} $r] 0]" }
    set fh [open [logf $b $j]]; set txt [read $fh]; close $fh
    set got 0
    foreach line [split $txt \n] {
        if {[regexp {^MCRUN (\d+) (.*)$} $line -> k rest]} {
            if {$b eq "ldo_offset_mc"} { set k [expr {$k0 + $k}] }
            dict set data $b $k [dict create {*}$rest]; incr got
        }
    }
    if {$got != $n} { lappend failed "$b chunk $j: $got of $n runs" }
}
if {[llength $failed]} {
    foreach f $failed { puts stderr "mc.tcl: FAILED $f" }
}

proc stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x-$m)**2}] }
    return [list $n $m [expr {sqrt($ss/($n-1))}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
# histogram in text bins: lo..hi in nb bins plus under/overflow
proc hist {xs lo hi nb unit scale mark} {
    set w [expr {($hi-$lo)/double($nb)}]
    set c [lrepeat [expr {$nb+2}] 0]
    foreach x $xs {
        set i [expr {$x < $lo ? 0 : ($x >= $hi ? $nb+1 : 1 + int(($x-$lo)/$w))}]
        lset c $i [expr {[lindex $c $i]+1}]
    }
    set mx [tcl::mathfunc::max {*}$c 1]
    set lines {}
    for {set i 0} {$i < $nb+2} {incr i} {
        if {$i == 0} { set lab [format "      < %8.4f" [expr {$lo*$scale}]]
        } elseif {$i == $nb+1} { set lab [format "     >= %8.4f" [expr {$hi*$scale}]]
        } else { set a [expr {$lo+($i-1)*$w}]; set lab [format "%8.4f..%-8.4f" [expr {$a*$scale}] [expr {($a+$w)*$scale}]] }
        set n [lindex $c $i]
        lappend lines [format "  %s %s %4d %s" $lab $unit $n [string repeat $mark [expr {int(ceil(50.0*$n/$mx))}]]]
    }
    return [join $lines \n]
}

set rep {}
lappend rep "rung-lift mismatch Monte Carlo -- ${corner}_mm (kit mismatch sections, mc_source), $temp C, VIN $vin V, no load"
lappend rep [exec tclsh [file join $root tcl rung stamp.tcl]]
lappend rep "runs $runs per bench, $chunks fixed chunks per bench, <= $jobs ngspice at once, wall time [format %.1f $secs] s"
set sl {}
foreach job $todo_all { lassign $job b j seed k0 n; lappend sl "$b c$j: seed $seed runs $k0..[expr {$k0+$n-1}]" }
lappend rep "seeds (setseed, then mc_source before every draw): [join $sl {; }]"
if {[llength $failed]} { lappend rep "FAILED: [join $failed {; }]" }
lappend rep ""
set runsf {}
if {[dict exists $data vout_mc_chunk]} {
    set vo {}; set vt {}; set vr {}; set eo {}; set dv {}
    set ks [lsort -integer [dict keys [dict get $data vout_mc_chunk]]]
    lappend runsf "# k vout vref vout_trimmed eaos div"
    foreach k $ks {
        set d [dict get $data vout_mc_chunk $k]
        set v [dict get $d vout]; set r [dict get $d vref]
        set t [expr {$v*$vref_nom/$r}]
        lappend vo $v; lappend vr $r; lappend vt $t; lappend eo [dict get $d eaos]; lappend dv [dict get $d div]
        lappend runsf "$k $v $r $t [dict get $d eaos] [dict get $d div]"
    }
    set hq [expr {0.5*$trim_lsb/$vref_nom}]
    lappend rep "limit: VOUT within +-2 % of $vout_nom V (spec rows vout, mc); trimmed = vout x vref_nom/vref"
    lappend rep "(per-die bandgap trim, docs/hand_ref.md) plus the worst half trim step ([format %.3f [expr {100*$hq}]] %) on every run and on 3 sigma"
    lappend rep ""
    lappend rep [format "%-26s %10s %10s %10s %10s %12s %8s %10s" row mean sigma min max worst|dev| 3sig-dev yield]
    foreach {name xs nom q} [list "VOUT untrimmed (V)" $vo $vout_nom 0 "VOUT trimmed (V)" $vt $vout_nom $hq] {
        lassign [stats $xs] n m s mn mx
        set wk -1; set wd -1
        foreach k $ks x $xs { set d [expr {abs($x-$nom)/$nom}]; if {$d > $wd} {set wd $d; set wk $k} }
        set pass 0
        foreach x $xs { if {abs($x-$nom)/$nom + $q <= $lim} {incr pass} }
        set d3 [expr {(abs($m-$nom)+3*$s)/$nom + $q}]
        lappend rep [format "%-26s %10.5f %10.5f %10.5f %10.5f %8.3f%%#%-3d %7.3f%% %5.1f%%" $name $m $s $mn $mx [expr {100*($wd+$q)}] $wk [expr {100*$d3}] [expr {100.0*$pass/$n}]]
        dict set summary $name [list $m $s $wd $wk $d3 $pass $n]
    }
    foreach {name xs sc un} [list "VREF (mV)" $vr 1e3 "" "EA offset fb-vref (mV)" $eo 1e3 "" "divider vout/fb" $dv 1 ""] {
        lassign [stats $xs] n m s mn mx
        lappend rep [format "%-26s %10.4f %10.4f %10.4f %10.4f %12s %8s %10s" $name [expr {$m*$sc}] [expr {$s*$sc}] [expr {$mn*$sc}] [expr {$mx*$sc}] - - -]
    }
    set d3 [lindex [dict get $summary "VOUT trimmed (V)"] 4]
    lappend rep ""
    lappend rep "mc row (trimmed |mean +- 3 sigma - 4.5 V|/4.5 V <= 2 %): [format %.3f [expr {100*$d3}]] % -> [expr {$d3 <= $lim ? "PASS" : "FAIL"}];\
 untrimmed [format %.3f [expr {100*[lindex [dict get $summary {VOUT untrimmed (V)}] 4]}]] %"
    lappend rep ""
    lappend rep "histogram VOUT untrimmed (limits 4.41 / 4.59 V):"
    lappend rep [hist $vo 4.41 4.59 18 V 1 #]
    lappend rep "histogram VOUT trimmed:"
    lappend rep [hist $vt 4.47 4.53 12 V 1 #]
}
if {[dict exists $data ldo_offset_mc]} {
    set ea {}; set pa {}; set dvo {}
    foreach k [lsort -integer [dict keys [dict get $data ldo_offset_mc]]] {
        set d [dict get $data ldo_offset_mc $k]
        lappend ea [dict get $d eaos]; lappend pa [dict get $d paos]; lappend dvo [dict get $d vout]
    }
    lappend rep ""
    lappend rep "LDO error amplifier offset (bench/ldo_offset_mc.sp, vref from a source, DC):"
    lappend rep [format "%-26s %10s %10s %10s %10s" row mean sigma min max]
    foreach {name xs sc} [list "EA offset fb-vref (mV)" $ea 1e3 "input pair alone (mV)" $pa 1e3 "LDO vout (V)" $dvo 1] {
        lassign [stats $xs] n m s mn mx
        lappend rep [format "%-26s %10.4f %10.4f %10.4f %10.4f" $name [expr {$m*$sc}] [expr {$s*$sc}] [expr {$mn*$sc}] [expr {$mx*$sc}]]
    }
    set ps [lindex [stats $pa] 2]
    set pel [expr {sqrt(2)*8.2e-3/sqrt(2*10*4)}]
    lappend rep [format "Pelgrom (kit sw_mm_vth0 nfet_g5v0d10v5 = 8.2 mV um per device, 2 x W10/L4 per side): %.3f mV; MC pair / Pelgrom = %.3f" \
                     [expr {1e3*$pel}] [expr {$ps/$pel}]]
}
set rtxt "[join $rep \n]\n"
rung::write_file [file join $out report.txt] $rtxt
rung::write_file [file join $out runs.txt] "[join $runsf \n]\n"
puts ""
puts -nonewline $rtxt
puts "mc: report [file join $out report.txt] ([format %.1f $secs] s)"
exit [expr {[llength $failed] ? 1 : 0}]
