#!/usr/bin/env tclsh
# scripts/views_check.tcl -- the views of one cell agree: pin table, xschem symbol, LEF,
# netlist subckt ports, and (optionally) the xschem netlist of a test schematic.
#   tclsh scripts/views_check.tcl -cell lift [-pins views] [-sym views/lift.sym]
#         [-lef build/views/lift.lef] [-spice "build/spice/lift.spice build/spice_layout/lift.spice"]
#         [-tb tests/cases/views/lift_tb.sch] [-report FILE]
# Any of -sym/-lef/-spice/-tb may be "" to skip that view; a named file that is missing is
# a mismatch. Checks:
#   pin table == ports of .subckt <cell> in each -spice file (names and order)
#   symbol pins == pin table (names, order = @pinlist order, dir in/out/inout)
#   LEF pins == pin table (set; DIRECTION and USE)
#   -tb: xschem netlists the schematic in batch; the instance of <cell> lists the nets of its
#        'expect: pin=net ...' line in the subckt port order
# Prints one line per check; exit 1 naming every mismatch, 2 on bad usage.
set here [file dirname [file normalize [info script]]]
source [file join $here views_lib.tcl]
set root $views::root
set o [dict create cell lift pins "" sym "" lef "" spice "" tb "" report "" xschem xschem]
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $o $k]} {puts stderr "views_check.tcl: unknown option -$k"; exit 2}
    dict set o $k $v
}
dict with o {}
set bad {}; set out {}
proc ok {msg} { global out; lappend out "ok    $msg" }
proc mis {msg} { global out bad; lappend out "MISMATCH $msg"; lappend bad $msg }

if {[catch {views::pins $cell [expr {$pins eq "" ? "" : $pins}]} tab]} {puts stderr "views_check.tcl: $tab"; exit 2}
set tnames [lmap p $tab {lindex $p 0}]
set tdir [dict create]; set tuse [dict create]
foreach p $tab { dict set tdir [lindex $p 0] [lindex $p 1]; dict set tuse [lindex $p 0] [lindex $p 2] }
ok "pin table $cell: $tnames"

set ports ""
foreach f $spice {
    if {![file exists $f]} { mis "netlist $f: file missing"; continue }
    if {[catch {views::subckt_ports $f $cell} pl]} { mis "netlist: $pl"; continue }
    if {$pl ne $tnames} { mis "netlist $f: .subckt $cell ports '$pl' != pin table '$tnames'" } \
    else { ok "netlist $f: .subckt $cell $pl" }
    if {$ports eq ""} {set ports $pl}
}
if {$ports eq ""} {set ports $tnames}

if {$sym ne ""} {
    if {![file exists $sym]} { mis "symbol $sym: file missing" } else {
        set sp [views::sym_pins $sym]
        set sn [lmap p $sp {lindex $p 0}]
        set e0 [llength $bad]
        if {$sn ne $tnames} { mis "symbol $sym: pins/order '$sn' != pin table '$tnames'" }
        foreach p $sp {
            lassign $p n d
            if {![dict exists $tdir $n]} continue
            set want [views::xdir [dict get $tdir $n]]
            if {$d ne $want} { mis "symbol $sym: pin $n dir=$d, pin table says $want" }
        }
        if {[llength $bad] == $e0} { ok "symbol $sym: $sn (dirs match)" }
    }
}

if {$lef ne ""} {
    if {![file exists $lef]} { mis "LEF $lef: file missing" } elseif {[catch {views::lef $lef $cell} ld]} { mis "LEF: $ld" } else {
        set lp [dict get $ld pins]
        set e0 [llength $bad]
        foreach n $tnames { if {![dict exists $lp $n]} { mis "LEF $lef: pin $n missing" } }
        dict for {n du} $lp {
            if {$n ni $tnames} { mis "LEF $lef: pin $n not in the pin table"; continue }
            lassign $du d u
            if {$d ne [dict get $tdir $n]} { mis "LEF $lef: pin $n DIRECTION $d, pin table says [dict get $tdir $n]" }
            if {$u ne [dict get $tuse $n]} { mis "LEF $lef: pin $n USE $u, pin table says [dict get $tuse $n]" }
        }
        if {[dict get $ld size] eq ""} { mis "LEF $lef: no SIZE" }
        if {[llength $bad] == $e0} { ok "LEF $lef: size [join [dict get $ld size] { x }] um, pins [dict keys $lp], [dict get $ld obs] OBS rects" }
    }
}

if {$tb ne ""} {
    if {![file exists $tb]} { mis "test schematic $tb: file missing" } else {
        set fh [open $tb]; set txt [read $fh]; close $fh
        if {![regexp -line {^expect:\s*(.*)$} $txt -> ex]} { mis "test schematic $tb: no 'expect: pin=net ...' line" } else {
            set map [dict create]
            foreach kv $ex { lassign [split $kv =] k v; dict set map $k $v }
            set tmp [file join $root build views xschem_tb]
            file mkdir $tmp
            set nf [file rootname [file tail $tb]].spice
            file delete [file join $tmp $nf]
            set libs [file dirname [file normalize [expr {$sym ne "" ? $sym : [file join $root views $cell.sym]}]]]
            set rc [catch {exec $xschem -n -q -x -s --tcl "append XSCHEM_LIBRARY_PATH :$libs" \
                -o $tmp -N $nf -l [file join $tmp xschem.log] [file normalize $tb] < /dev/null >& [file join $tmp xschem.out]} err]
            set nl [file join $tmp $nf]
            if {$rc || ![file exists $nl]} { mis "xschem batch netlist of $tb failed (see $tmp/xschem.log): [string range $err 0 100]" } else {
                set fh [open $nl]; set ntxt [read $fh]; close $fh
                set inst [lsearch -all -inline -regexp [split $ntxt \n] "^x\\S*\\s.*\\s$cell\\s*\$"]
                if {[llength $inst] != 1} { mis "xschem netlist $nl: want one instance of $cell, got [llength $inst]" } else {
                    set f [regexp -all -inline {\S+} [lindex $inst 0]]
                    set nets [lrange $f 1 end-1]
                    set want [lmap p $ports {expr {[dict exists $map $p] ? [dict get $map $p] : "?$p"}}]
                    if {$nets ne $want} { mis "xschem netlist of $tb: instance nets '$nets', port order of .subckt $cell ($ports) wants '$want'" } \
                    else { ok "xschem batch netlist of $tb: '[lindex $inst 0]' = ports $ports" }
                }
            }
        }
    }
}
lappend out [expr {[llength $bad] ? "VIEWS CHECK $cell: [llength $bad] mismatch(es)" : "VIEWS CHECK $cell: all views agree"}]
puts [join $out \n]
if {$report ne ""} { file mkdir [file dirname $report]; set fh [open $report w]; puts $fh [join $out \n]; close $fh }
exit [expr {[llength $bad] ? 1 : 0}]
