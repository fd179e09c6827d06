# scripts/lvs.tcl -- LVS of one cell: Magic extraction, netgen, verdict.
#   tclsh scripts/lvs.tcl -cell <name> ?-ref <netlist>? ?-refcell <subckt>? ?-magdir <dir>? ?-flat 1?
#   tclsh scripts/lvs.tcl -cell <name> -sch <netlist dir> -refcell <subckt> ?-magdir <dir>?
# (-refcell: subckt name in the reference when it differs, e.g. a fault copy)
# -sch: the sign-off LVS. The reference is every *.spice of the folder (build/spice: the
# netlists the benches simulate, make netlist), joined into build/lvs/<cell>/sch_ref.spice
# (a subckt defined twice must be identical), and the layout is flattened (-flat 1).
# -ref defaults to build/spice_layout/<cell>.spice (written by the generator: the quick
# hierarchical check); the cell is looked up in -magdir, build/mag/, mag/leaf/.
# Steps:
#  1. Magic (this same file, run by magic with RUNG_LVS_CELL set): load the
#     cell, optionally flatten it (-flat 1; top-level labels kept, leaf labels
#     dropped), extract all, ext2spice lvs -> build/lvs/<cell>/<cell>.spice
#  2. netgen -batch lvs with $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl,
#     -json -> build/lvs/<cell>/<cell>.out and .json
#  3. parse: netgen always exits 0, so the verdict is read from the .out
#     (last "Final result", property errors, pin matching, the top cell's
#     device/net counts) and the .json of the top cell (device counts per
#     class row, net count, unmatched pins, badnets, badelements, properties).
#     Each failing check adds its kind to the FAIL: list (final-result,
#     devices-count, nets-count, pins, properties, json-<key>, blackbox);
#     tests/t_layout.tcl has one planted case per kind.
# Writes build/reports/lvs_<cell>.txt. Exit 0 clean, 1 mismatch, 2 tool/input error.
set root [file normalize [file join [file dirname [info script]] ..]]

# ---------------------------------------------------------------- magic side
if {[info exists ::env(RUNG_LVS_CELL)] && [info commands ::extract] ne ""} {
    source [file join $root tcl rung place.tcl]
    set cell $::env(RUNG_LVS_CELL)
    set dir $::env(RUNG_LVS_MAGDIR)
    set work $::env(RUNG_LVS_WORK)
    addpath $dir
    file mkdir $work
    cd $work
    set t0 [::tcl::clock::milliseconds]
    load [file join $dir $cell]
    if {[cellname list self] ne $cell} { puts stderr "lvs.tcl: cannot load $cell from $dir"; exit 2 }
    set top $cell
    if {$::env(RUNG_LVS_FLAT)} {
        # flatten into a scratch cell, keeping only the top cell's labels
        flatten -nolabels ${cell}_flat
        load ${cell}_flat
        set fh [open [file join $dir $cell.mag]]; set txt [read $fh]; close $fh
        set s [expr {[regexp {magscale (\d+) (\d+)} $txt -> a b] ? 0.01*$a/$b : 0.01}]
        set lab ""
        foreach line [split $txt \n] {
            if {[regexp {^[fr]label (\S+) (?:s?\d+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)} $line -> layer a b c d name]} {
                set lab [list $layer $name [expr {($a+$c)*$s/2}] [expr {($b+$d)*$s/2}]]
            } elseif {$lab ne "" && [regexp {^port (\d+)} $line -> idx]} {
                lassign $lab layer name x y
                box values [rung::_um $x] [rung::_um $y] [rung::_um $x] [rung::_um $y]
                label $name c $layer
                port make $idx
                set lab ""
            }
        }
        cellname rename ${cell}_flat ${cell}_lvs
        set top ${cell}_lvs
    }
    extract path $work
    extract all
    ext2spice lvs
    ext2spice -o [file join $work $cell.spice]
    # the flattened copy is named <cell>_lvs; give the subckt the cell's name
    if {$top ne $cell} {
        set fh [open [file join $work $cell.spice]]; set t [read $fh]; close $fh
        set t [regsub -all -line "^(\\.subckt|\\.ends) ${top}\\M" $t "\\1 $cell"]
        set fh [open [file join $work $cell.spice] w]; puts -nonewline $fh $t; close $fh
    }
    puts "RUNG_LVS_EXTRACT_MS [expr {[::tcl::clock::milliseconds]-$t0}]"
    quit -noprompt
}

