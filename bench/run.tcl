#!/usr/bin/env tclsh
# bench/run.tcl -- run one ngspice bench at one PVT/load point and write its results.
#   tclsh bench/run.tcl -bench ldo_lg -corner tt -temp 27 -vin 1.8 -load 0 \
#         [-netlists build/spice] [-out build/sim] [-tag sch] [-bench_dir bench]
# Writes <out>/<tag>/<bench>/<corner>_<temp>_<vin>_<load>.res with lines "key value",
# plus "status ok" or "status error <why>". Exits 1 on any error: simulator error,
# non-convergence, missing or empty RESULT, or an unparsable value.
# Transient benches (a "* @OXIDE@" line) get the oxide-stress scan: |Vgs| |Vgd| |Vgb| of
# every MOS of the flattened deck, worst per oxide class (tcl/rung/oxide.tcl) as
# ox<class>_max <V> and ox<class>_where {<device> <pair> t=<time>} (ox5v_*, ox1v8_*; no
# key for a class with no device in the deck), and oxide_classes <the classes present>.
# A MOS model in no class, or an X line of
# an unknown subcircuit, is a status error before ngspice runs.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung design.tcl]
source [file join $root tcl rung flat.tcl]
source [file join $root tcl rung oxide.tcl]

set o [rung::opts run.tcl {bench "" corner tt temp 27 vin 1.8 load 0 netlists build/spice
                           out build/sim tag sch pdk "" lib "" params "" bench_dir ""} $argv]
dict with o {}
if {$pdk eq ""} {set pdk [file join $::env(PDK_ROOT) $::env(PDK)]}
if {$lib eq ""} {set lib [file join $pdk libs.tech combined sky130.lib.spice]}
if {$bench_dir eq ""} {set bench_dir [file join $root bench]}
set body [file join [file normalize $bench_dir] $bench.sp]
foreach {what f} [list bench $body models $lib] {
    if {![file exists $f]} {puts stderr "run.tcl: $what file $f not found"; exit 1}
}
if {$corner ni {tt ss ff sf fs tt_mm ss_mm ff_mm sf_mm fs_mm mc}} {
    puts stderr "run.tcl: -corner '$corner' is not a kit section"; exit 1
}
set nl [lsort [glob -nocomplain -directory [file normalize $netlists] *.spice]]
if {![llength $nl]} {puts stderr "run.tcl: no netlists in $netlists (run make netlist)"; exit 1}

# point name: the mismatch twin tt_mm reports as tt (same nominal point)
set pt "[regsub {_mm$} $corner {}]_${temp}_${vin}_${load}"
set dir [file join [file normalize $out] $tag $bench]
file mkdir $dir
set fclk [rung::dget fclk]
set iload [expr {double($load)}]
set hdr "* rung-lift bench $bench  corner=$corner temp=$temp vin=$vin load=$load tag=$tag\n"
append hdr ".lib $lib $corner\n.temp $temp\n"
set plist "vin=$vin iload=$iload fclk=$fclk vout_nom=[rung::dget vout_nom] vref_nom=[rung::dget vref_nom] vp_set=[rung::dget vp_set]"
# bottom plate of the pump caps on each clock phase (bench capacitor {cbp}), for a bench
# that has one: 1e-18 when every pump it instantiates is itself extracted (it holds its
# own bottom plates), else the measured ratio (rung::size_pump -bp_ratio auto) from the
# extracted cp5. No extraction is a status error, never a silent 0 (issue 15); the
# Makefile's bench targets depend on it (bp-pex).
set fh [open $body]; set btxt [read $fh]; close $fh
if {[string first "{cbp}" $btxt] >= 0} {
    set pumps [lsort -unique [regexp -all -inline -line {\mpump_(?:xcoupled|dickson)\s*$} $btxt]]
    set extracted [llength $pumps]
    foreach p $pumps {
        set pf [lsearch -inline $nl */[string trim $p].spice]
        if {$pf ne ""} { set fh [open $pf]; set ptxt [read $fh]; close $fh }
        if {$pf eq "" || ![regexp {post-layout} $ptxt]} { set extracted 0 }
    }
    if {[info commands ::rung::pump_info] eq ""} { source [file join $root tcl rung size_pump.tcl] }
    if {$extracted} { set cbp 1e-18 } elseif {[catch {
        set cbp [expr {max(1e-18, [dict get [rung::pump_info -style xcoupled -stages [rung::dget pump_stages]] cbp_phase])}]
    } why]} {
        rung::write_file [file join $dir $pt.res] "# bench $bench point $pt tag $tag  (not run)\nstatus error $why\n"
        puts "[format %-14s $bench] $pt  ERROR: $why"
        exit 1
    }
    append plist " cbp=$cbp"
}
foreach kv $params {
    if {![regexp {^[a-z_][a-z0-9_]*=[-+0-9.eE]+$} $kv]} {puts stderr "run.tcl: -params entry '$kv' is not name=number"; exit 1}
    append plist " $kv"
}
append hdr ".param $plist\n.csparam $plist\n"
foreach f $nl { append hdr ".include $f\n" }
append hdr ".options method=gear\n"
set deck [string map [list @ROOT@ $root] "$hdr$btxt"]

