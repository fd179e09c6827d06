# rung::size_vpres -- the second vp reservoir (spice/vpres.sp.tpl), a cols x rows grid of
# stacked MiM footprints over the bandgap's rows (laid out by rung::vpres, tcl/rung/vpres.tcl).
# Laid over bgr1's lower rows (free above met2 there: 170 x 137 um, room for 4 x 3 footprints
# of 42 um). The pre-layout area estimate (bench/area.tcl -overlay) lets an overlay claim
# only the host's MOS rows, 18600 um2 for bgr: 9 footprints x 1681 um2 x 1.15 = 17400 um2
# fit, 12 would not. So 3 x 3 (docs/hand_pump.md section 8).
proc rung::size_vpres {args} {
    set o [rung::opts size_vpres [dict create cols 3 rows 3 cap_um 40x40] $args]
    dict with o {}
    foreach k {cols rows} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1 || $v > 16} {error "size_vpres: -$k '$v' must be an integer 1..16"}
    }
    if {![regexp {^([0-9.]+)x([0-9.]+)$} $cap_um -> cw cl]} {error "size_vpres: -cap_um '$cap_um' must be WxL in um"}
    return [dict create cap_w [rung::num $cw] cap_l [rung::num $cl] n_fp [expr {$cols*$rows}]]
}
