# scripts/leaf/ldo_lib.tcl -- LDO leaves: a row of kit-generated primitive
# devices (Magic device generator, guard 1, viagb 100), flattened, with met1
# ports found from the mcon (viali) rectangles of each device:
#   MOS  : S = left source strip, D = right drain strip, G = top gate pad,
#          B = bottom guard strap at the middle of S and D.
#   res  : N = lower end, P = upper end, B = bottom guard strap (left corner).
# One device: ports D G S B (or P N B). Several: the device index is appended
# (D1 G1 S1 D2 ...); the kit guards of a row touch the same p-substrate and
# extract as one body net, so a row has one body port B (on device 1's strap),
# shared by all its devices. Writes mag/leaf/<leaf>.mag and its .spice.
#   rung::draw_ldo_leaf leaf {{kind w l} ...}   kind: nfet pfet nvt rx0p35 rx1p41
#   rp0p35 (res_high_po_0p35) rpw (res_high_po of width w, drawn by the 0p35
#   generator with wmax = w; Magic extracts the generic res_high_po w=..)
source [file join [file dirname [file normalize [info script]]] leaf_lib.tcl]
source [file join $rung::root tcl rung rules_ldo.tcl]

namespace eval rung {
    variable ldo_kinds {
        nfet   {gen nfet_g5v0d10v5 model sky130_fd_pr__nfet_g5v0d10v5 class mos}
        pfet   {gen pfet_g5v0d10v5 model sky130_fd_pr__pfet_g5v0d10v5 class mos}
        nvt    {gen nfet_05v0_nvt  model sky130_fd_pr__nfet_05v0_nvt  class mos}
        rx0p35 {gen res_xhigh_po_0p35 model sky130_fd_pr__res_xhigh_po_0p35 class res}
        rx1p41 {gen res_xhigh_po_1p41 model sky130_fd_pr__res_xhigh_po_1p41 class res}
        rp0p35 {gen res_high_po_0p35 model sky130_fd_pr__res_high_po_0p35 class res}
        rpw    {gen res_high_po_0p35 model sky130_fd_pr__res_high_po class res wfree 1}
    }
}

proc rung::draw_ldo_leaf {leaf devs} {
    variable ldo_kinds
    set who "draw_ldo_leaf $leaf"
    if {![llength $devs]} {error "$who: no devices"}
    foreach d $devs {
        lassign $d k w l
        if {![dict exists $ldo_kinds $k]} {error "$who: device kind '$k' not one of [dict keys $ldo_kinds]"}
        foreach n {w l} { set v [set $n]; if {![string is double -strict $v] || $v <= 0} {error "$who: $k $n '$v' must be > 0"} }
    }
    load ${leaf}_g -force
    set x 0.0
    set bbs {}
    set i 0
    foreach d $devs {
        lassign $d k w l
        incr i
        set gen [dict get $ldo_kinds $k gen]
        box values 0 0 0 0
        if {[dict get $ldo_kinds $k class] eq "mos"} {
            magic::gencell sky130::sky130_fd_pr__$gen ${leaf}_d$i w $w l $l nf 1 m 1 guard 1 viagb 100
        } else {
            set wx [expr {[dict exists $ldo_kinds $k wfree] ? [list wmax $w] : {}}]
            magic::gencell sky130::sky130_fd_pr__$gen ${leaf}_d$i w $w l $l {*}$wx guard 1 viagb 100
        }
        select cell ${leaf}_d$i
        lassign [box_um] bx0 by0 bx1 by1
        move to [_um $x] [_um 0]
        select cell ${leaf}_d$i
        set bb [box_um]
        lappend bbs $bb
        set gap [expr {$k eq "pfet" ? [rule ldo_pgap] : [rule ldo_ngap]}]
        set x [snap [expr {[lindex $bb 2] + $gap}]]
        select clear
    }
    set cuts [mag_rects [leaf_flat $leaf] viali]
    set n [llength $devs]
    set sp {}
    set i 0
    set allpins {}
    foreach d $devs bb $bbs {
        lassign $d k w l
        incr i
        set sfx [expr {$n > 1 ? $i : ""}]
        lassign $bb bx0 by0 bx1 by1
        set tall {}; set flat {}
        foreach r $cuts {
            lassign $r x0 y0 x1 y1
            if {$x0 < $bx0 - 1e-6 || $x1 > $bx1 + 1e-6} continue
            if {$y1-$y0 > $x1-$x0} {lappend tall $r} else {lappend flat $r}
        }
        if {[llength $tall] != 2} {error "$who: device $i ($k): expected 2 contact strips, found [llength $tall]"}
        set flat [lsort -real -index 1 $flat]
        set ymin [lindex $flat 0 1]
        set row [lsort -real -index 0 [lmap r $flat {if {abs([lindex $r 1]-$ymin) < 1e-6} {set r} else continue}]]
        lassign [leaf_ctr [lindex $row 0]] -  yb
        set model [dict get $ldo_kinds $k model]
        if {[dict get $ldo_kinds $k class] eq "mos"} {
            set tall [lsort -real -index 0 $tall]
            lassign [leaf_ctr [lindex $tall 0]] sx sy
            lassign [leaf_ctr [lindex $tall 1]] dx dy
            set g [leaf_ctr [lindex $flat end]]
            set pins [list S$sfx [list $sx $sy] D$sfx [list $dx $dy] G$sfx $g]
            if {$i == 1} { lappend pins B [list [snap [expr {($sx+$dx)/2.0}]] $yb] }
            lappend sp "XM$i D$sfx G$sfx S$sfx B $model W=[rung::num $w] L=[rung::num $l] nf=1 mult=1 m=1"
        } else {
            set tall [lsort -real -index 1 $tall]
            set pins [list N$sfx [leaf_ctr [lindex $tall 0]] P$sfx [leaf_ctr [lindex $tall 1]]]
            if {$i == 1} { lappend pins B [leaf_ctr [lindex $row 0]] }
            set wp [expr {[dict exists $ldo_kinds $k wfree] ? "W=[rung::num $w] " : ""}]
            lappend sp "XR$i P$sfx N$sfx B $model ${wp}L=[rung::num $l] mult=1 m=1"
        }
        foreach {p xy} $pins { label_port $p metal1 {*}$xy; lappend allpins $p $xy }
    }
    # pins that drop met2 the same way must keep ldo_pin_sep apart in x
    foreach dir {up down} {
        set xs {}
        foreach {p xy} $allpins {
            set d [expr {[string match {[GP]*} $p] ? "up" : "down"}]
            if {$d eq $dir} { lappend xs [list [lindex $xy 0] $p] }
        }
        set xs [lsort -real -index 0 $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {[lindex $b 0] - [lindex $a 0] < [rule ldo_pin_sep] - 1e-6} {
                error "$who: pins [lindex $a 1] and [lindex $b 1] are [expr {[lindex $b 0]-[lindex $a 0]}] um apart in x (< ldo_pin_sep)"
            }
        }
    }
    set ports [lmap {p xy} $allpins {set p}]
    set ports [lsort -command {apply {{a b} {
        regexp {^([A-Z])(\d*)$} $a - ka ia; regexp {^([A-Z])(\d*)$} $b - kb ib
        if {$ia eq ""} {set ia 0}; if {$ib eq ""} {set ib 0}
        if {$ia != $ib} {return [expr {$ia < $ib ? -1 : 1}]}
        return [expr {[string first $ka DPGNSB] - [string first $kb DPGNSB]}]}}} $ports]
    leaf_write $leaf ldo_lib.tcl $ports $sp
}
