# rung::size_vpres -- the second vp reservoir (spice/vpres.sp.tpl), a cols x rows grid of
# stacked MiM footprints over the bandgap's rows (laid out by rung::vpres, tcl/rung/vpres.tcl).
# The grid is what the free met3..met5 area over bgr1's lower rows holds (docs/hand_pump.md
# section 9): 4 x 3 footprints of 42 um in 170 x 137 um below bgr1's first met3 route.
proc rung::size_vpres {args} {
    set o [rung::opts size_vpres [dict create cols 4 rows 3 cap_um 40x40] $args]
    dict with o {}
    foreach k {cols rows} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1 || $v > 16} {error "size_vpres: -$k '$v' must be an integer 1..16"}
    }
    if {![regexp {^([0-9.]+)x([0-9.]+)$} $cap_um -> cw cl]} {error "size_vpres: -cap_um '$cap_um' must be WxL in um"}
    return [dict create cap_w [rung::num $cw] cap_l [rung::num $cl] n_fp [expr {$cols*$rows}]]
}
