# tests/cases/layout2/mk_lrc_faults.tcl -- planted guard-ring faults for the
# layout rule check: copies of a ring_demo cell (default
# build/layout_test/ring_demo.mag, made by `make layout-test`) in the output
# folder (default build/faults_layout2/), named <src>_<fault>:
#   _noring  : every p-ring instance (gp_*) removed
#   _gap     : one bottom straight (gp_b1) removed
#   _nocorner: the upper-left corner (gp_cul) removed
#   _slit    : gp_b1 moved right by one grid step (5 nm): a 5 nm slit
#              between it and gp_b0 -- just past, the ring is open
#   _offset  : gp_b1 moved down by one grid step: its ends still share
#              0.285 um of edge with gp_b0/gp_b2 -- just inside, still closed
#   tclsh tests/cases/layout2/mk_lrc_faults.tcl ?-src <cell.mag>? ?-out <dir>?
# (keep -out at the source's folder depth or below build/: the copied `use`
# lines keep their relative leaf path, and lrc.tcl also finds the leaves
# through mag/leaf)
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set src [file join $root build layout_test ring_demo.mag]
set out [file join $root build faults_layout2]
foreach {k v} $argv {
    switch -- $k {
        -src { set src [file normalize $v] }
        -out { set out [file normalize $v] }
        default { puts stderr "mk_lrc_faults: unknown option '$k' (-src <cell.mag> -out <dir>)"; exit 2 }
    }
}
if {[llength $argv] % 2} { puts stderr "mk_lrc_faults: options come in pairs"; exit 2 }
if {![file readable $src]} { puts stderr "mk_lrc_faults: no $src (run make layout-test)"; exit 2 }
set base [file rootname [file tail $src]]
file mkdir $out
set fh [open $src]; set txt [read $fh]; close $fh
proc drop {txt pat} {
    # a use block is the `use` line and the lines up to the next use/<< line
    set out {}; set skip 0; set n 0
    foreach l [split $txt \n] {
        if {[regexp {^use \S+\s+(\S+)} $l -> inst]} {
            set skip [string match $pat $inst]
            if {$skip} { incr n }
        } elseif {[regexp {^<<} $l]} { set skip 0 }
        if {!$skip} { lappend out $l }
    }
    if {!$n} { error "mk_lrc_faults: no instance '$pat' in $::base.mag" }
    return [join $out \n]
}
# move instance inst by dx dy grid steps (0.005 um; the use's box line is
# in the child's coordinates and stays)
regexp {magscale (\d+) (\d+)} $txt -> ma mb
set step [expr {[info exists ma] ? 0.005 / (0.01*$ma/$mb) : 0.5}]
if {$step != round($step)} { puts stderr "mk_lrc_faults: $src: a 0.005 um step is not whole internal units"; exit 2 }
set step [expr {int(round($step))}]
proc move {txt inst dx dy} {
    set dx [expr {$dx*$::step}]; set dy [expr {$dy*$::step}]
    set out {}; set cur ""; set n 0
    foreach l [split $txt \n] {
        if {[regexp {^use \S+\s+(\S+)} $l -> cur]} {
        } elseif {[regexp {^<<} $l]} { set cur ""
        } elseif {$cur eq $inst && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $l -> a b c d e f]} {
            set l "transform $a $b [expr {$c+$dx}] $d $e [expr {$f+$dy}]"; incr n
        }
        lappend out $l
    }
    if {$n != 1} { error "mk_lrc_faults: no instance '$inst' with a transform in $::base.mag" }
    return [join $out \n]
}
foreach {name t why} [list \
        noring   [drop $txt gp_*]        "removed gp_*" \
        gap      [drop $txt gp_b1]       "removed gp_b1" \
        nocorner [drop $txt gp_cul]      "removed gp_cul" \
        slit     [move $txt gp_b1 1 0]   "gp_b1 moved +1 unit in x" \
        offset   [move $txt gp_b1 0 -1]  "gp_b1 moved -1 unit in y"] {
    set f [file join $out ${base}_$name.mag]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    puts "wrote $f ($why)"
}
