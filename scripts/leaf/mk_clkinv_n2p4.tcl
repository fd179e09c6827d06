# scripts/leaf/mk_clkinv_n2p4.tcl -- draws mag/leaf/clkinv_n2p4.mag once: one
# unit of the 1.8 V clock driver, an inverter of sky130_fd_pr__nfet_01v8
# W=2 L=0.15 and sky130_fd_pr__pfet_01v8 W=4 L=0.15 from the kit's Magic
# device generator, each with its own guard (nfet p-tap = VSS, pfet n-tap in
# its nwell = VDD). Drivers are built by tiling this one unit in parallel.
#   nfet: gate contact on top only, met1 on the bottom guard side (VSS strap)
#   pfet: gate contact at the bottom only, met1 on the top guard side (VDD)
#   the pfet sits lv_pair_gap above the nfet ring (its nwell edge to the
#   nfet's p-tap); IN = met1 from gate pad to gate pad (the joined pads are
#   well above met1.6 min area); OUT = met2 between the drain strips (via1
#   from rung::via); sources strapped to the guard straps in met1.
# Ports IN OUT (met1/met2), VDD VSS (met1). Coordinates of the generated
# devices are read from their flattened .mag, not assumed.
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]
set leaf clkinv_n2p4
set scratch [file join $rung::root build leaf]
file mkdir $scratch
cd $scratch
set devs {
    n sky130::sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 m 1 guard 1 topc 1 botc 0 viagb 100 viagt 0}
    p sky130::sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 1 m 1 guard 1 topc 0 botc 1 viagt 100 viagb 0}
}
foreach {k gen par} $devs {
    load ${leaf}_${k}g -force
    box values 0 0 0 0
    magic::gencell $gen ${leaf}_${k}dev {*}$par
    file delete -force ${leaf}_$k.mag
    flatten ${leaf}_$k
    load ${leaf}_$k
    save [file join $scratch ${leaf}_$k]
    cellname delete ${leaf}_${k}g
}
# classify the mcon (viali) rectangles of one flattened device:
# two tall ones = source (left) / drain (right) strips; of the flat ones the
# widest is the guard strap, the other the gate pad. Returns a dict of centres
# and the y extent of the strips.
proc devinfo {f} {
    set cuts [rung::mag_rects $f viali]
    set tall {}; set flat {}
    foreach r $cuts {
        lassign $r x0 y0 x1 y1
        if {$y1-$y0 > $x1-$x0} {lappend tall $r} else {lappend flat $r}
    }
    if {[llength $tall] != 2} {error "$f: expected 2 source/drain mcon strips, found [llength $tall]"}
    set tall [lsort -real -index 0 $tall]
    # the strap row: the rectangles level with the widest flat one
    set wide [lindex [lsort -real -decreasing -command {apply {{a b} {
        expr {([lindex $a 2]-[lindex $a 0]) < ([lindex $b 2]-[lindex $b 0]) ? -1 : 1}}}} $flat] 0]
    set gate {}; set strap {}
    foreach r $flat {
        if {abs([lindex $r 1]-[lindex $wide 1]) < 1e-6} {lappend strap $r} else {lappend gate $r}
    }
    if {[llength $gate] != 1} {error "$f: expected one gate-contact mcon, found [llength $gate]"}
    if {![llength $strap]} {error "$f: no guard strap mcons"}
    proc c {r} { lassign $r x0 y0 x1 y1; list [expr {($x0+$x1)/2.0}] [expr {($y0+$y1)/2.0}] }
    set sy [lindex [c [lindex $strap 0]] 1]
    set xs [concat {*}[lmap r $strap {list [lindex $r 0] [lindex $r 2]}]]
    set d [dict create S [c [lindex $tall 0]] D [c [lindex $tall 1]] G [c [lindex $gate 0]] \
        strap [list [expr {([tcl::mathfunc::min {*}$xs]+[tcl::mathfunc::max {*}$xs])/2.0}] $sy] \
        strip_y [list [lindex $tall 0 1] [lindex $tall 0 3]]]
    # extents of the ring: tap (p) or nwell (p device) and all li
    set li [rung::mag_rects $f locali]
    dict set d li_y [list [tcl::mathfunc::min {*}[lmap r $li {lindex $r 1}]] [tcl::mathfunc::max {*}[lmap r $li {lindex $r 3}]]]
    set nw [rung::mag_rects $f nwell]
    if {[llength $nw]} { dict set d nw_y0 [tcl::mathfunc::min {*}[lmap r $nw {lindex $r 1}]] }
    return $d
}
set N [devinfo [file join $scratch ${leaf}_n.mag]]
set P [devinfo [file join $scratch ${leaf}_p.mag]]
if {![dict exists $P nw_y0]} {error "$leaf: pfet has no nwell"}
# pfet offset: its nwell bottom lv_pair_gap above the top of the nfet ring
set dy [rung::snap [expr {[lindex [dict get $N li_y] 1] + [rung::rule lv_pair_gap] - [dict get $P nw_y0]}]]
if {abs([lindex [dict get $N S] 0] - [lindex [dict get $P S] 0]) > 1e-6} {error "$leaf: n and p strips not aligned in x"}

