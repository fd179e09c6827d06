# rung::size_vpres -- lift's vp reservoir (spice/vpres.sp.tpl): n stacked MiM footprints in a
# grid of cols columns (each filled bottom up to rows) over the bandgap's rows, laid out by
# rung::vpres (tcl/rung/vpres.tcl).
# Since issue 16 the pump is regulated linearly (pumpctl) and this is vp's only reservoir:
# the pump keeps none of its own (rung::size_pump -cres_fp 0). Its size is set by the
# vp droop on a 5 -> 100 uA load step (the loop answers in about 1 us), not by ripple:
# 5 footprints (32 pF) keep vp at ss 125 C above the LDO's need (docs/hand_pump.md
# section 10.5), in 5 x 42 x 42 um = 0.0088 mm2 of footprint (19 before the burst comparator
# was removed). 3 columns x 2 rows, the last column half full (126 x 88 um), over
# bgr1's lower rows (free above met2 there: 170 x 137 um).
proc rung::size_vpres {args} {
    set o [rung::opts size_vpres [dict create n 5 cols 3 rows 2 cap_um 40x40] $args]
    dict with o {}
    foreach k {n cols rows} {
        set v [dict get $o $k]
        if {![string is integer -strict $v] || $v < 1 || $v > 16} {error "size_vpres: -$k '$v' must be an integer 1..16"}
    }
    if {$n > $cols*$rows} {error "size_vpres: -n $n footprints do not fit -cols $cols x -rows $rows"}
    if {$n <= ($cols-1)*$rows} {error "size_vpres: -n $n footprints leave column $cols of -cols $cols empty (use fewer columns)"}
    if {![regexp {^([0-9.]+)x([0-9.]+)$} $cap_um -> cw cl]} {error "size_vpres: -cap_um '$cap_um' must be WxL in um"}
    return [dict create cap_w [rung::num $cw] cap_l [rung::num $cl] n_fp $n]
}
