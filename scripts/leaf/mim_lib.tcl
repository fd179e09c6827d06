# scripts/leaf/mim_lib.tcl -- a stacked MiM footprint leaf mimstk_<W>x<L>:
# sky130_fd_pr__cap_mim_m3_1 (met3 bottom CB, capm, met4 top) with
# sky130_fd_pr__cap_mim_m3_2 (met4 bottom, cap2m, met5 top CT) on the same
# W x L footprint, as rung::size_pump uses (-cap_stack 1). The shared met4 is
# the pumped node T. Drawn directly (the kit generator stops at 30 x 30 um;
# Magic extracts the devices from the capm/cap2m rectangles).
# Footprint (W + 2*mim_margin) x (L + 2*mim_margin), lower-left at 0,0:
#   met3 and met5 cover the whole footprint, so leaves abutted in a row share
#   CB and CT (one clock or vss per row); met4 is the MiM2 bottom plate grown
#   by cap2m_m4_enc, plus a mim_tab_w tab from the bottom to the top edge, so
#   leaves abutted in a column share T and a row's T leaves through the tab.
#   CB and CT are tied by the user (met3-met5 via stack at a row end).
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]

proc rung::draw_mimstk_leaf {W L} {
    foreach {n v} [list W $W L $L] {
        if {![string is double -strict $v]} {error "draw_mimstk_leaf: $n '$v' is not a number"}
        if {$v < [rule capm_w] || $v < [rule mim_tab_w] + 2*[rule cap2m_m4_s]} {error "draw_mimstk_leaf: $n $v um below the smallest footprint with a tab"}
        _ongrid draw_mimstk_leaf $n $v
    }
    set leaf mimstk_[rung::num $W]x[rung::num $L]
    set m  [rule mim_margin]
    set fw [expr {$W + 2*$m}]; set fh [expr {$L + 2*$m}]
    set e1 [rule capm_cc_enc]; set e2 [rule cap2m_cc_enc]; set e4 [rule cap2m_m4_enc]
    set tw [rule mim_tab_w]
    # drawn in a scratch cell and renamed, so a redraw never starts from the
    # committed leaf (found on the search path) and doubles its labels
    load ${leaf}_d -force
    set cx [snap [expr {$fw/2.0}]]
    set tx0 [snap [expr {$cx - $tw/2.0}]]; set tx1 [snap [expr {$cx + $tw/2.0}]]
    paint_rect metal3 0 0 $fw $fh
    paint_rect metal5 0 0 $fw $fh
    paint_rect metal4 [expr {$m-$e4}] [expr {$m-$e4}] [expr {$m+$W+$e4}] [expr {$m+$L+$e4}]
    paint_rect metal4 $tx0 0 $tx1 $fh
    paint_rect mimcap $m $m [expr {$m+$W}] [expr {$m+$L}]
    paint_rect mimcap2 $m $m [expr {$m+$W}] [expr {$m+$L}]
    paint_rect mimcapcontact [expr {$m+$e1}] [expr {$m+$e1}] [expr {$m+$W-$e1}] [expr {$m+$L-$e1}]
    paint_rect mimcap2contact [expr {$m+$e2}] [expr {$m+$e2}] [expr {$m+$W-$e2}] [expr {$m+$L-$e2}]
    # ports in the bottom margin: CB (met3) left, T (met4 tab) centre, CT (met5) right
    set y [snap [expr {$m/2.0}]]
    label_port T metal4 $cx $y
    label_port CB metal3 [snap [expr {$m/2.0}]] $y
    label_port CT metal5 [snap [expr {$fw-$m/2.0}]] $y -w [rule met5_w] -h [rule met5_w]
    cellname rename ${leaf}_d $leaf
    select top cell
    property LEAF_SOURCE "scripts/leaf/mk_${leaf}.tcl"
    save [file join $rung::leafdir $leaf]
    set fh [open [file join $rung::leafdir $leaf.spice] w]
    puts $fh "* mag/leaf/$leaf.spice -- schematic of mag/leaf/$leaf.mag (scripts/leaf/mim_lib.tcl)"
    puts $fh "* stacked MiM footprint: cap_mim_m3_1 (c0 = T met4, c1 = CB met3) + cap_mim_m3_2 (c0 = CT met5, c1 = T met4)"
    puts $fh ".subckt $leaf T CB CT"
    puts $fh "XC1 T CB sky130_fd_pr__cap_mim_m3_1 W=[rung::num $W] L=[rung::num $L] mult=1 m=1"
    puts $fh "XC2 CT T sky130_fd_pr__cap_mim_m3_2 W=[rung::num $W] L=[rung::num $L] mult=1 m=1"
    puts $fh ".ends"
    close $fh
    puts "wrote [file join $rung::leafdir $leaf].mag"
}