# lower-left of all paint of a .mag (um): getcell puts that corner at the box
proc mag_ll {f} {
    set fh [open $f]; set txt [read $fh]; close $fh
    set sc [expr {[regexp {magscale (\d+) (\d+)} $txt -> a b] ? 0.01*$a/$b : 0.01}]
    set x0 1e9; set y0 1e9
    foreach {- a b} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) } $txt] {
        set x0 [expr {min($x0,$a*$sc)}]; set y0 [expr {min($y0,$b*$sc)}]
    }
    list [rung::snap $x0] [rung::snap $y0]
}
# assemble in a scratch cell (a plain `load $leaf` would read the committed
# leaf through the search path and draw on top of it)
file delete -force ${leaf}_asm.mag
load ${leaf}_asm -force
foreach k {n p} off [list 0 $dy] {
    lassign [mag_ll [file join $scratch ${leaf}_$k.mag]] x0 y0
    set y0 [rung::snap [expr {$y0+$off}]]
    box values [rung::_um $x0] [rung::_um $y0] [rung::_um $x0] [rung::_um $y0]
    getcell ${leaf}_$k
}
select clear
proc pxy {d k dy} { lassign [dict get $d $k] x y; list [rung::snap $x] [rung::snap [expr {$y+$dy}]] }
flatten $leaf
load $leaf
cellname delete ${leaf}_asm
# IN: gate pad to gate pad (met1, min width, centred on the pads)
lassign [pxy $N G 0] gx gy1
lassign [pxy $P G $dy] gx2 gy2
if {abs($gx-$gx2) > 1e-6} {error "$leaf: gate pads not aligned"}
rung::wire metal1 [list $gx $gy1 $gx $gy2]
# OUT: via1 on each drain strip at its middle, met2 between
lassign [pxy $N D 0] dx dy1
lassign [pxy $P D $dy] dx2 dy2
rung::via metal1 metal2 $dx $dy1
rung::via metal1 metal2 $dx2 $dy2
rung::wire metal2 [list $dx $dy1 $dx $dy2]
# VSS / VDD: source strip to its guard strap (met1, min width)
lassign [pxy $N S 0] sx sy1
lassign [pxy $N strap 0] bx by
rung::wire metal1 [list $sx $sy1 $sx $by]
lassign [pxy $P S $dy] sx2 sy2
lassign [pxy $P strap $dy] tx ty
rung::wire metal1 [list $sx2 $sy2 $sx2 $ty]
set ym [rung::snap [expr {($gy1+$gy2)/2.0}]]
rung::label_port IN metal1 $gx $ym
rung::label_port OUT metal2 $dx $ym
rung::label_port VDD metal1 $tx $ty
rung::label_port VSS metal1 $bx $by
select top cell
property LEAF_SOURCE "scripts/leaf/mk_${leaf}.tcl"
foreach c [list ${leaf}_n ${leaf}_p ${leaf}_ndev ${leaf}_pdev] { catch {cellname delete $c} }
save [file join $rung::leafdir $leaf]
puts "wrote [file join $rung::leafdir $leaf].mag"
quit -noprompt
