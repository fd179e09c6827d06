#!/usr/bin/env tclsh
# faults/run_layout.tcl -- the layout faults: plants them (faults/layout_plant.tcl, Magic)
# in copies of cp5 under build/faults/layout/, runs the named check on the clean copy
# and on each faulted copy in the same run, and requires the clean copy to pass and the
# fault to fail FOR ITS OWN REASON:
#   lay_stage_short  LVS  fewer nets in the layout than in the schematic (two nodes merged)
#   lay_net_open     LVS  more nets in the layout (one net split in two), same device count
#   lay_missized     LVS  a property error whose reference device is MN3x/MN3y (stage 3 nfet)
#   lay_hv_spacing   DRC  Magic drc(full) rule diff/tap.3 "MV Diffusion to MV tap spacing"
#                         (and KLayout difftap.3), no other deck crash
#   lay_no_ring      LRC  "missing guard ring around pump"
# Prints "CAUGHT <fault>: <check> <reason>" or "MISSED <fault>: ..."; exit 1 if any missed;
# and a progress line per fault, "layout faults k/5 done: <fault> CAUGHT" (tcl/rung/runs.tcl).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/rung/runs.tcl
fconfigure stdout -buffering line
set nfaults 5
set D build/faults/layout
set magic [list magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).magicrc]
proc run {args} { set rc [catch {exec {*}$args 2>@1} out]; return [list $rc $out] }
proc slurp {f} { if {![file exists $f]} { return "" }; set fh [open $f]; set t [read $fh]; close $fh; return $t }

file mkdir build
lassign [run {*}$magic faults/layout_plant.tcl </dev/null] rc out
if {![regexp {layout_plant: [^\n]*} $out line]} { puts "MISSED all layout faults: could not plant:\n$out"; exit 1 }
puts $line

proc lvs {cell} {
    global D
    # the sign-off LVS: flat, against pump_xcoupled of build/spice (the simulated netlists)
    lassign [run make -s --no-print-directory lvs CELL=$cell MAGDIR=$D SCHCELL=pump_xcoupled] rc out
    set nets {}; set devs {}
    regexp {Number of nets: (\d+)[^|]*\|Number of nets: (\d+)} $out -> ln rn
    regexp {top nets: layout (\d+) reference (\d+)} $out -> ln rn
    regexp {Number of devices: (\d+)[^|]*\|Number of devices: (\d+)} $out -> ld rd
    regexp {top devices: layout (\d+) reference (\d+)} $out -> ld rd
    set props {}
    set j [slurp build/lvs/$cell/$cell.json]
    if {[regexp {"properties": \[(.*?)\n   \]} $j -> p]} { set props [regexp -all -inline {"[^"]+:[^"]+"} $p] }
    return [dict create rc $rc out $out clean [regexp {: CLEAN} $out] \
                ln [expr {[info exists ln] ? $ln : -1}] rn [expr {[info exists rn] ? $rn : -1}] \
                ld [expr {[info exists ld] ? $ld : -1}] rd [expr {[info exists rd] ? $rd : -1}] \
                props [string map {\" ""} $props] plines [lsearch -all -inline [split $out \n] *property*]]
}
set lines {}; set missed 0
proc verdict {name ok check reason} {
    global lines missed nfaults
    if {$ok} { lappend lines "CAUGHT $name: $check $reason" } else { lappend lines "MISSED $name: $check $reason"; incr missed }
    rung::progress "layout faults" [llength $lines] $nfaults "$name [expr {$ok ? "CAUGHT" : "MISSED"}]"
}

# ---- LVS: clean copy first ------------------------------------------------------
set c [lvs cp5]
set clean_lvs [dict get $c clean]
puts "clean cp5 LVS (sign-off: flat vs pump_xcoupled of build/spice): [expr {$clean_lvs ? {CLEAN} : {FAIL}}]"
set s [lvs cp5_short]
verdict lay_stage_short [expr {$clean_lvs && ![dict get $s clean] && [dict get $s ln] < [dict get $s rn]}] LVS \
    "the short: layout has [dict get $s ln] nets, the schematic [dict get $s rn] (two stage-2 nodes merged)[expr {$clean_lvs ? {} : {; the clean cell does not pass}}]"
set o [lvs cp5_open]
verdict lay_net_open [expr {$clean_lvs && ![dict get $o clean] && [dict get $o ln] > [dict get $o rn] && [dict get $o ld] == [dict get $o rd]}] LVS \
    "the open: layout has [dict get $o ln] nets, the schematic [dict get $o rn], devices [dict get $o ld]/[dict get $o rd] (stage-2 X track cut)"
set b [lvs cp5_badl]
set dev [lsearch -inline -regexp [dict get $b props] {:MN3[xy]$}]
verdict lay_missized [expr {$clean_lvs && ![dict get $b clean] && $dev ne "" && [llength [dict get $b plines]]}] LVS \
    "property error on [join [dict get $b props] { / }]: [string trim [lindex [dict get $b plines] 0]]"

# ---- DRC: clean copy and the HV spacing cut --------------------------------------
lassign [run make -s --no-print-directory drc CELL=cp5 MAGDIR=$D] rcc outc
lassign [run make -s --no-print-directory drc CELL=cp5_hvcut MAGDIR=$D] rch outh
set mag [slurp build/reports/drc_cp5_hvcut_magic.txt]
set kl  [slurp build/reports/drc_cp5_hvcut_klayout.txt]
set hv [regexp {MV Diffusion to MV tap spacing[^\n]*\(diff/tap\.3\)} $mag rule]
set rules [lsort -unique [regexp -all -inline {\([a-z/]+\.[0-9a-z.,]+\)} $mag]]
verdict lay_hv_spacing [expr {$rcc == 0 && $rch != 0 && $hv}] DRC \
    "Magic drc(full): '[expr {$hv ? $rule : {no diff/tap.3}}]' (rules hit: [join $rules { }]); KLayout: [expr {[regexp {difftap\.3} $kl] ? {difftap.3} : {no difftap.3}}][expr {$rcc ? {; the clean cell is not DRC 0} : {; clean cp5 0 on both decks}}]"

# ---- LRC ------------------------------------------------------------------------
lassign [run tclsh scripts/lrc.tcl -cell cp5 -magdir $D -block {[CM]*} -name pump -kind p] rlc olc
lassign [run tclsh scripts/lrc.tcl -cell cp5_noring -magdir $D -block {[CM]*} -name pump -kind p] rln oln
verdict lay_no_ring [expr {$rlc == 0 && $rln == 1 && [regexp {missing guard ring around pump} $oln]}] LRC \
    "[expr {[regexp {missing guard ring around pump} $oln m] ? $m : [string trim $oln]}][expr {$rlc ? {; the clean cell fails LRC} : {; clean cp5 passes}}]"

puts [join $lines \n]
if {[llength $lines] != $nfaults} { puts "MISSED layout faults: [llength $lines] verdicts, $nfaults planned"; exit 1 }
exit [expr {$missed ? 1 : 0}]
