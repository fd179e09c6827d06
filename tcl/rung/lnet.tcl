# tcl/rung/lnet.tcl -- layout netlist writer: the LVS reference of a
# generated cell, written from the same calls that place its leaves.
#
#   rung::inst leaf x y -nets {port net ...} ?-name inst? ?-orient ..? ?-mirror ..?
#       checks the leaf's schematic mag/leaf/<leaf>.spice (one .subckt with
#       the leaf's ports), checks that -nets names every port exactly once,
#       then places the leaf (rung::place_leaf) and records the instance
#       and its nets under the current edit cell.
#   rung::lnet_write cell ?file? ?-ports {p ...}? ?-extra {spice lines}?
#       writes the reference: the .subckt of every leaf used (copied from
#       mag/leaf/<leaf>.spice, so netgen compares each leaf hierarchically)
#       and `.subckt cell ports` with one X line per recorded instance.
#       Default file: build/spice_layout/<cell>.spice. A port that no
#       instance connects is an error, unless it is listed in -wells (a
#       net that only ties guard rings or wells, which hold no device).
#   rung::lnet_leaf leaf      -> dict {ports {..} text {..}} of the leaf schematic
#   rung::lnet_reset cell     forget the instances recorded for cell
#   rung::lnet_insts cell     -> list of {name leaf nets}
# rung::wire / rung::via paint the connections; LVS (make lvs) proves that
# the painted layout matches these declared nets.
# The writer side needs only tclsh; rung::inst needs Magic (place.tcl).
namespace eval rung {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable lnet {}
    variable lnet_leafcache
}
if {[info commands ::rung::opts] eq ""} {
    source [file join $rung::root tcl rung netlist.tcl]
}

proc rung::_netname_ok {n} { return [regexp {^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$} $n] }

proc rung::lnet_leaf {leaf} {
    variable root
    variable lnet_leafcache
    if {[info exists lnet_leafcache($leaf)]} {return $lnet_leafcache($leaf)}
    set f [file join $root mag leaf $leaf.spice]
    if {![file readable $f]} {error "lnet_leaf: leaf '$leaf' has no schematic $f"}
    set fh [open $f]; set txt [read $fh]; close $fh
    # join continuation lines, find the one .subckt
    set txt [regsub -all {\n\+} $txt " "]
    set subs [regexp -all -inline -line {^\.subckt\s+(\S+)(.*)$} $txt]
    if {[llength $subs] != 3} {error "lnet_leaf: $f must hold exactly one .subckt (found [expr {[llength $subs]/3}])"}
    lassign $subs - name rest
    if {$name ne $leaf} {error "lnet_leaf: $f defines .subckt '$name', expected '$leaf'"}
    set ports {}
    foreach p $rest { if {[string first = $p] >= 0} break; lappend ports $p }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {error "lnet_leaf: $f: repeated port in '$ports'"}
    if {![regexp -line {^\.ends} $txt]} {error "lnet_leaf: $f: no .ends"}
    # body: from .subckt to .ends, comments dropped
    set body {}
    set on 0
    foreach l [split $txt \n] {
        if {[regexp {^\.subckt} $l]} {set on 1}
        if {$on && ![regexp {^\s*\*} $l] && [string trim $l] ne ""} {lappend body $l}
        if {[regexp {^\.ends} $l]} {set on 0}
    }
    set lnet_leafcache($leaf) [dict create ports $ports text [join $body \n] file $f]
    return $lnet_leafcache($leaf)
}

# which cell are we drawing? (Magic's edit cell, or "" outside Magic)
proc rung::_lnet_cell {} {
    if {[info commands ::cellname] ne ""} { return [cellname list self] }
    return ""
}

