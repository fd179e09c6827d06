#!/usr/bin/env tclsh
# tests/t_layout.tcl -- the layout gates, each with a just-past case that must
# fail and a just-inside case that must pass, every verdict read from the
# real tools (Magic, KLayout, netgen) through the project's own gate scripts:
#   DRC magic   scripts/drc.tcl on two met1 strips drawn by
#               tests/cases/layout_gates/mk_drc_pair.tcl: width 0.135 um
#               (1 error tile, exit 1, "total 1") and 0.140 um (0, exit 0)
#   DRC klayout `make drc-klayout` (sky130A_mr.drc, feol/beol/offgrid) on the
#               GDS that drc.tcl wrote, counted by scripts/lyrdb_count.tcl:
#               total 1 / exit 1 and total 0 / exit 0; a truncated or foreign
#               file exits 2
#   LVS         scripts/lvs.tcl on a copy of mag/leaf/clkinv_n2p4 (gates_inv)
#               against its own reference (CLEAN) and one-change references
#               in tests/cases/layout_gates/inv_*.spice: a device missing or
#               extra, a net, a pin renamed/added/removed, W just past and
#               just inside netgen's 1 % tolerance; each failure must name
#               its own kind in build/reports/lvs_gates_inv.txt; the sign-off
#               form (-sch <folder>, flat, every *.spice of the folder joined):
#               clean, W past, and its input errors
#   LRC         scripts/lrc.tcl on tests/cases/layout/ring_demo.tcl's cell
#               (copied as gates_ring) and the faults that
#               tests/cases/layout2/mk_lrc_faults.tcl plants in it: closed
#               ring passes; no ring, one straight gone, one corner gone fail;
#               one straight moved 5 nm along the ring (a slit) fails, moved
#               5 nm across it (ends still touching) passes
# Everything is built here into build/tests/layout_gates/ (the gate scripts
# write their usual build/drc, build/lvs, build/reports files, under the
# gates_* cell names). Needs magic, netgen, klayout, make and the kit
# ($PDK_ROOT, default /opt/pdk).
source [file join [file dirname [info script]] lib.tcl]
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
if {![info exists ::env(PDK)] || $::env(PDK) eq ""} { set ::env(PDK) sky130A }
set magicrc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
set gc [file join $cases layout_gates]
set gd [tests::scratch layout_gates]
set reports [file join $root build reports]
# a make called from here must not join a parent make's jobserver or flags
foreach v {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($v) }

# run a command in dir; "rc output" (stderr merged, exit code kept)
proc run {dir args} {
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$args </dev/null 2>@1} out opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        set out [regsub {\nchild process exited abnormally$} $out {}]
    }
    return [list $rc $out]
}
proc magic {dir script} { run $dir magic -dnull -noconsole -rcfile $::magicrc $script }
proc slurp {f} {
    if {![file readable $f]} { return "(no [file tail $f])" }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}
