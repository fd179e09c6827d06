# rung::mos_devices -- flatten a SPICE deck (our subcircuits only) and list every
# MOS primitive as {name d g s b} with ngspice's hierarchical node names, for the
# oxide-stress scan. Kit subcircuits (sky130_fd_pr__*fet*) are the leaves.
namespace eval rung {}

proc rung::spice_lines {text} {
    set out {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        regsub {\s*[;$].*$} $l {} l
        if {[string index $l 0] eq "+"} {
            if {[llength $out]} {lset out end "[lindex $out end] [string range $l 1 end]"}
            continue
        }
        lappend out [string tolower $l]
    }
    return $out
}

# Returns dict: subckts -> {name {ports body}}, top -> list of top-level lines.
proc rung::spice_parse {text} {
    set subs [dict create]; set top {}; set cur ""
    set incontrol 0
    foreach l [spice_lines $text] {
        if {[string match .control* $l]} {set incontrol 1; continue}
        if {[string match .endc* $l]} {set incontrol 0; continue}
        if {$incontrol} continue
        if {[string match .subckt* $l]} {
            set toks [regsub -all {\S+=\S+} $l {}]
            set cur [lindex $toks 1]
            dict set subs $cur [list [lrange $toks 2 end] {}]
            continue
        }
        if {[string match .ends* $l]} {set cur ""; continue}
        if {$cur ne ""} {
            set e [dict get $subs $cur]; lset e 1 [concat [lindex $e 1] [list $l]]
            dict set subs $cur $e
        } else { lappend top $l }
    }
    return [list $subs $top]
}

proc rung::xnodes {line} {
    # X line -> {inst nodes subckt}
    set toks {}
    foreach t [lrange $line 0 end] { if {![string match *=* $t]} {lappend toks $t} }
    return [list [lindex $toks 0] [lrange $toks 1 end-1] [lindex $toks end]]
}

proc rung::mos_devices {text} {
    lassign [spice_parse $text] subs top
    set devs {}
    _flat $subs $top "" {} devs
    return $devs
}

proc rung::_flat {subs lines prefix map devsVar} {
    upvar $devsVar devs
    foreach l $lines {
        if {[string index $l 0] ne "x"} continue
        lassign [xnodes $l] inst nodes sub
        set full [lmap n $nodes {_node $n $prefix $map}]
        if {[regexp {^sky130_fd_pr__[np]fet} $sub]} {
            lappend devs [list "$prefix$inst" {*}[lrange $full 0 3] $sub]
        } elseif {[dict exists $subs $sub]} {
            lassign [dict get $subs $sub] ports body
            if {[llength $ports] != [llength $full]} {
                error "flat: instance $prefix$inst of $sub has [llength $full] nodes, subckt has [llength $ports] ports"
            }
            set m {}
            foreach p $ports n $full { dict set m $p $n }
            _flat $subs $body "$prefix$inst." $m devs
        }
    }
}

proc rung::_node {n prefix map} {
    if {$n eq "0" || $n eq "gnd"} {return 0}
    if {[dict exists $map $n]} {return [dict get $map $n]}
    return "$prefix$n"
}

# Every kit primitive under subckt $top as {inst model paramdict}.
proc rung::prim_devices {text top} {
    lassign [spice_parse $text] subs lines
    if {![dict exists $subs $top]} {error "prim_devices: no subckt '$top'"}
    set out {}
    _prims $subs [lindex [dict get $subs $top] 1] "" out
    return $out
}
proc rung::_prims {subs lines prefix outVar} {
    upvar $outVar out
    foreach l $lines {
        if {[string index $l 0] ne "x"} continue
        lassign [xnodes $l] inst nodes sub
        if {[string match sky130_fd_pr__* $sub]} {
            set p {}
            foreach t $l { if {[regexp {^([a-z_]+)=(\S+)$} $t -> k v]} {dict set p $k $v} }
            lappend out [list "$prefix$inst" $sub $p]
        } elseif {[dict exists $subs $sub]} {
            _prims $subs [lindex [dict get $subs $sub] 1] "$prefix$inst." out
        }
    }
}