proc rung::inst {leaf x y args} {
    variable lnet
    set o [opts "inst $leaf" {nets {} name "" orient 0 mirror none} $args]
    set who "inst $leaf[expr {[dict get $o name] ne {} ? " [dict get $o name]" : {}}] at ($x,$y)"
    set info [lnet_leaf $leaf]
    set ports [dict get $info ports]
    set nets [dict get $o nets]
    if {[llength $nets] % 2} {error "$who: -nets needs {port net ...} pairs, got '$nets'"}
    set conn {}
    foreach {p n} $nets {
        if {$p ni $ports} {error "$who: leaf has no port '$p' (ports: $ports)"}
        if {[dict exists $conn $p]} {error "$who: port '$p' given twice in -nets"}
        if {![_netname_ok $n]} {error "$who: bad net name '$n' for port '$p'"}
        dict set conn $p $n
    }
    set miss {}
    foreach p $ports { if {![dict exists $conn $p]} { lappend miss $p } }
    if {[llength $miss]} {error "$who: no net for port(s) [join $miss {, }]"}
    set cell [_lnet_cell]
    set name [dict get $o name]
    set have [expr {[dict exists $lnet $cell] ? [dict get $lnet $cell] : {}}]
    if {$name eq ""} { set name "X[llength $have]" }
    foreach r $have { if {[lindex $r 0] eq $name} {error "$who: instance name '$name' already used in cell '$cell'"} }
    set res [place_leaf $leaf $x $y -orient [dict get $o orient] -mirror [dict get $o mirror] -name $name]
    dict lappend lnet $cell [list $name $leaf [lmap p $ports {dict get $conn $p}]]
    return $res
}

# record without drawing (for tclsh tests and for leaves placed otherwise)
proc rung::lnet_add {cell name leaf nets} {
    variable lnet
    set ports [dict get [lnet_leaf $leaf] ports]
    set conn {}
    foreach {p n} $nets {
        if {$p ni $ports} {error "lnet_add $cell/$name: leaf $leaf has no port '$p'"}
        dict set conn $p $n
    }
    foreach p $ports { if {![dict exists $conn $p]} {error "lnet_add $cell/$name: no net for port $p of $leaf"} }
    dict lappend lnet $cell [list $name $leaf [lmap p $ports {dict get $conn $p}]]
}
proc rung::lnet_reset {cell} { variable lnet; dict unset lnet $cell; return }
proc rung::lnet_insts {cell} {
    variable lnet
    return [expr {[dict exists $lnet $cell] ? [dict get $lnet $cell] : {}}]
}

proc rung::lnet_write {cell args} {
    variable root
    set file ""
    if {[llength $args] % 2} { set file [lindex $args 0]; set args [lrange $args 1 end] }
    set o [opts "lnet_write $cell" {ports {} extra {} wells {}} $args]
    if {$file eq ""} { set file [file join $root build spice_layout $cell.spice] }
    set insts [lnet_insts $cell]
    if {![llength $insts] && [dict get $o extra] eq ""} {error "lnet_write $cell: no instances recorded (place leaves with rung::inst)"}
    set used {}
    foreach r $insts {
        lassign $r n leaf nets
        foreach x $nets { dict set used $x 1 }
    }
    foreach l [split [dict get $o extra] \n] {
        foreach x [lrange $l 1 end] { if {[string first = $x] < 0} { dict set used $x 1 } }
    }
    set ports [dict get $o ports]
    foreach p $ports {
        if {![_netname_ok $p]} {error "lnet_write $cell: bad port name '$p'"}
        if {![dict exists $used $p] && $p ni [dict get $o wells]} {error "lnet_write $cell: port '$p' is connected to no instance"}
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {error "lnet_write $cell: repeated port in '$ports'"}
    set out [list "* $cell -- layout reference netlist written by rung::lnet_write (tcl/rung/lnet.tcl)" \
                  "* leaves: mag/leaf/<leaf>.spice; W/L in um (P1)"]
    set leaves [lsort -unique [lmap r $insts {lindex $r 1}]]
    foreach leaf $leaves {
        lappend out "" "* leaf $leaf ([file tail [dict get [lnet_leaf $leaf] file]])" [dict get [lnet_leaf $leaf] text]
    }
    lappend out "" ".subckt $cell [join $ports]"
    foreach r $insts {
        lassign $r n leaf nets
        set xn [expr {[string match {[Xx]*} $n] ? $n : "X$n"}]
        lappend out "$xn [join $nets] $leaf"
    }
    if {[dict get $o extra] ne ""} { lappend out [dict get $o extra] }
    lappend out ".ends" ""
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh [join $out \n]; close $fh
    return $file
}
