#!/usr/bin/env tclsh
# scripts/pex_netlists.tcl -- the post-layout netlist set: build/spice with blocks'
# schematic subckts replaced by their extracted layouts (Magic C extraction, flat),
# wrapped so that benches and lift instantiate them under the schematic's name and
# port order.
#   tclsh scripts/pex_netlists.tcl -blocks "pump_xcoupled:cp5 ldo:ldo45" [-out build/spice_pex]
#         [-pexdir build/pex]   where the extractions are (<pexdir>/<cell>/<cell>_pex_c.spice)
#   (-block B -cell C still works for one block)
# For the ldo, the loop-gain variant ldo_lg (ports + fbd fbi) is derived from the same
# extraction: the net on the gates of the input pair's feedback half (the two
# nfet_g5v0d10v5 W=in_w L=in_l whose gate is neither vref nor vss) is cut at those
# gates: the gates become fbi, the rest of the net (divider tap, its wiring) is fbd.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
set o [rung::opts pex_netlists.tcl [list blocks "" block "" cell "" out [file join $root build spice_pex] \
        sch [file join $root build spice] pexdir [file join $root build pex] expose {lift vp}] $argv]
dict with o {}
if {$block ne ""} { lappend blocks "$block:$cell" }
if {![llength $blocks]} { puts stderr "pex_netlists.tcl: give -blocks \"blk:cell ...\""; exit 2 }
proc ports {text name} {
    if {![regexp -line "^\\.subckt\\s+$name\\s+(.*)\$" $text -> p]} {return -code error "no .subckt $name"}
    return [lmap t $p {expr {[string match *=* $t] ? [continue] : $t}}]
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# ldo_lg from the extracted ldo: cut the feedback gates off their net
proc make_lg {ptxt cell sp} {
    set fb {}
    foreach l [split $ptxt \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_g5v0d10v5\s.*\mw=10\s+l=4\M} $l -> d g s b]
            && $g ni {vref vss}} { lappend fb $g }
    }
    set fb [lsort -unique $fb]
    if {[llength $fb] != 1} { return -code error "ldo_lg: expected one feedback gate net, found {$fb}" }
    set n 0; set out {}
    foreach l [split $ptxt \n] {
        if {[regexp {^X\S+\s+\S+\s+(\S+)\s.*sky130_fd_pr__nfet_g5v0d10v5\s.*\mw=10\s+l=4\M} $l -> g] && $g eq $fb} {
            set f [split $l " "]; lset f 2 fbi; set l [join $f " "]; incr n
        }
        lappend out $l
    }
    if {$n != 2} { return -code error "ldo_lg: expected 2 feedback gates on $fb, cut $n" }
    set t [join $out \n]
    set t [regsub -line "^(\\.subckt\\s+$cell\\s+.*)\$" $t "\\1 fbi"]
    set t [string map [list ".subckt $cell " ".subckt ${cell}_lg " ".ends $cell" ".ends ${cell}_lg"] $t]
    return [list $t $fb "$sp fbd fbi" "[ports $t ${cell}_lg]"]
}
file delete -force $out; file mkdir $out
foreach f [glob -directory $sch *.spice] { file copy $f $out }
foreach bc $blocks {
    lassign [split $bc :] block cell
    set pex [file join [file normalize $pexdir] $cell ${cell}_pex_c.spice]
    foreach f [list $pex [file join $sch $block.spice]] {
        if {![file exists $f]} {puts stderr "pex_netlists.tcl: $f not found (make netlist / make pex CELL=$cell)"; exit 1}
    }
    set ptxt [slurp $pex]
    # the wrapper keeps the schematic's name: an extracted cell of the same name is renamed
    if {$cell eq $block} {
        set ptxt [regsub -line "^\\.subckt\\s+$cell\\s" $ptxt ".subckt ${cell}_pex "]
        set ptxt [regsub -line "^\\.ends\\s+$cell\\s*\$" $ptxt ".ends ${cell}_pex"]
        set cell ${cell}_pex
    }
    set sp [ports [slurp [file join $sch $block.spice]] $block]; set lp [ports $ptxt $cell]
    if {[lsort $sp] ne [lsort $lp]} {
        puts stderr "pex_netlists.tcl: ports differ: schematic $block {$sp}, layout $cell {$lp}"; exit 1
    }
    # internal nets a bench probes (lift_tran: v(xdut.vp)): the extracted net
    # (named after a block port, e.g. Xldo.vp) becomes an extra port of the
    # extracted subckt, tied to a wrapper node of the probed name
    set xp {}
    foreach n [expr {[dict exists $expose $block] ? [dict get $expose $block] : {}}] {
        set cands [lsort -unique [regexp -all -inline "\\m\\S+\\.$n\\M" $ptxt]]
        set cands [lmap c $cands {expr {[regexp "^\\S+\\.$n\$" $c] ? $c : [continue]}}]
        if {[llength $cands] < 1} { puts stderr "pex_netlists.tcl: $cell: no extracted net for '$n' to expose"; exit 1 }
        # Magic names a net after one of its labels: two candidates would be two nets
        if {[llength $cands] > 1} { puts stderr "pex_netlists.tcl: $cell: '$n' is split over nets {$cands}"; exit 1 }
        set net [lindex $cands 0]
        set ptxt [regsub -line "^(\\.subckt\\s+$cell\\s+.*)\$" $ptxt "\\1 $net"]
        lappend xp $n
    }
    set w "* post-layout $block: Magic extraction of $cell ($pex)\n$ptxt\n"
    append w ".subckt $block $sp\nXpex $lp $xp $cell\n.ends $block\n"
    rung::write_file [file join $out $block.spice] $w
    puts "pex_netlists: $out/$block.spice = extracted $cell ([regexp -all -line {^C} $ptxt] parasitic caps)"
    if {$block eq "ldo"} {
        if {[catch {make_lg $ptxt $cell $sp} r]} { puts stderr "pex_netlists.tcl: $r"; exit 1 }
        lassign $r lt fb lgp lcp
        # wrapper: the cut net keeps the extracted name inside; fbd is that net
        set lcp "$lp fbd fbi"
        set w "* post-layout ldo_lg: extraction of $cell with the feedback gates cut off net $fb (fbi)\n"
        append w "[regsub -line "^(\\.subckt\\s+${cell}_lg\\s+.*) fbi\$" $lt "\\1 $fb fbi"]\n"
        append w ".subckt ldo_lg $lgp\nXpex $lcp ${cell}_lg\n.ends ldo_lg\n"
        rung::write_file [file join $out ldo_lg.spice] $w
        puts "pex_netlists: $out/ldo_lg.spice = extracted $cell, loop cut at the gates on $fb"
    }
}