# ---------------------------------------------------------------- tclsh side
source [file join $root tcl rung netlist.tcl]
proc die {msg} { puts stderr "lvs.tcl: $msg"; exit 2 }
if {[catch {rung::opts lvs.tcl {cell "" ref "" refcell "" magdir "" flat 0 sch ""} {*}$argv} o]} { die $o }
set cell [dict get $o cell]
if {$cell eq ""} { die "give -cell <name>" }
set work [file join $root build lvs $cell]
file mkdir $work
foreach f [glob -nocomplain -directory $work *.ext *.spice *.out *.json] { file delete $f }
set ref [dict get $o ref]
if {[dict get $o sch] ne ""} {
    if {$ref ne ""} { die "give -sch or -ref, not both" }
    if {[dict get $o refcell] eq ""} { die "-sch needs -refcell <subckt>" }
    if {[catch {rung::sch_ref [dict get $o sch] [file join $work sch_ref.spice]} ref]} { die $ref }
    dict set o flat 1
}
if {$ref eq ""} { set ref [file join $root build spice_layout $cell.spice] }
set ref [file normalize $ref]
if {![file readable $ref]} { die "no reference netlist $ref" }
set dirs {}
if {[dict get $o magdir] ne ""} { lappend dirs [file normalize [dict get $o magdir]] }
lappend dirs [file join $root build mag] [file join $root mag leaf]
set dir ""
foreach d $dirs { if {[file exists [file join $d $cell.mag]]} { set dir $d; break } }
if {$dir eq ""} { die "no $cell.mag in [join $dirs {, }]" }
if {[dict get $o flat] ni {0 1}} { die "-flat must be 0 or 1" }
source [file join $root tcl rung place.tcl]
if {[catch {rung::mag_tree_check [file join $dir $cell.mag] $dirs} err]} { die $err }

set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
set setup [file join $::env(PDK_ROOT) $::env(PDK) libs.tech netgen $::env(PDK)_setup.tcl]
set ::env(RUNG_LVS_CELL) $cell
set ::env(RUNG_LVS_MAGDIR) $dir
set ::env(RUNG_LVS_WORK) $work
set ::env(RUNG_LVS_FLAT) [dict get $o flat]
set t0 [clock milliseconds]
if {[catch {exec magic -dnull -noconsole -rcfile $rc [info script] </dev/null 2>@1} mlog]} {
    if {![string match *RUNG_LVS_EXTRACT_MS* $mlog]} { die "magic extraction failed:\n[string range $mlog end-2000 end]" }
}
set fh [open [file join $work magic.log] w]; puts $fh $mlog; close $fh
set lay [file join $work $cell.spice]
if {![file exists $lay]} { die "magic wrote no $lay (see [file join $work magic.log])" }
set t1 [clock milliseconds]
set out [file join $work $cell.out]
set refcell [expr {[dict get $o refcell] eq "" ? $cell : [dict get $o refcell]}]
catch {exec netgen -batch lvs "$lay $cell" "$ref $refcell" $setup $out -json </dev/null >& [file join $work netgen.log]}
set t2 [clock milliseconds]
if {![file exists $out]} { die "netgen wrote no $out (see [file join $work netgen.log])" }
set json [file rootname $out].json

