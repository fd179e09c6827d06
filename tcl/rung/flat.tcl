# rung::mos_devices -- flatten a SPICE deck (our subcircuits only) and list every
# MOS primitive as {name d g s b model} with ngspice's hierarchical node names, for the
# oxide-stress scan. Kit subcircuits (rung::kit_prims) are the leaves. An X line whose
# subcircuit is neither defined in the deck nor a kit primitive is an error, in both
# rung::mos_devices and rung::prim_devices (a silent skip would hide devices).
namespace eval rung {
    # kit primitives an X line may instantiate without a .subckt in our decks: lower-case
    # globs -> kind (mos = a 4-terminal MOS, d g s b). The netlists use nfet/pfet 01v8,
    # 01v8_lvt, g5v0d10v5, nfet_05v0_nvt, cap_mim_m3_1/2, res_high_po(_0p35) and
    # pnp_05v5; diodes are listed for the kit's diode_* subcircuits.
    variable kit_prims {
        sky130_fd_pr__*fet_*       mos
        sky130_fd_pr__cap_mim_m3_* cap
        sky130_fd_pr__res_*        res
        sky130_fd_pr__pnp_*        bjt
        sky130_fd_pr__diode_*      diode
    }
}

# kind of a kit primitive (rung::kit_prims), "" if the name is none
proc rung::kit_prim {sub} {
    set s [string tolower $sub]
    foreach {p kind} $rung::kit_prims { if {[string match $p $s]} { return $kind } }
    return ""
}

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
        if {[dict exists $subs $sub]} {
            lassign [dict get $subs $sub] ports body
            if {[llength $ports] != [llength $full]} {
                error "flat: instance $prefix$inst of $sub has [llength $full] nodes, subckt has [llength $ports] ports"
            }
            set m {}
            foreach p $ports n $full { dict set m $p $n }
            _flat $subs $body "$prefix$inst." $m devs
        } elseif {[set kind [kit_prim $sub]] eq "mos"} {
            if {[llength $full] != 4} {
                error "flat: MOS instance $prefix$inst of $sub has [llength $full] nodes, want 4 (d g s b)"
            }
            lappend devs [list "$prefix$inst" {*}$full $sub]
        } elseif {$kind eq ""} {
            error "flat: instance $prefix$inst instantiates subckt $sub, which is neither defined in the deck nor a kit primitive (rung::kit_prims, tcl/rung/flat.tcl)"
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
        if {[dict exists $subs $sub]} {
            _prims $subs [lindex [dict get $subs $sub] 1] "$prefix$inst." out
        } elseif {[kit_prim $sub] ne ""} {
            set p {}
            foreach t $l { if {[regexp {^([a-z_]+)=(\S+)$} $t -> k v]} {dict set p $k $v} }
            lappend out [list "$prefix$inst" $sub $p]
        } else {
            error "flat: instance $prefix$inst instantiates subckt $sub, which is neither defined in the deck nor a kit primitive (rung::kit_prims, tcl/rung/flat.tcl)"
        }
    }
}
