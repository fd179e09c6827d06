#!/usr/bin/env tclsh
# tests/t_mech.tcl -- unit tests of the mechanism: options, template render, flattener,
# and the area estimate's overlay rule. Cases live in tests/cases/.
source [file join [file dirname [info script]] lib.tcl]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung design.tcl]
source [file join $root tcl rung flat.tcl]
# options
t opts-merge  {dict get [rung::opts x {a 1 b 2} -b 3] b} 3
t opts-unknown {rung::opts x {a 1} -zz 3} "error: x: unknown option '-zz'*"
t opts-odd    {rung::opts x {a 1} -a} "error: x: options must be*"
# render
t render-missing {
    set rung::root [file join $cases render]; rung::render blk {w 1}
} "error: render blk: placeholder @l@*"
t render-extra {
    set rung::root [file join $cases render]; rung::render blk {w 1 l 2 q 3}
} "error: render blk: sizing key 'q'*"
t render-ok {
    set rung::root [file join $cases render]; string trim [rung::render blk {w 1 l 2}]
} "*W=1 L=2*"
set rung::root $root
# flattener: two levels, port mapping, ground
t flat {
    set fh [open [file join $cases flat.spice]]; set txt [read $fh]; close $fh
    lsort [lmap d [rung::mos_devices $txt] {lrange $d 0 4}]
} "{x1.xa.xm1 x1.y a 0 0} {x1.xb.xm1 out x1.y 0 0}"
# area estimate: an overlay block adds only the MiM beyond its host's MOS rows
proc area_ov {top ov} {
    global root cases
    set out [file join $root build tests_area]
    file delete -force $out
    set rc [catch {exec tclsh [file join $root bench area.tcl] -netlists [file join $cases area] -out $out \
        -tag t -top $top -overlay $ov 2>@1} msg]
    if {$rc} { return "rc=$rc $msg" }
    set fh [open [file join $out t area_est tt_27_1.8_0.res]]; set t [read $fh]; close $fh
    regexp {area_mm2 (\S+)} $t -> a
    return [format "rc=0 %.0f" [expr {$a*1e6}]]
}
t area-overlay-fits {area_ov topok {small host}} "rc=0 330"
t area-overlay-over {area_ov topbig {big host}} "rc=0 450"
t area-overlay-none {area_ov topbig {}} "rc=0 780"
t area-overlay-bad  {area_ov topok {small nohost}} "rc=1 *no such block*"
tests::done