# --- verdict ---------------------------------------------------------------
set fh [open $out]; set txt [read $fh]; close $fh
set fails {}
set detail {}
set k [string last "Final result" $txt]
if {$k < 0} { lappend fails final-result-missing } else {
    set final [string trim [lindex [split [string range $txt $k end] \n] 0]]
    lappend detail $final
    if {![string match "*Circuits match uniquely*" $final]} { lappend fails "final-result" }
}
if {[string match "*Property errors were found*" $txt]} { lappend fails properties }
if {[string match "*failed pin matching*" $txt]} { lappend fails pins }
foreach l [split $txt \n] {
    if {[regexp {^Circuit 1 contains (\d+) (devices|nets), Circuit 2 contains (\d+)} $l -> a what b]} {
        lappend detail "$what layout $a reference $b"
        if {$a != $b} { lappend fails "$what-count" }
    }
    # property lines, e.g. "   w circuit1: 10   circuit2: 12   (delta=18.2%, cutoff=1%)"
    if {[regexp {^\s*(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)\s*(.*)$} $l -> p a b rest]} {
        lappend detail "property $p: layout $a reference $b $rest"
    }
    if {[regexp {Mismatch|no matching (net|element|pin)} $l]} { lappend detail [string trim $l] }
    # per-subcircuit summary: the last one seen is the top cell
    # (netgen appends "**Mismatch**" to both sides when the counts differ)
    if {[regexp {^Number of (devices|nets): (\d+)(?:\s+\*\*Mismatch\*\*)?\s*\|Number of \S+: (\d+)} $l -> what a b]} {
        set summ($what) [list $a $b]
    }
    if {[regexp {^Flattening unmatched subcell (\S+)} $l -> c]} { lappend detail "flattened (no reference subckt): $c" }
    # only the kit's primitive devices may be black boxes, never our own cells
    if {[regexp {cell (\S+) is a placeholder, treated as a black box} $l -> c] && ![string match sky130_fd_pr__* $c]} {
        lappend fails blackbox; lappend detail "black box of own cell: $c"
    }
}
foreach what {devices nets} {
    if {[info exists summ($what)]} {
        lassign $summ($what) a b
        lappend detail "top $what: layout $a reference $b"
        if {$a != $b} { lappend fails "$what-count" }
    }
}
# JSON (tcllib json): a list of one entry per subcircuit, the top cell last; its badnets,
# badelements and properties must be empty, its net counts equal, its device rows (layout
# and reference, as netgen paired them; a class without partner is missing on one side)
# equal, and no pin unmatched ("(no matching pin)", "(no pin)", "(no pin, node is X)")
if {[file exists $json]} {
    package require json
    set fh [open $json]; set j [read $fh]; close $fh
    if {[catch {lindex [json::json2dict $j] end} top] || ![dict exists $top name]} {
        lappend fails json-unreadable
    } else {
        foreach key {badnets badelements properties} {
            if {[dict exists $top $key] && [llength [dict get $top $key]]} { lappend fails json-$key }
        }
        if {[dict exists $top nets]} {
            lassign [dict get $top nets] a b
            if {$a != $b} { lappend fails json-nets }
        }
        if {[dict exists $top devices]} {
            lassign [dict get $top devices] rl rr
            set nl 0; set nr 0
            if {[llength $rl] != [llength $rr]} { lappend fails json-devices }
            foreach a $rl b $rr {
                lassign [expr {$a eq "" ? {(none) 0} : $a}] ca na
                lassign [expr {$b eq "" ? {(none) 0} : $b}] cb nb
                incr nl $na; incr nr $nb
                if {$na != $nb} { lappend fails json-devices; lappend detail "json devices: layout $ca $na, reference $cb $nb" }
            }
            if {$nl != $nr} { lappend detail "json devices total: layout $nl reference $nr" }
        }
        if {[dict exists $top pins]} {
            lassign [dict get $top pins] pl pr
            if {[llength $pl] != [llength $pr]} { lappend fails json-pins }
            foreach a $pl b $pr {
                if {[string match "(no*" $a] || [string match "(no*" $b]} {
                    lappend fails json-pins; lappend detail "json pin: layout $a reference $b"
                }
            }
        }
    }
} else { lappend fails json-missing }
set fails [lsort -unique $fails]
set verdict [expr {[llength $fails] ? "FAIL: [join $fails ,]" : "CLEAN"}]

set stamp [exec tclsh [file join $root tcl rung stamp.tcl]]
set rep [file join $root build reports lvs_$cell.txt]
file mkdir [file dirname $rep]
set fh [open $rep w]
puts $fh "# LVS $cell: layout [file join $dir $cell.mag] (flat [dict get $o flat]) vs $ref"
puts $fh "# $stamp"
puts $fh "# extract [expr {($t1-$t0)/1000.0}] s (magic incl. start), netgen [expr {($t2-$t1)/1000.0}] s"
puts $fh $verdict
foreach d [lsort -unique $detail] { puts $fh "  $d" }
close $fh
puts "LVS $cell: $verdict -> build/reports/lvs_$cell.txt"
foreach d [lsort -unique $detail] { puts "  $d" }
exit [expr {[llength $fails] ? 1 : 0}]