# the non-comment lines of a report, joined by " | "
proc body {f} { join [lmap l [split [string trim [slurp $f]] \n] {expr {[string match #* $l] ? [continue] : [string trim $l]}}] " | " }

# ---------------------------------------------------------------- DRC, Magic
set ::env(GATES_OUT) $gd
t drc-draw {
    lassign [magic $gd [file join $gc mk_drc_pair.tcl]] rc out
    list $rc [regexp -all -inline -line {^wrote .*$} $out]
} "0 {{wrote gates_m1_ok (met1 width 0.140 um)} {wrote gates_m1_bad (met1 width 0.135 um)}}"
proc drc_magic {cell} {
    set rep [file join $::reports drc_${cell}_magic.txt]
    file delete $rep
    set ::env(CELL) $cell; set ::env(MAGDIR) $::gd
    lassign [magic $::root [file join $::root scripts drc.tcl]] rc out
    unset ::env(CELL) ::env(MAGDIR)
    return "rc=$rc [body $rep]"
}
t drc-magic-1-error {drc_magic gates_m1_bad} "rc=1 total 1 | 1  Metal1 width < 0.14um (met1.1)"
t drc-magic-clean   {drc_magic gates_m1_ok}  "rc=0 total 0"

# ---------------------------------------------------------------- DRC, KLayout
# the gate as the flow runs it (mk/layout.mk drc-klayout: deck + lyrdb_count),
# then lyrdb_count.tcl alone on the same database for its own exit code
proc drc_klayout {cell} {
    set rep [file join $::reports drc_${cell}_klayout.txt]
    set db [file join $::root build drc $cell ${cell}_mr.lyrdb]
    file delete $rep $db
    lassign [run $::root make --no-print-directory -s drc-klayout CELL=$cell] mrc
    lassign [run $::root tclsh [file join $::root scripts lyrdb_count.tcl] $db] rc out
    return "make=[expr {$mrc ? "fail" : "ok"}] rc=$rc [body $rep]"
}
t drc-klayout-1-error {drc_klayout gates_m1_bad} "make=fail rc=1 total 1 | 1  m1.1 : min. m1 width : 0.14um"
t drc-klayout-clean   {drc_klayout gates_m1_ok}  "make=ok rc=0 total 0"
proc lyrdb {file} {
    lassign [run $::root tclsh [file join $::root scripts lyrdb_count.tcl] $file] rc out
    return "rc=$rc [lindex [split $out \n] 0]"
}
t lyrdb-truncated {
    set t [slurp [file join $root build drc gates_m1_bad gates_m1_bad_mr.lyrdb]]
    set f [file join $gd truncated.lyrdb]
    set fh [open $f w]; puts -nonewline $fh [string range $t 0 [expr {[string length $t]/2}]]; close $fh
    lyrdb $f
} "rc=2 lyrdb_count: '*truncated.lyrdb' is not a complete KLayout report database"
t lyrdb-foreign {lyrdb [file join $gd gates_m1_bad.mag]} "rc=2 lyrdb_count: '*gates_m1_bad.mag' is not a complete KLayout report database"
t lyrdb-missing {lyrdb [file join $gd none.lyrdb]} "rc=2 lyrdb_count: cannot read '*none.lyrdb'"

# ---------------------------------------------------------------- LVS
# netgen's tolerance on MOS w in the kit setup: the w cases below sit at
# 1.19 % (past) and 0.80 % (inside) of it
t lvs-kit-tolerance {
    set s [slurp [file join $env(PDK_ROOT) $env(PDK) libs.tech netgen $env(PDK)_setup.tcl]]
    set k [string first "lappend devices sky130_fd_pr__nfet_01v8\n" $s]
    regexp {tolerance \{w ([0-9.]+)\}} [string range $s $k end] -> tol
    set tol
} 0.01
file copy [file join $root mag leaf clkinv_n2p4.mag] [file join $gd gates_inv.mag]
# "rc=N CLEAN" or "rc=N FAIL: kind kind ... " (kinds from the report, space-separated)
proc lvs {ref} {
    set rep [file join $::reports lvs_gates_inv.txt]
    file delete $rep
    lassign [run $::root tclsh [file join $::root scripts lvs.tcl] -cell gates_inv -magdir $::gd \
        -ref $ref -refcell clkinv_n2p4] rc out
    set lines [split [body $rep] |]
    set v [string trim [lindex $lines 0]]
    if {[regexp {^FAIL: (.*)$} $v -> k]} { set v "FAIL: [split $k ,] " }
    set ::lvs_detail [join [lrange $lines 1 end] |]
    return [set ::lvs_last "rc=$rc $v"]
}
t lvs-clean          {lvs [file join $root mag leaf clkinv_n2p4.spice]} "rc=0 CLEAN"
t lvs-device-missing {lvs [file join $gc inv_dev_missing.spice]} "rc=1 FAIL: *devices-count *json-devices *"
t lvs-device-extra   {lvs [file join $gc inv_dev_extra.spice]} "rc=1 FAIL: devices-count final-result json-badelements json-badnets json-devices "
t lvs-net            {lvs [file join $gc inv_net.spice]} "rc=1 FAIL: * json-nets *nets-count *"
t lvs-net-own-reason {string match "*devices*" $lvs_last} 0
t lvs-pin-renamed    {lvs [file join $gc inv_pin_renamed.spice]} "rc=1 FAIL: final-result json-pins pins "
t lvs-pin-added      {lvs [file join $gc inv_pin_added.spice]} "rc=1 FAIL: final-result json-pins pins "
t lvs-pin-removed    {lvs [file join $gc inv_pin_removed.spice]} "rc=1 FAIL: final-result json-pins pins "
t lvs-w-just-past    {
    list [lvs [file join $gc inv_w_past.spice]] [regexp -inline {property w: [^|]*} $lvs_detail]
} "{rc=1 FAIL: json-properties properties } {{property w: layout 2 reference 2.024 (delta=1.19%, cutoff=1%) }}"
t lvs-w-just-inside  {lvs [file join $gc inv_w_inside.spice]} "rc=0 CLEAN"
# the sign-off form (-sch <dir>): the reference is every *.spice of a folder, joined by
# rung::sch_ref, and the layout is flattened; a subckt twice with another body, a stray
# line, an empty folder, or -sch with -ref are input errors (exit 2)
proc schdir {name args} {
    set dir [file join $::gd sch_$name]
    file delete -force $dir; file mkdir $dir
    foreach {f src} $args { file copy $src [file join $dir $f] }
    return $dir
}
proc lvs_sch {dir args} {
    lassign [run $::root tclsh [file join $::root scripts lvs.tcl] -cell gates_inv -magdir $::gd \
        -sch $dir -refcell clkinv_n2p4 {*}$args] rc out
    set v [lindex [split $out \n] 0]
    if {$rc == 2} { return "rc=2 [string trim $out]" }
    regexp {^LVS gates_inv: (CLEAN|FAIL: \S+)} $v -> v
    return "rc=$rc $v [regexp -inline {flat 1} [slurp [file join $::reports lvs_gates_inv.txt]]]"
}
set inv [file join $root mag leaf clkinv_n2p4.spice]
set other [file join $root mag leaf hvnfet_w10l0p5.spice]
t lvs-sch-clean     {lvs_sch [schdir clean a.spice $inv b.spice $other]} "rc=0 CLEAN {flat 1}"
t lvs-sch-w-past    {lvs_sch [schdir wpast a.spice [file join $gc inv_w_past.spice] b.spice $other]} "rc=1 FAIL: json-properties,properties {flat 1}"
t lvs-sch-same-twice {lvs_sch [schdir twice a.spice $inv b.spice $inv]} "rc=0 CLEAN {flat 1}"
t lvs-sch-differs   {lvs_sch [schdir differs a.spice $inv b.spice [file join $gc inv_w_inside.spice]]} \
    "rc=2 *subckt clkinv_n2p4 of b.spice differs from an earlier one"
t lvs-sch-stray     {
    set dir [schdir stray a.spice $inv]
    set fh [open [file join $dir c.spice] w]; puts $fh "R1 a b 1k"; close $fh
    lvs_sch $dir
} "rc=2 *c.spice: line outside .subckt: R1 a b 1k"
t lvs-sch-empty     {lvs_sch [schdir empty]} "rc=2 *no \*.spice in *sch_empty*"
t lvs-sch-and-ref   {lvs_sch [schdir both a.spice $inv] -ref $inv} "rc=2 *give -sch or -ref, not both"

# ---------------------------------------------------------------- LRC
set ::env(RING_DEMO_OUT) $gd
t lrc-draw {
    lassign [magic $gd [file join $cases layout ring_demo.tcl]] rc out
    file rename -force [file join $gd ring_demo.mag] [file join $gd gates_ring.mag]
    lassign [run $root tclsh [file join $cases layout2 mk_lrc_faults.tcl] -src [file join $gd gates_ring.mag] -out $gd] rc2 out2
    list $rc $rc2 [lsort [lmap f [glob -directory $gd gates_ring*.mag] {file tail $f}]]
} "0 0 {gates_ring.mag gates_ring_gap.mag gates_ring_nocorner.mag gates_ring_noring.mag gates_ring_offset.mag gates_ring_slit.mag}"
proc lrc {cell} {
    lassign [run $::root tclsh [file join $::root scripts lrc.tcl] -cell $cell -magdir $::gd -block M1 -name pump -kind p] rc out
    return "rc=$rc [string trim $out]"
}
t lrc-closed    {lrc gates_ring}          "rc=0 LRC gates_ring: PASS: guard ring (p) around pump closed (* tap rectangles)"
t lrc-no-ring   {lrc gates_ring_noring}   "rc=1 LRC gates_ring_noring: FAIL: missing guard ring around pump"
t lrc-gap       {lrc gates_ring_gap}      "rc=1 LRC gates_ring_gap: FAIL: guard ring around pump open at (2.390,-0.970)"
t lrc-no-corner {lrc gates_ring_nocorner} "rc=1 LRC gates_ring_nocorner: FAIL: guard ring around pump open at (-0.640,13.320)"
# one straight moved by one grid step: along the ring a 5 nm slit opens it
# (just past); across the ring its ends still meet the neighbours (just inside)
t lrc-slit-5nm   {lrc gates_ring_slit}    "rc=1 LRC gates_ring_slit: FAIL: guard ring around pump open at (1.393,-0.970)"
t lrc-offset-5nm {lrc gates_ring_offset}  "rc=0 LRC gates_ring_offset: PASS: guard ring (p) around pump closed (* tap rectangles)"
tests::done
