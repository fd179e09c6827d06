# tcl/rung/vpres.tcl -- lift's vp reservoir `vpres` (spice/vpres.sp.tpl).
#
#   rung::vpres NAME ?-n 5? ?-cols 3? ?-rows 2? ?-cap_um 40x40? ?-outdir build/mag? ?-spicedir dir?
#
# n footprints of the pump's stacked MiM leaf (mag/leaf/mimstk_<W>x<L>) in cols columns, each
# filled bottom up to rows (the last column may be partly filled; rung::size_vpres checks),
# abutted: the met3 plates (CB) merge into one plane, the met5 frames (CT) into one grid,
# and the met4 tabs of one column meet, so each column's middle plates (T) are one net.
#   - vp : a met4 bar under the grid joins the bottom tabs of the columns (port vp on it);
#   - vss: met3 + met5 patch under the last column, right of its tab, with a met3-met5
#          via stack (port vss on its met3).
# No device but the MiM, so no guard ring: rung::top lays the cell over the bandgap's rows
# (routed on met1/met2 only) inside lift's outer ring. Cell origin = lower-left of the bar.
namespace eval rung {}

proc rung::vpres_plan {name args} {
    variable leafdir
    set o [opts "vpres $name" {n 5 cols 3 rows 2 cap_um 40x40 outdir "" spicedir ""} $args]
    if {![_netname_ok $name]} {error "vpres: bad cell name '$name'"}
    set sz [size_vpres -n [dict get $o n] -cols [dict get $o cols] -rows [dict get $o rows] -cap_um [dict get $o cap_um]]
    set leaf mimstk_[dict get $sz cap_w]x[dict get $sz cap_l]
    if {![file exists [file join $leafdir $leaf.mag]]} {error "vpres $name: -cap_um [dict get $o cap_um] has no footprint leaf $leaf.mag"}
    dict set o leaf $leaf
    dict set o sz $sz
    return $o
}

proc rung::vpres {name args} {
    variable root
    set t0 [::tcl::clock::milliseconds]
    set p [vpres_plan $name {*}$args]
    dict with p {}
    set outdir [expr {$outdir eq "" ? [file join $root build mag] : $outdir}]
    lassign [dict get [leaf_info $leaf] bbox] lx0 ly0 lx1 ly1
    set fw [expr {$lx1 - $lx0}]; set fh [expr {$ly1 - $ly0}]
    lassign [dict get [leaf_info $leaf] pins T] tx ty
    set tw  [rule mim_tab_w]
    set gap [rule mim_block_gap]
    set y0  [snap [expr {$tw + $gap}]]          ;# bottom of the grid: bar, then the MiM-to-other-net gap
    set yb  [snap [expr {$tw/2.0}]]             ;# bar centre
    set xt  [expr {$tx - $lx0}]                 ;# tab centre inside a footprint
    # vss patch right of the last column's tab: met4 pad of the stack >= gap from the tab
    set xl  [expr {($cols-1)*$fw}]
    set px0 [snap [expr {$xl + $xt + $tw/2.0 + $gap}]]
    set px1 [snap [expr {$xl + $fw}]]
    set pxc [snap [expr {($px0 + $px1)/2.0}]]
    if {$px1 - $px0 < [rule met5_w] + 2*[rule met5_s]} {error "vpres $name: no room for the vss tie under the last column ($px0..$px1 um)"}

    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    load $name -force
    lnet_reset $name
    set k 0
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows && $k < $n} {incr r; incr k} {
            inst $leaf [snap [expr {$c*$fw - $lx0}]] [snap [expr {$y0 + $r*$fh - $ly0}]] -name C${r}_$c -nets {T vp CB vss CT vss}
        }
        set xc [snap [expr {$c*$fw + $xt}]]
        wire metal4 [list $xc 0 $xc [snap [expr {$y0 + $ty - $ly0}]]] -width $tw
    }
    wire metal4 [list $xt $yb [snap [expr {$xl + $xt}]] $yb] -width $tw
    paint_rect metal3 $px0 0 $px1 $y0
    paint_rect metal5 $px0 0 $px1 $y0
    via metal3 metal5 $pxc [snap [expr {$y0/2.0}]]
    label_port vp metal4 $xt $yb
    label_port vss metal3 [snap [expr {$px1 - [rule met3_w]}]] [snap [expr {$y0/2.0}]]
    set f [save_cell [file join $outdir $name]]
    set net [lnet_write $name {*}[expr {$spicedir ne "" ? [list [file join $spicedir $name.spice]] : {}}] -ports {vp vss}]
    set W [expr {$cols*$fw}]; set H [expr {$y0 + $rows*$fh}]
    set info [dict create cell $name mag $f spice $net n_fp $n \
        size_um [list [format %.2f $W] [format %.2f $H]] ms [expr {[::tcl::clock::milliseconds]-$t0}]]
    puts "vpres $name: $info"
    return $info
}
