# tests/cases/layout2/mk_lrc_faults.tcl -- planted guard-ring faults for the
# layout rule check: copies of build/layout_test/ring_demo.mag (made by
# `make layout-test`) in build/faults_layout2/ with
#   ring_demo_noring : every p-ring instance (gp_*) removed
#   ring_demo_gap    : one bottom straight (gp_b1) removed
#   ring_demo_nocorner: the upper-left corner (gp_cul) removed
#   tclsh tests/cases/layout2/mk_lrc_faults.tcl
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set src [file join $root build layout_test ring_demo.mag]
if {![file readable $src]} { puts stderr "mk_lrc_faults: no $src (run make layout-test)"; exit 2 }
set out [file join $root build faults_layout2]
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
    if {!$n} { error "mk_lrc_faults: no instance '$pat' in ring_demo.mag" }
    return [join $out \n]
}
foreach {name pat} {ring_demo_noring gp_* ring_demo_gap gp_b1 ring_demo_nocorner gp_cul} {
    set t [drop $txt $pat]
    set fh [open [file join $out $name.mag] w]; puts -nonewline $fh $t; close $fh
    puts "wrote build/faults_layout2/$name.mag (removed $pat)"
}
