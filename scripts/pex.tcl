# scripts/pex.tcl -- C-only parasitic extraction of one cell with Magic.
#   CELL=<name> [MAGDIR=<dir>] [FLAT=0|1] magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/pex.tcl
# The cell is looked up in $MAGDIR, build/mag/, mag/leaf/. Writes ($PEX_OUT: another
# folder in place of build/pex/<cell>/, which then gets the report too)
#   build/pex/<cell>/<cell>_pex_c.spice   devices + coupling/ground caps (cthresh 0)
#   build/reports/pex_<cell>.txt          stamp, cap count, total, largest caps
# C only on purpose: with `extresist` + `ext2spice extresist on` Magic books
# the MiM top/bottom coupling again as ground cap (TOOLS.md sec. 2, 7), so
# capacitances are taken from this netlist; if resistances are needed later,
# take only the R from an extresist run. Note the extractor also adds a
# met4-over-met3 CT-CB coupling (~4.3% of C) in parallel to each MiM device
# that the MiM model already contains (TOOLS.md sec. 7); the report lists it.
# FLAT=1 (default) extracts a flattened copy. FLAT=0 keeps the leaf
# hierarchy but then LOSES the caps inside port-less leaves (measured on
# ring_demo: the 12.5 fF n-ring well cap vanished and a -0.97 fF correction
# cap appeared), so use it only to look at hierarchy.
# .ext files are written into build/pex/<cell>/ (extract path = cwd), never
# beside the .mag files. Exit 0 ok, 2 on a missing cell / no netlist.
# ext2spice writes the coupling caps in a different order on every run (hash order), and
# ngspice's figures followed the order; the netlist is rewritten in canonical order
# (rung::pex_canon, tcl/rung/pex_canon.tcl), so two extractions of a layout are the same
# bytes (issue 15).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung place.tcl]
source [file join $root tcl rung pex_canon.tcl]
set t0 [::tcl::clock::milliseconds]
proc fail {msg} { puts stderr "pex.tcl: $msg"; exit 2 }
if {![info exists ::env(CELL)] || $::env(CELL) eq ""} { fail "set CELL=<cell name>" }
set cell $::env(CELL)
set flat [expr {[info exists ::env(FLAT)] && $::env(FLAT) ne "" ? $::env(FLAT) : 1}]
if {$flat ni {0 1}} { fail "FLAT must be 0 or 1, got '$flat'" }
set dirs {}
if {[info exists ::env(MAGDIR)] && $::env(MAGDIR) ne ""} { lappend dirs [file normalize $::env(MAGDIR)] }
lappend dirs [file join $root build mag] [file join $root mag leaf]
set dir ""
foreach d $dirs { if {[file exists [file join $d $cell.mag]]} { set dir $d; break } }
if {$dir eq ""} { fail "no $cell.mag in [join $dirs {, }]" }
addpath $dir
if {[catch {rung::mag_tree_check [file join $dir $cell.mag] $dirs} err]} { fail $err }
set work [file join $root build pex $cell]
if {[info exists ::env(PEX_OUT)] && $::env(PEX_OUT) ne ""} { set work [file normalize $::env(PEX_OUT)] }
file mkdir $work
foreach f [glob -nocomplain -directory $work *.ext *.spice] { file delete $f }
cd $work
load [file join $dir $cell]
if {[cellname list self] ne $cell} { fail "cannot load $cell from $dir" }
if {$flat} {
    flatten ${cell}_pexflat
    load ${cell}_pexflat
}
extract path $work
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
set net [file join $work ${cell}_pex_c.spice]
ext2spice -o $net
set t1 [::tcl::clock::milliseconds]
if {![file exists $net]} { fail "ext2spice wrote no $net" }
set fh [open $net]; set t [read $fh]; close $fh
if {$flat} {
    set t [regsub -all -line "^(\\.subckt|\\.ends) ${cell}_pexflat\\M" $t "\\1 $cell"]
}
set fh [open $net w]; puts -nonewline $fh [rung::pex_canon $t]; close $fh

# summary: C elements "Cn a b value"
set fh [open $net]; set t [read $fh]; close $fh
set caps {}
set total 0.0
proc si {v} {
    set m {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua]?)} $v -> x u]} {
        return [expr {$x * ($u eq "" ? 1.0 : [dict get $m [string tolower $u]])}]
    }
    return 0.0
}
foreach line [split $t \n] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
        set c [si $v]
        lappend caps [list $c $a $b]
        set total [expr {$total + $c}]
    }
}
set stamp [exec tclsh [file join $root tcl rung stamp.tcl]]
set rep [file join $root build reports pex_$cell.txt]
if {[info exists ::env(PEX_OUT)] && $::env(PEX_OUT) ne ""} { set rep [file join $work pex_$cell.txt] }
file mkdir [file dirname $rep]
set fh [open $rep w]
puts $fh "# PEX (C only, cthresh 0) of $cell ([file join $dir $cell.mag], flat $flat) -> $net"
puts $fh "# $stamp"
puts $fh "# extract + ext2spice [expr {($t1-$t0)/1000.0}] s"
puts $fh "caps [llength $caps] total_fF [format %.3f [expr {$total*1e15}]]"
foreach c [lrange [lsort -real -decreasing -index 0 $caps] 0 19] {
    lassign $c v a b
    puts $fh [format "  %10.3f fF  %s  %s" [expr {$v*1e15}] $a $b]
}
close $fh
puts "PEX $cell: [llength $caps] caps, [format %.3f [expr {$total*1e15}]] fF -> $net"
exit 0
