# scripts/leaf/clk_lib.tcl -- leaves of the pump clock driver (rung::clkdrv):
# one 1.8 V MOS device (sky130_fd_pr__nfet_01v8 / pfet_01v8, nf fingers of
# width w, L 0.15) from the kit's Magic device generator with its own guard
# (p-tap for the nfet, n-tap in the nwell for the pfet), flattened, then wired:
#   G : met1 gate bar joining the gate pads (fingers alternate top/bottom
#       pads: both bars are joined by a met1 side bar right of the last strip).
#       Port on the bar that faces the row's channel: pfet bottom, nfet top.
#   S, D : met2 lines with one via1 per strip (strips alternate S D S ...).
#       pfet: D line low, S line high; nfet: S line low, D line high, so the
#       supply (S) lines are on the guard-strap side of the row.
#   B : the generator's guard strap (met1): pfet top (n-tap), nfet bottom.
# Ports D G S B (met2 met1 met2 met1). Coordinates are read from the
# flattened generator output. Writes mag/leaf/<leaf>.mag and <leaf>.spice.
#   rung::draw_clk_leaf leaf n|p w nf
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]
source [file join $rung::root tcl rung rules_clk.tcl]

proc rung::draw_clk_leaf {leaf type w nf} {
    set who "draw_clk_leaf $leaf"
    if {$type ni {n p}} {error "$who: type '$type' must be n or p"}
    if {![string is integer -strict $nf] || $nf < 1} {error "$who: nf '$nf' must be a positive integer"}
    _ongrid $who w $w
    set l 0.15
    set scratch [file join $rung::root build leaf]
    file mkdir $scratch
    cd $scratch
    if {$type eq "n"} {
        set gen sky130::sky130_fd_pr__nfet_01v8; set model sky130_fd_pr__nfet_01v8
        set par [list topc 1 botc [expr {$nf > 1}] viagb 100 viagt 0]
    } else {
        set gen sky130::sky130_fd_pr__pfet_01v8; set model sky130_fd_pr__pfet_01v8
        set par [list topc [expr {$nf > 1}] botc 1 viagt 100 viagb 0]
    }
    load ${leaf}_g -force
    box values 0 0 0 0
    magic::gencell $gen ${leaf}_dev w $w l $l nf $nf m 1 guard 1 full_metal 1 {*}$par
    file delete -force ${leaf}_f.mag
    flatten ${leaf}_f
    load ${leaf}_f
    save [file join $scratch ${leaf}_f]
    set f [file join $scratch ${leaf}_f.mag]
    # strips (tall mcons), gate pads and the guard strap (flat mcons)
    set tall {}; set flat {}
    foreach r [mag_rects $f viali] {
        lassign $r x0 y0 x1 y1
        if {$y1-$y0 > 2*($x1-$x0)} {lappend tall $r} else {lappend flat $r}
    }
    set tall [lsort -real -index 0 $tall]
    if {[llength $tall] != $nf+1} {error "$who: expected [expr {$nf+1}] S/D strips, found [llength $tall]"}
    set pc [mag_rects $f polycont]
    if {[llength $pc] != $nf} {error "$who: expected $nf gate contacts, found [llength $pc]"}
    set gy {}
    foreach r $pc { dict lappend gy [snap [expr {([lindex $r 1]+[lindex $r 3])/2.0}]] [snap [expr {([lindex $r 0]+[lindex $r 2])/2.0}]] }
    set strap {}
    foreach r $flat {
        set onpc 0
        foreach p $pc { if {$p eq $r} {set onpc 1} }
        if {!$onpc} { lappend strap $r }
    }
    set sy [lsort -unique [lmap r $strap {lindex $r 1}]]
    if {[llength $sy] != 1} {error "$who: guard strap mcons on [llength $sy] rows"}
    set sy [snap [expr {([lindex $strap 0 1]+[lindex $strap 0 3])/2.0}]]
    set strap_x0 [tcl::mathfunc::min {*}[lmap r $strap {lindex $r 0}]]
    set strap_x1 [tcl::mathfunc::max {*}[lmap r $strap {lindex $r 2}]]
    set xs [lmap r $tall {snap [expr {([lindex $r 0]+[lindex $r 2])/2.0}]}]
    set sy0 [lindex $tall 0 1]; set sy1 [lindex $tall 0 3]
    # met1 right edge of the last strip
    set m1r 0
    foreach r [mag_rects $f metal1] { if {[lindex $r 3]-[lindex $r 1] > ($sy1-$sy0)/2.0} { set m1r [expr {max($m1r,[lindex $r 2])}] } }
    set m1r [expr {max($m1r, [lindex $tall end 2])}]
    file delete -force ${leaf}_asm.mag
    load ${leaf}_asm -force
    # getcell puts the lower-left of all paint at the box: keep generator coordinates
    set llx 1e9; set lly 1e9
    set fh [open $f]; set txt [read $fh]; close $fh
    foreach {- a b} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) } $txt] {
        set llx [expr {min($llx,$a)}]; set lly [expr {min($lly,$b)}]
    }
    set sc [expr {[regexp {magscale (\d+) (\d+)} $txt -> ma mb] ? 0.01*$ma/$mb : 0.01}]
    set llx [snap [expr {$llx*$sc}]]; set lly [snap [expr {$lly*$sc}]]
    box values [_um $llx] [_um $lly] [_um $llx] [_um $lly]
    getcell ${leaf}_f
    select clear
    flatten $leaf
    load $leaf
    foreach c [list ${leaf}_asm ${leaf}_f ${leaf}_g ${leaf}_dev] { catch {cellname delete $c} }
    # gate bars
    set gw [rule clk_gbar_w]
    set levels [lsort -real [dict keys $gy]]
    # right of the last strip's via1 pad
    set side [snap [expr {max($m1r, [lindex $xs end] + [via_pad metal1 [list [list [rule via1_w] [rule via1_m1_enc]]]]/2.0) + [rule met1_s] + $gw/2.0}]]
    foreach y $levels {
        set px [lsort -real [dict get $gy $y]]
        set xa [lindex $px 0]; set xb [lindex $px end]
        if {[llength $levels] > 1} { set xb $side }
        if {$xb > $xa} { wire metal1 [list $xa $y $xb $y] -width $gw } else {
            set h [expr {[rule clk_gstub]/2.0}]
            wire metal1 [list [snap [expr {$xa-$h}]] $y [snap [expr {$xa+$h}]] $y] -width $gw
        }
    }
    if {[llength $levels] > 1} { wire metal1 [list $side [lindex $levels 0] $side [lindex $levels end]] -width $gw }
    if {$type eq "p"} { set gyp [lindex $levels 0] } else { set gyp [lindex $levels end] }
    set gxp [lindex [lsort -real [dict get $gy $gyp]] 0]
    # S / D lines
    set in [rule clk_sd_in]
    if {$type eq "p"} {
        set yd [snap [expr {$sy0+$in}]]; set ys [snap [expr {$sy1-$in}]]
    } else {
        set ys [snap [expr {$sy0+$in}]]; set yd [snap [expr {$sy1-$in}]]
    }
    set sx {}; set dx {}
    set i 0
    foreach x $xs { if {$i % 2} {lappend dx $x} else {lappend sx $x}; incr i }
    foreach cls {s d} y [list $ys $yd] {
        set xx [set ${cls}x]
        foreach x $xx { via metal1 metal2 $x $y }
        if {[llength $xx] > 1} { wire metal2 [list [lindex $xx 0] $y [lindex $xx end] $y] -width [rule clk_sd_w] }
    }
    set bx [lindex $sx 0]
    if {$bx < $strap_x0 || $bx > $strap_x1} { set bx [snap [expr {($strap_x0+$strap_x1)/2.0}]] }
    label_port D metal2 [lindex $dx 0] $yd
    label_port G metal1 $gxp $gyp
    label_port S metal2 [lindex $sx 0] $ys
    label_port B metal1 $bx $sy
    select top cell
    property LEAF_SOURCE "scripts/leaf/mk_${leaf}.tcl"
    save [file join $rung::leafdir $leaf]
    # reference
    set lines [list "* mag/leaf/$leaf.spice -- schematic of mag/leaf/$leaf.mag (scripts/leaf/clk_lib.tcl):" \
        "* $model W=$w L=$l, $nf finger(s) in parallel; body B = own guard ([expr {$type eq "p" ? "n-tap" : "p-tap"}])" \
        ".subckt $leaf D G S B"]
    for {set k 1} {$k <= $nf} {incr k} { lappend lines "XM$k D G S B $model W=$w L=$l nf=1 m=1" }
    lappend lines ".ends"
    set fh [open [file join $rung::leafdir $leaf.spice] w]; puts $fh [join $lines \n]; close $fh
    puts "wrote [file join $rung::leafdir $leaf].mag: $type W=$w nf=$nf ys $ys yd $yd gate $gyp"
}
