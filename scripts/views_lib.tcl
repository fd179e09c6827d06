# scripts/views_lib.tcl -- readers shared by the view generators and checks (plain Tcl,
# also sourced inside Magic): pin table, subckt ports, xschem symbol pins, LEF pins.
namespace eval views {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# views/pins_<cell>.txt -> list of {pin direction use description}, in subckt port order
proc views::pins {cell {dir ""}} {
    variable root
    if {$dir eq ""} {set dir [file join $root views]}
    set f [file join $dir pins_$cell.txt]
    if {![file exists $f]} {error "no pin table $f"}
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set out {}; set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "#"} continue
        set f4 [lmap x [split $l |] {string trim $x}]
        if {[llength $f4] != 4} {error "$f:$n: want 4 fields 'pin | direction | use | description'"}
        lassign $f4 p d u desc
        if {$d ni {input output inout}} {error "$f:$n: direction '$d' is not input/output/inout"}
        if {$u ni {signal power ground clock analog}} {error "$f:$n: use '$u' is not signal/power/ground/clock/analog"}
        lappend out [list $p $d $u $desc]
    }
    if {![llength $out]} {error "$f: no pins"}
    return $out
}

# LEF direction -> xschem pin dir
proc views::xdir {d} { return [dict get {input in output out inout inout} $d] }

# ports of '.subckt <cell>' in a SPICE file (continuation lines joined); templates allowed
proc views::subckt_ports {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt " " txt
    foreach l [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $l -> rest]} {
            return [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $rest] {=}]
        }
    }
    error "$file: no .subckt $cell"
}

# xschem .sym -> list of {name dir} in file order (= @pinlist order)
proc views::sym_pins {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set out {}
    foreach {m attrs} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$} $txt] {
        set name ""; set dir ""
        regexp {(?:^|\s)name=(\S+)} $attrs -> name
        regexp {(?:^|\s)dir=(\S+)} $attrs -> dir
        lappend out [list $name $dir]
    }
    return $out
}

# LEF -> dict: size {w h}, pins {name {direction use}} in file order, obs (count of OBS rects)
proc views::lef {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    if {![regexp "MACRO $cell\\s" $txt]} {error "$file: no MACRO $cell"}
    set d [dict create size {} pins {} obs 0]
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $txt -> w h
    if {[info exists w]} {dict set d size [list $w $h]}
    foreach {m name body} [regexp -all -inline {PIN\s+(\S+)\s*\n(.*?)END\s+\1} $txt] {
        set dr ""; set u ""
        regexp {DIRECTION\s+(\S+)\s*;} $body -> dr
        regexp {USE\s+(\S+)\s*;} $body -> u
        dict set d pins $name [list [string tolower $dr] [string tolower $u]]
    }
    if {[regexp {OBS(.*?)END} $txt -> ob]} { dict set d obs [regexp -all {RECT} $ob] }
    return $d
}
