# tcl/rung/pex_canon.tcl -- canonical form of an extracted SPICE netlist (issue 15).
# Magic's ext2spice writes the coupling caps (and may write devices) in hash-table order,
# which changes from run to run; ngspice's matrix order, and with it the post-layout
# figures, followed. rung::pex_canon returns the same circuit in one fixed order:
#  - every line that is not an element (.subckt, .ends, comments, blank lines) stays where
#    it is; an element is a line starting with a letter plus its "+" continuation lines,
#    kept together as one unit;
#  - inside each subckt, the elements are sorted by kind (the first letter, upper case:
#    devices, then R, then C, as Magic writes them), then by the text after the name
#    (nodes, model, values);
#  - names that are Magic's run numbers (<letter><digits>) are renumbered in that order,
#    per kind and subckt, from 0; any other name is kept.
# Two-terminal C elements (one line: name, two nodes, value) get their two nodes in sorted
# order: Magic's order within a pair is not stable (session 11: 121 of pctl1's 376 caps came
# out the other way round in one of two extractions of the same layout, and the post-layout
# start-up moved 17.63 -> 17.61 us); a capacitor is the same either way round.
# The result depends only on the set of elements, not on the order they came in.
namespace eval rung {}

# the elements of one subckt in canonical order, Magic's run numbers renumbered
proc rung::pex_canon_sort {body} {
    # sort key: devices (X M D Q ..., by letter) before R before C, as Magic writes them;
    # then the text after the name; ties are identical after renaming, so any order of
    # them gives the same bytes (lsort is stable and locale-free)
    set keyed {}
    foreach u $body {
        # a one-line two-terminal capacitor: its nodes in sorted order
        if {[regexp {^([Cc]\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $u -> cn n1 n2 cv] && [string first \n $u] < 0 && [string compare $n1 $n2] > 0} {
            set u "$cn $n2 $n1 $cv"
        }
        set head [lindex [split $u \n] 0]
        regexp {^(\S+)\s*(.*)$} $head -> name rest
        set kind [string toupper [string index $name 0]]
        set rank "[expr {$kind eq "C" ? 2 : $kind eq "R" ? 1 : 0}]$kind"
        lappend keyed [list $kind "$rest[string range $u [string length $head] end]" $u $name $rank]
    }
    set keyed [lsort -index 4 [lsort -index 1 $keyed]]
    set used {}; set out {}
    foreach k $keyed {
        lassign $k kind rest u name
        if {[regexp {^[A-Za-z]\d+$} $name]} {
            set i [expr {[dict exists $used $kind] ? [dict get $used $kind] : 0}]
            dict set used $kind [expr {$i + 1}]
            set u "[string index $name 0]$i[string range $u [string length $name] end]"
        }
        lappend out $u
    }
    return $out
}

proc rung::pex_canon {text} {
    # units: a line and the "+" lines that follow it
    set units {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $units]} {
            lset units end "[lindex $units end]\n$line"
        } else { lappend units $line }
    }
    # per subckt: its elements are sorted together even when comment or blank lines sit
    # between them (those move ahead of the elements)
    set out {}; set body {}; set pending {}
    foreach u $units {
        if {[regexp {^[A-Za-z]} $u]} { lappend body $u; continue }
        if {[regexp -nocase {^\.(subckt|ends|end)\M} $u]} {
            lappend out {*}$pending {*}[rung::pex_canon_sort $body] $u
            set pending {}; set body {}
        } elseif {[llength $body]} { lappend pending $u } else { lappend out $u }
    }
    lappend out {*}$pending {*}[rung::pex_canon_sort $body]
    return [join $out \n]
}
