#!/usr/bin/env tclsh
# bench/area.tcl -- schematic-stage area estimate of 'lift' from the rendered netlists:
# every primitive's drawn footprint (device plus its own rules' surround) summed, times
# a routing/guard-ring factor. Replaced by the layout bounding box from milestone 2 on.
#   tclsh bench/area.tcl [-netlists build/spice] [-out build/sim] [-tag sch] -points "..."
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung flat.tcl]
set o [rung::opts area.tcl {netlists build/spice out build/sim tag sch points "tt_27_1.8"
        route_factor 1.6 cap_factor 1.15 top lift} $argv]
dict with o {}
set text ""
foreach f [glob -directory $netlists *.spice] { set fh [open $f]; append text [read $fh] \n; close $fh }
# footprint surround per device family, um (device-generator outlines incl. guard/tap):
#   HV MOS: diff + guard ring ~1.3 um each side in W, S/D contacts + ring ~2.6 um in L
#   LV MOS: ~0.6 um / ~1.2 um; MiM: capm enclosure + spacing ~1.0 um each side
#   poly resistor: contact heads 2 x 0.6 um + spacing 0.5 um; PNP: the fixed cell size
set sur {hv {2.6 5.2} lv {1.2 2.4} mim {2.0 2.0} res {1.0 1.7}}
set tot 0.0; set bykind {}
foreach d [rung::prim_devices $text $top] {
    lassign $d inst model p
    set m [expr {[dict exists $p m] ? [dict get $p m] : 1}]
    set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
    set w [expr {[dict exists $p w] ? [dict get $p w] : 0}]
    set l [expr {[dict exists $p l] ? [dict get $p l] : 0}]
    switch -glob -- $model {
        *fet_g5v0d10v5 - *fet_05v0_nvt { lassign [dict get $sur hv] a b; set k hvmos }
        *fet_01v8*     { lassign [dict get $sur lv] a b; set k lvmos }
        *cap_mim_m3_1* { lassign [dict get $sur mim] a b; set k mim1 }
        *cap_mim_m3_2* { lassign [dict get $sur mim] a b; set k mim2 }
        *res_*         { lassign [dict get $sur res] a b; set k res }
        *pnp_05v5_w3p40l3p40* { set w 3.4; set l 3.4; set a 7.6; set b 7.6; set k pnp }
        *pnp_05v5_w0p68l0p68* { set w 0.68; set l 0.68; set a 6.0; set b 6.0; set k pnp }
        default { puts stderr "area.tcl: no footprint rule for $model ($inst)"; exit 1 }
    }
    if {$k in {hvmos lvmos}} {
        set ar [expr {($w/$nf + $a) * ($nf*$l + ($nf+1)*0.6 + $b)}]
    } else { set ar [expr {($w + $a) * ($l + $b)}] }
    set ar [expr {$ar * $m}]
    if {![dict exists $bykind $k]} {dict set bykind $k 0.0}
    dict set bykind $k [expr {[dict get $bykind $k] + $ar}]
    set tot [expr {$tot + $ar}]
}
# cap_mim_m3_2 (met4/met5) stacks on the cap_mim_m3_1 footprints (met3/met4): the MiM
# footprint is the larger of the two sums. Capacitor arrays tile at their own spacing
# (already in the surround), so they take the smaller cap_factor, devices route_factor.
set a1 [expr {[dict exists $bykind mim1] ? [dict get $bykind mim1] : 0.0}]
set a2 [expr {[dict exists $bykind mim2] ? [dict get $bykind mim2] : 0.0}]
set amim [expr {max($a1,$a2)}]
set adev [expr {$tot - $a1 - $a2}]
set tot [expr {$adev + $amim}]
set mm2 [expr {($adev * $route_factor + $amim * $cap_factor) * 1e-6}]
set lines [list "# bench area: devices [format %.0f $adev] um2 x $route_factor + MiM footprint [format %.0f $amim] um2 x $cap_factor"]
dict for {k v} $bykind { lappend lines "# $k [format %.0f $v] um2" }
lappend lines "area_mm2 [format %.5f $mm2]" "status ok"
foreach pt $points {
    rung::write_file [file join $out $tag area ${pt}_0.res] "[join $lines \n]\n"
}
puts "area: [format %.4f $mm2] mm2 (devices [format %.0f $adev] um2 x $route_factor, MiM [format %.0f $amim] um2 x $cap_factor)"
