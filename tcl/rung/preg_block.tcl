# tcl/rung/preg_block.tcl -- the block frame of the pump regulator generator
# (rung::pumpctl, tcl/rung/pumpctl_lay.tcl; it served the burst comparator rung::pumpreg too,
# removed in issue 16):
#   rung::preg_opts      who name defaults args       options, cell name and folders checked
#   rung::preg_leafcheck who sizer sz maps            every leaf against the sizing, before drawing
#   rung::preg_finish    what name ports spx ring ylab outdir spicedir t0
#                                                     ring tie, port labels, .mag and LVS reference
# and the files both need (netlist, design numbers, rules, the LDO row placer, lnet).
namespace eval rung {
    variable pregb_here [file dirname [file normalize [info script]]]
}
foreach _f {netlist.tcl design.tcl rules_preg.tcl place_ldo.tcl lnet.tcl} {
    if {$_f eq "design.tcl" && [info commands ::rung::dget] ne ""} continue
    if {$_f eq "netlist.tcl" && [info commands ::rung::opts] ne ""} continue
    if {$_f eq "lnet.tcl" && [info commands ::rung::inst] ne ""} continue
    if {$_f eq "place_ldo.tcl" && [info commands ::rung::ldo_plan] ne ""} continue
    if {$_f eq "rules_preg.tcl" && [info commands ::rung::rule] ne "" && ![catch {rung::rule preg_ngap}]} continue
    source [file join $rung::pregb_here $_f]
}
unset _f

# the options over the defaults; the cell name and the output folders checked
proc rung::preg_opts {who name defaults args} {
    set o [opts $who $defaults $args]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {error "$who: bad cell name '$name'"}
    foreach k {outdir spicedir} {
        set v [dict get $o $k]
        if {$v ne "" && [file exists $v] && ![file isdirectory $v]} {error "$who: -$k '$v' is not a directory"}
    }
    return $o
}

# The leaves against the sizing dict sz (of proc sizer, for the messages). maps: dict with
#   mos  role -> {leaf w <key> l <key> W <leaf W> L <leaf L>}          (exact)
#   res  role -> {leaf l <key> nseg n L <segment L> ?w <key>?}         (within tol; the
#        width key, or rd_w, must equal res_w)
#   cap  role -> {leaf w <key> W <leaf W> ?l <key> L <leaf L>?}        (within tol; square without l)
#   ints the sizing keys that must be positive integers
#   tol res_w
proc rung::preg_leafcheck {who sizer sz maps} {
    set close {{a b t} { expr {abs($a-$b) <= $t*max(abs($a),abs($b)) + 1e-9} }}
    set tol [dict get $maps tol]; set res_w [dict get $maps res_w]
    dict for {role m} [dict get $maps mos] {
        if {![file exists [file join $rung::leafdir [dict get $m leaf].mag]]} {error "$who: leaf mag/leaf/[dict get $m leaf].mag missing (scripts/leaf/preg_lib.tcl)"}
        foreach {k K} {w W l L} {
            set want [dict get $sz [dict get $m $k]]
            if {![apply $close $want [dict get $m $K] 1e-6]} {
                error "$who: $sizer [dict get $m $k] = $want but leaf [dict get $m leaf] ($role) has $K = [dict get $m $K]"
            }
        }
    }
    dict for {role m} [dict get $maps res] {
        set want [dict get $sz [dict get $m l]]
        set have [expr {[dict get $m nseg]*[dict get $m L]}]
        if {![apply $close $want $have $tol]} {error "$who: $sizer [dict get $m l] = $want but leaf [dict get $m leaf] ($role) is [dict get $m nseg] x [dict get $m L] = $have"}
        set wk [expr {[dict exists $m w] ? [dict get $m w] : "rd_w"}]
        if {![apply $close [dict get $sz $wk] $res_w 1e-6]} {error "$who: $sizer $wk = [dict get $sz $wk] but the resistor leaves are W $res_w"}
    }
    dict for {role m} [dict get $maps cap] {
        set square [expr {![dict exists $m l]}]
        foreach {k K} [expr {$square ? {w W} : {w W l L}}] {
            set want [dict get $sz [dict get $m $k]]
            if {![apply $close $want [dict get $m $K] $tol]} {error "$who: $sizer [dict get $m $k] = $want but leaf [dict get $m leaf] ($role) has [expr {$square ? "W = L" : $K}] = [dict get $m $K]"}
        }
    }
    foreach k [dict get $maps ints] {
        set v [dict get $sz $k]
        if {![string is integer -strict $v] || $v < 1} {error "$who: $sizer $k = '$v' must be a positive integer"}
    }
}

# after the contents: the vss spine tied to the ring's bottom, the ports labelled at the
# bottom ends of their met4 spines, the cell saved with its LVS reference; returns the info
# dict and prints it after "<what> <name>:"
proc rung::preg_finish {what name ports spx ring ylab outdir spicedir t0} {
    lassign $ring g0 g1 g2 g3
    set spw [rule ldo_spine_w]
    set gyb [snap [expr {$g1 + [guard_width p]/2.0}]]
    via metal1 metal4 [dict get $spx vss] $gyb
    foreach n $ports {
        label_port $n metal4 [dict get $spx $n] $ylab -w $spw -h $spw
    }
    set f [save_cell [file join $outdir $name]]
    set net [lnet_write $name {*}[expr {$spicedir ne "" ? [list [file join $spicedir $name.spice]] : {}}] -ports $ports]
    set t1 [::tcl::clock::milliseconds]
    set W [expr {$g2-$g0}]; set H [expr {$g3-$g1}]
    set info [dict create cell $name mag $f spice $net size_um [list [format %.2f $W] [format %.2f $H]] \
        area_mm2 [format %.4f [expr {$W*$H*1e-6}]] insts [llength [lnet_insts $name]] spines [dict size $spx] ms [expr {$t1-$t0}]]
    puts "$what $name: $info"
    return $info
}
