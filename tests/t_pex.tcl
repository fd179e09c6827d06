#!/usr/bin/env tclsh
# tests/t_pex.tcl -- rung::pex_canon (tcl/rung/pex_canon.tcl), the canonical order of an
# extracted netlist (issue 15): tests/cases/pex/canon_in.spice (two subckts, a "+"
# continuation, a comment, a named instance, an R) must give canon_want.spice, and so must
# every shuffle of its element units and a capacitor with its nodes the other way round;
# the result is a fixed point. And bench/run.tcl: a
# bench with a bottom-plate capacitor {cbp} on the schematic pump and no extracted cp5 to
# measure the ratio on is a status error before ngspice runs, never a silent 0.
source [file join [file dirname [info script]] lib.tcl]
source [file join $root tcl rung pex_canon.tcl]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set in   [slurp [file join $cases pex canon_in.spice]]
set want [slurp [file join $cases pex canon_want.spice]]
# the element units of each subckt shuffled (fixed LCG), everything else left in place
proc shuffle {text seed} {
    set units {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+"} { lset units end "[lindex $units end]\n$l" } else { lappend units $l }
    }
    set out {}; set run {}
    foreach u [concat $units [list .end]] {
        if {[regexp {^[A-Za-z]} $u]} { lappend run $u; continue }
        while {[llength $run]} {
            set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
            set i [expr {$seed % [llength $run]}]
            lappend out [lindex $run $i]; set run [lreplace $run $i $i]
        }
        lappend out $u
    }
    return [join [lrange $out 0 end-1] \n]
}
t canon-fixture { expr {[rung::pex_canon $in] eq $want} } 1
t canon-shuffles {
    set bad 0; set moved 0
    foreach s {1 2 3 4 5 6 7 8 9 10} {
        set sh [shuffle $in $s]
        if {$sh ne $in} { incr moved }
        if {[rung::pex_canon $sh] ne $want} { incr bad }
    }
    list $moved $bad
} {10 0}
t canon-fixed-point { expr {[rung::pex_canon $want] eq $want} } 1
# a capacitor's two nodes in the other order (Magic's order within a pair is not stable):
# the same canonical text; the input really differs
t canon-cap-orientation {
    set sw [string map {"C1 a b 0" "C1 b a 0" "C6 out vss 3f" "C6 vss out 3f"} $in]
    list [expr {$sw ne $in}] [expr {[rung::pex_canon $sw] eq $want}]
} {1 1}
# the content is kept: the same element lines apart from Magic's run numbers
t canon-same-elements {
    set strip {{t} { lsort [lmap l [split [regsub -all {\n\+} $t { +}] \n] {regsub {^[A-Za-z]\d+ } $l {# }}] }}
    expr {[apply $strip $in] eq [apply $strip $want]}
} 1
t bp-missing-fails {
    set d [tests::scratch bp_missing]
    exec tclsh [file join $root scripts netlist.tcl] -out [file join $d spice]
    set ::env(RUNG_PEX_PUMP) [file join $d none.spice]
    set rc [catch {exec tclsh [file join $root bench run.tcl] -bench pump_load_xcoupled -load 0 \
        -netlists [file join $d spice] -out [file join $d sim] -tag t} out]
    unset ::env(RUNG_PEX_PUMP)
    list $rc [lindex [split [slurp [file join $d sim t pump_load_xcoupled tt_27_1.8_0.res]] \n] 1]
} "1 {status error bottom-plate ratio: no extraction */none.spice *}"
tests::done