# Oxide-stress scan: every MOS of the flattened deck, |Vgs| |Vgd| |Vgb|, per oxide class
# (tcl/rung/oxide.tcl). A deck the scan cannot read (unknown subcircuit, MOS model in no
# class, no MOS at all) is a status error in the .res, before ngspice runs.
set oxmap {}
if {[string first "@OXIDE@" $deck] >= 0} {
    set alltext $btxt
    foreach f $nl { set fh [open $f]; append alltext \n [read $fh]; close $fh }
    if {[catch {
        set devs [rung::mos_devices $alltext]
        if {![llength $devs]} {error "oxide scan found no MOS devices in $bench"}
        lassign [rung::oxide_scan $devs] ox oxmap
    } why]} {
        rung::write_file [file join $dir $pt.res] "# bench $bench point $pt tag $tag  (not run)\noxide_classes -\nstatus error $why\n"
        puts "[format %-14s $bench] $pt  ERROR: $why"
        exit 1
    }
    set deck [string map [list "* @OXIDE@" $ox] $deck]
}
set deckf [file join $dir $pt.sp]
rung::write_file $deckf $deck
set logf [file join $dir $pt.log]
set t0 [clock milliseconds]
# one OpenMP thread per ngspice (rung::ngspice_home, tcl/rung/netlist.tcl)
if {[catch {rung::ngspice_home $out} nhome]} {puts stderr "run.tcl: $nhome"; exit 1}
# in the run folder: the kit's BSIM4v5 model check writes bsim4v5.out into the working
# directory (nothing lands outside build/); a deck names files of the repo from @ROOT@
set rc [catch {exec env HOME=$nhome sh -c {cd "$1" && exec ngspice -b "$2"} sh $dir $deckf >& $logf} err]
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
set fh [open $logf]; set log [read $fh]; close $fh

# a singular-matrix warning that ngspice recovered from (gmin/source stepping succeeded,
# else the patterns above fire) is recorded, not fatal
set nwarn [regexp -all -line {^Warning: singular matrix} $log]
# "Error: <huge>, 2 out of range for ^" is a Newton trial step inside the kit's poly
# resistor expressions, rejected and retried by ngspice: recorded, not fatal; a run that
# does not recover ends in the patterns above or an empty/non-numeric RESULT.
incr nwarn [regexp -all -line {^Error: \S+, \S+ out of range for \^$} $log]
regsub -all -line {^Error: \S+, \S+ out of range for \^$} $log {Warning: (recovered) out of range for ^} log
set res [dict create]
set errs {}
if {$rc} {lappend errs "ngspice exit: [string range $err 0 80]"}
foreach pat {{[Tt]imestep too small} {simulation\(s\) aborted} {^Error:.*[Ss]ingular matrix}
             {could not find} {[Uu]nknown subckt} {no such vector} {[Ee]rror on line}
             {^Error:} {source stepping failed} {iteration limit reached} {[Ff]atal}} {
    if {[regexp -line "^.*$pat.*\$" $log m]} {lappend errs "simulator: [string trim $m]"}
}
foreach line [split $log \n] {
    if {[regexp {^RESULT\s+(\S+)\s*(.*)$} $line -> k v]} {
        set v [string trim $v]
        if {$v eq "" || ![string is double -strict $v]} {
            lappend errs "result $k empty or not a number: '$v'"
        } else { dict set res $k $v }
    }
}
if {![dict size $res]} {lappend errs "no RESULT lines"}
if {[dict size $oxmap]} {
    lassign [rung::oxide_results $oxmap $log] oxres oxerrs
    # the classes this deck holds: spec/check.tcl takes every .res with this line into the
    # oxide rows, so a scanned transient that errored cannot drop out of them unseen
    dict set res oxide_classes [lsort -unique [lmap {k who} $oxmap {lindex $who 2}]]
    set res [dict merge $res $oxres]
    lappend errs {*}$oxerrs
}
set out [list "# bench $bench point $pt tag $tag  ngspice [lindex [regexp -inline {ngspice-\d+} $log] 0]  time ${secs}s"]
dict for {k v} $res { lappend out "$k $v" }
if {$nwarn} { lappend out "# $nwarn recovered Newton warning(s) (singular matrix / out of range)" }
if {[llength $errs]} {
    lappend out "status error [join $errs {; }]"
} else { lappend out "status ok" }
rung::write_file [file join $dir $pt.res] "[join $out \n]\n"
puts "[format %-14s $bench] $pt  [format %6.1f $secs]s  [expr {[llength $errs] ? "ERROR: [join $errs {; }]" : "ok"}]"
exit [expr {[llength $errs] ? 1 : 0}]
