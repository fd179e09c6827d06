#!/usr/bin/env tclsh
# bench/area.tcl -- schematic-stage area ESTIMATE of 'lift' from the rendered netlists:
# every primitive's drawn footprint (device plus its own rules' surround) summed, times
# a routing/guard-ring factor. A planning figure only, written to <tag>/area_est/ and
# printed as an aside: the spec's area row is the layout bounding box (bench/area_layout.tcl).
#   tclsh bench/area.tcl [-netlists build/spice] [-out build/sim] [-tag sch] -points "..."
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung flat.tcl]
set o [rung::opts area.tcl {netlists build/spice out build/sim tag sch points "tt_27_1.8"
        route_factor 1.6 cap_factor 1.15 top lift overlay {vpres bgr}} $argv]
dict with o {}
set text ""
foreach f [glob -directory $netlists *.spice] { set fh [open $f]; append text [read $fh] \n; close $fh }
# footprint surround per device family, um (device-generator outlines incl. guard/tap):
#   HV MOS: diff + guard ring ~1.3 um each side in W, S/D contacts + ring ~2.6 um in L
#   LV MOS: ~0.6 um / ~1.2 um; MiM: capm enclosure + spacing ~1.0 um each side
#   poly resistor: contact heads 2 x 0.6 um + spacing 0.5 um; PNP: the fixed cell size
set sur {hv {2.6 5.2} lv {1.2 2.4} mim {2.0 2.0} res {1.0 1.7}}
# Per block (each instance directly under $top): MOS and PNP footprints x route_factor;
# poly resistors sit on poly/li under the block's own MiM array (met3..met5), so the
# block takes max(resistors x route_factor, MiM footprint x cap_factor) for the two.
# cap_mim_m3_2 (met4/met5) stacks on the cap_mim_m3_1 footprints (met3/met4).
proc footprint {model p} {
    global sur
    set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
    set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
    set w [expr {[dict exists $p w] ? [dict get $p w] : 0}]
    set l [expr {[dict exists $p l] ? [dict get $p l] : 0}]
    if {[regexp {res_\w+_po_(\d)p(\d+)$} $model -> a b]} { set w "$a.$b" }
    switch -glob -- $model {
        *fet_g5v0d10v5 - *fet_05v0_nvt { lassign [dict get $sur hv] a b; set k mos }
        *fet_01v8*     { lassign [dict get $sur lv] a b; set k mos }
        *cap_mim_m3_1* { lassign [dict get $sur mim] a b; set k mim1 }
        *cap_mim_m3_2* { lassign [dict get $sur mim] a b; set k mim2 }
        *res_*         { lassign [dict get $sur res] a b; set k res }
        *pnp_05v5_w3p40l3p40* { set w 3.4; set l 3.4; set a 7.6; set b 7.6; set k mos }
        *pnp_05v5_w0p68l0p68* { set w 0.68; set l 0.68; set a 6.0; set b 6.0; set k mos }
        default { puts stderr "area.tcl: no footprint rule for $model"; exit 1 }
    }
    if {$k eq "mos" && [string match *fet* $model]} {
        set ar [expr {($w/$nf + $a) * ($nf*$l + ($nf+1)*0.6 + $b)}]
    } else { set ar [expr {($w + $a) * ($l + $b)}] }
    return [list $k [expr {$ar * $m}]]
}
set tot 0.0; set rows {}
lassign [rung::spice_parse $text] subs -
if {![dict exists $subs $top]} {puts stderr "area.tcl: no subckt $top"; exit 1}
set blocks {}
foreach l [lindex [dict get $subs $top] 1] {
    if {[string index $l 0] ne "x"} continue
    lassign [rung::xnodes $l] inst nodes sub
    if {[string match sky130_fd_pr__* $sub]} { lappend blocks [list $inst __self__] } else { lappend blocks [list $inst $sub] }
}
# Overlay blocks (-overlay {block host ...}): a block of MiM only that rung::top lays over
# the host's rows (vpres over bgr, tcl/rung/top.tcl). The host's MOS rows carry no MiM in
# this model, so they are the room it may claim: the overlay adds only the MiM (x
# cap_factor) beyond the host's MOS x route_factor, never less than nothing.
set kb {}
foreach b $blocks {
    lassign $b inst sub
    set k {mos 0.0 res 0.0 mim1 0.0 mim2 0.0}
    set devs [expr {$sub eq "__self__" ? [list] : [rung::prim_devices $text $sub]}]
    foreach d $devs {
        lassign [footprint [lindex $d 1] [lindex $d 2]] kk ar
        dict set k $kk [expr {[dict get $k $kk] + $ar}]
    }
    dict set kb $sub $k
}
foreach {ov host} $overlay {
    if {![dict exists $kb $ov] || ![dict exists $kb $host]} {puts stderr "area.tcl: -overlay $ov on $host: no such block under $top"; exit 1}
    if {[dict get $kb $ov mos] > 0 || [dict get $kb $ov res] > 0} {puts stderr "area.tcl: overlay block $ov holds devices other than MiM"; exit 1}
}
set adev 0.0; set amim 0.0
foreach b $blocks {
    lassign $b inst sub
    set k [dict get $kb $sub]
    set mim [expr {max([dict get $k mim1],[dict get $k mim2])}]
    set ba [expr {[dict get $k mos]*$route_factor + max([dict get $k res]*$route_factor, $mim*$cap_factor)}]
    set note ""
    if {[dict exists $overlay $sub]} {
        set host [dict get $overlay $sub]
        set room [expr {[dict get $kb $host mos]*$route_factor}]
        set ba [expr {max(0.0, $mim*$cap_factor - $room)}]
        set note [format " (over %s's MOS rows, %.0f um2 of room)" $host $room]
    }
    lappend rows [format "# %-8s %-14s mos %7.0f res %7.0f mim %7.0f um2 -> %.4f mm2%s" $inst $sub [dict get $k mos] [dict get $k res] $mim [expr {$ba*1e-6}] $note]
    set tot [expr {$tot + $ba}]
    set adev [expr {$adev + [dict get $k mos] + [dict get $k res]}]
    set amim [expr {$amim + $mim}]
}
set mm2 [expr {$tot*1e-6}]
set lines [list "# bench area: per block, MOS x $route_factor + max(resistors x $route_factor, MiM x $cap_factor)" {*}$rows]
lappend lines "area_mm2 [format %.5f $mm2]" "status ok"
foreach pt $points {
    rung::write_file [file join $out $tag area_est ${pt}_0.res] "[join $lines \n]\n"
}
puts "area estimate (planning, not the spec figure): [format %.4f $mm2] mm2 (devices [format %.0f $adev] um2 x $route_factor, MiM [format %.0f $amim] um2 x $cap_factor)"
