#!/usr/bin/env tclsh
# tcl/rung/bp_ratio.tcl -- bottom-plate parasitic ratio of the pump caps, read
# from the C-only extracted netlist (make pex CELL=<pump>, scripts/pex.tcl).
#
#   tclsh tcl/rung/bp_ratio.tcl ?-file build/pex/cp5/cp5_pex_c.spice? ?-clk {phi1 phi2}? ?-gnd vss? ?-v 0|1?
#   (or source it: rung::bp_ratio ?same options? -> dict)
#
# For each clock net: bp = C(clock net -> gnd) / C_MiM(clock net), where
# C(clock -> gnd) is the sum of the extracted C elements between the clock
# net and the ground net (the met3 bottom plates and the met5 plates over the
# substrate; with stacked footprints both plates sit on the clock), and
# C_MiM is the sum of the model capacitance of every cap_mim_m3_1/_m3_2 device
# with a terminal on that clock net: 2 fF/um^2 * (w+0.15)*(l+0.15) * m
# (TOOLS.md 1.1, measured by AC). The result `ratio` is the mean over the
# clock nets; rung::size_pump takes it as -bp_ratio (docs/hand_pump.md).
# Also reported, not used: `cs` = C(pumped node -> everything except its own
# MiM and clock coupling) / C_MiM per node, the top-plate side.
# The extractor's CT-CB overlap coupling (TOOLS.md 7) is NOT counted: it
# lies between the clock and the pumped node and the MiM model already holds it.
namespace eval rung {}

proc rung::_si {v} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18 m 1e-3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnuam]?)} $v -> x u]} {error "bp_ratio: cannot read value '$v'"}
    return [expr {$x * ($u eq "" ? 1.0 : [dict get $m [string tolower $u]])}]
}

proc rung::bp_ratio {args} {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    if {[llength $args] == 1} { set args [lindex $args 0] }
    set o [dict create file [file join $root build pex cp5 cp5_pex_c.spice] clk {phi1 phi2} gnd vss v 0]
    foreach {k v} $args {
        set key [string trimleft $k -]
        if {![string match -* $k] || ![dict exists $o $key]} {error "bp_ratio: unknown option '$k' (known: -file, -clk, -gnd, -v)"}
        dict set o $key $v
    }
    set f [dict get $o file]
    if {![file readable $f]} {error "bp_ratio: cannot read $f (run make pex CELL=<pump> first)"}
    set fh [open $f]; set txt [read $fh]; close $fh
    set txt [regsub -all {\n\+} $txt " "]
    set clk [dict get $o clk]; set gnd [dict get $o gnd]
    set cmim {}; set cgnd {}; set mimnets {}
    foreach c $clk { dict set cmim $c 0.0; dict set cgnd $c 0.0 }
    set ncap 0
    foreach line [split $txt \n] {
        if {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_[12]\s+(.*)$} $line -> a b ps]} {
            set w ""; set l ""; set m 1
            foreach p $ps {
                if {[regexp -nocase {^w=(\S+)} $p -> w]} continue
                if {[regexp -nocase {^l=(\S+)} $p -> l]} continue
                if {[regexp -nocase {^m=(\S+)} $p -> m]} continue
            }
            if {$w eq "" || $l eq ""} {error "bp_ratio: MiM line without w/l in $f: $line"}
            set c [expr {2e-15*($w+0.15)*($l+0.15)*$m}]
            incr ncap
            foreach n [list $a $b] {
                if {[dict exists $cmim $n]} { dict set cmim $n [expr {[dict get $cmim $n]+$c}] }
            }
            # top-plate side: the non-clock terminal
            foreach {n other} [list $a $b $b $a] {
                if {$n ni $clk && $n ne $gnd && $other in $clk} { dict set mimnets $n [list $other [expr {([dict exists $mimnets $n] ? [lindex [dict get $mimnets $n] 1] : 0)+$c}]] }
            }
        }
    }
    if {!$ncap} {error "bp_ratio: no cap_mim device in $f"}
    set cs {}
    foreach line [split $txt \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        set v [_si $v]
        foreach {x y} [list $a $b $b $a] {
            if {$x in $clk && $y eq $gnd} { dict set cgnd $x [expr {[dict get $cgnd $x]+$v}] }
            if {[dict exists $mimnets $x] && $y ne [lindex [dict get $mimnets $x] 0]} {
                dict set cs $x [expr {([dict exists $cs $x] ? [dict get $cs $x] : 0)+$v}]
            }
        }
    }
    set out [dict create file $f]
    set sum 0.0; set k 0
    foreach c $clk {
        if {[dict get $cmim $c] == 0} {error "bp_ratio: no MiM device on clock net '$c' in $f"}
        set r [expr {[dict get $cgnd $c]/[dict get $cmim $c]}]
        dict set out $c [dict create c_gnd_fF [format %.2f [expr {[dict get $cgnd $c]*1e15}]] c_mim_pF [format %.3f [expr {[dict get $cmim $c]*1e12}]] ratio [format %.5f $r]]
        set sum [expr {$sum+$r}]; incr k
    }
    dict set out ratio [format %.5f [expr {$sum/$k}]]
    set cl {}
    dict for {n d} $mimnets {
        set x [expr {[dict exists $cs $n] ? [dict get $cs $n] : 0.0}]
        lappend cl [expr {$x/[lindex $d 1]}]
    }
    if {[llength $cl]} { dict set out cs_max [format %.5f [tcl::mathfunc::max {*}$cl]] }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rung::bp_ratio {*}$argv} r]} { puts stderr $r; exit 2 }
    dict for {k v} $r { if {$k ni {ratio file cs_max}} { puts "$k: $v" } }
    if {[dict exists $r cs_max]} { puts "cs_max (top plate, per pumped node, incl. device and wiring C): [dict get $r cs_max]" }
    puts "bp_ratio [dict get $r ratio]"
    exit 0
}
