# tcl/rung/rules.tcl -- the ONE place for sky130 layout numbers used by the
# rung:: layout code (tcl/rung/place.tcl, scripts/leaf/mk_*.tcl).
# All values are microns.  Each entry names its rule as written in the
# DRC section of Magic's $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
# (values there are in 1/1000 um, e.g. "width *m1,rm1 140 ... (met1.1)"),
# which follows the SkyWater periphery rules (skywater-pdk docs,
# "Periphery rules"). Derived entries (pitches, clearances) say how they
# are derived. Geometry code must take every number from here.
namespace eval rung {
    variable rule_table [list \
        grid          0.005  {# manufacturing grid (x.1, offgrid check in sky130A_mr.drc)} \
        \
        nwell_w       0.84   {# N-well width (nwell.1)} \
        nwell_s       1.27   {# N-well spacing (nwell.2a)} \
        hvnwell_s     2.0    {# HV nwell to HV or LV nwell spacing (nwell.8)} \
        diff_w        0.15   {# diffusion / tap width (diff/tap.1, also MV tap)} \
        mvdiff_w      0.29   {# MV diffusion width (diff/tap.14)} \
        mvdiff_s      0.30   {# MV diffusion spacing (diff/tap.15a)} \
        mvdiff_tap_s  0.27   {# MV diffusion to MV tap spacing (diff/tap.3)} \
        mvndiff_ptap_s 0.37  {# MV N-diff to MV P-tap spacing (diff/tap.15b)} \
        mvnw_ptap_s   0.76   {# MV diff/N-tap in N-well to P-tap spacing (diff/tap.20 + 17,19)} \
        mvntap_nw_enc 0.33   {# N-well overlap of MV N-tap (diff/tap.19)} \
        mvpdiff_nw_enc 0.33  {# N-well overlap of MV P-diffusion (diff/tap.17)} \
        ndiff_nw_s    0.34   {# N-diffusion (also MV) to N-well spacing (diff/tap.9)} \
        ptap_nw_s     0.13   {# P-tap (also MV) to N-well spacing (diff/tap.11)} \
        mvdiff_lvnw_s 0.825  {# MV diffusion to LV nwell (hvi.5 + nsd/psd.5)} \
        lu_tap_dist   15.0   {# max diff to tap distance (LU.2, LU.3)} \
        \
        licon_w       0.17   {# licon width (licon.1)} \
        licon_s       0.17   {# licon spacing (licon.2)} \
        licon_tap_enc 0.12   {# tap overlap of tap contact, one direction (licon.7)} \
        licon_tap_enc0 0.06  {# tap overlap of tap contact, other direction (licon.5c as drawn by the kit generator)} \
        li_w          0.17   {# local interconnect width (li.1)} \
        li_s          0.17   {# local interconnect spacing (li.3)} \
        li_licon_enc  0.08   {# li overlap of diffusion contact, one direction (li.5)} \
        mcon_w        0.17   {# mcon width (mcon.1)} \
        mcon_s        0.19   {# mcon spacing (mcon.2)} \
        \
        met1_w        0.14   {# Metal1 width (met1.1)} \
        met1_s        0.14   {# Metal1 spacing (met1.2)} \
        met1_area     0.083  {# Metal1 minimum area um^2 (met1.6)} \
        met1_mcon_enc 0.03   {# Metal1 overlap of mcon (met1.4)} \
        met1_mcon_enc1 0.06  {# Metal1 overlap of mcon, one direction (met1.5)} \
        met2_w        0.14   {# Metal2 width (met2.1)} \
        met2_s        0.14   {# Metal2 spacing (met2.2)} \
        met2_area     0.0676 {# Metal2 minimum area um^2 (met2.6)} \
        met3_w        0.30   {# Metal3 width (met3.1)} \
        met3_s        0.30   {# Metal3 spacing (met3.2)} \
        met3_area     0.240  {# Metal3 minimum area um^2 (met3.6)} \
        met4_w        0.30   {# Metal4 width (met4.1)} \
        met4_s        0.30   {# Metal4 spacing (met4.2)} \
        \
        via1_w        0.26   {# Magic via1 contact incl. enclosure (via.1a 0.15 + 2*via.4a 0.055)} \
        via1_s        0.06   {# Magic via1 contact spacing (via.2 0.17 - 2*via.4a)} \
        via2_w        0.28   {# Magic via2 contact incl. enclosure (via2.1a 0.20 + 2*via2.4 0.04)} \
        via2_s        0.12   {# Magic via2 contact spacing (via2.2 0.20 - 2*via2.4)} \
        via3_w        0.32   {# Magic via3 contact incl. enclosure (via3.1 0.20 + 2*via3.4 0.06)} \
        \
        capm_w        1.0    {# MiM cap width (capm.1)} \
        capm_s        0.84   {# MiM cap spacing (capm.2a)} \
        capm_m3_enc   0.14   {# Metal3 surround of MiM cap (capm.3)} \
        capm_m3_s     1.34   {# MiM cap to unrelated metal3 (capm.11)} \
        \
        guard_tap_w   0.29   {# guard tap width: MV tap 0.15 (diff/tap.1) widened to licon 0.17 + 2*0.06 as the kit generator draws it} \
        guard_pitch   2.0    {# length of one straight guard segment; rings are whole multiples of it} \
        guard_end     0.20   {# contact/mcon pull-back from a segment end: > licon.2/2 and mcon.2/2 so abutted segments keep spacing} \
        guard_clear_p 0.50   {# p-tap ring to contents bbox: >= mvndiff_ptap_s 0.37, rounded up} \
        guard_clear_n 0.45   {# n-tap ring cell (nwell edge) to a p-tap: mvnw_ptap_s 0.76 - mvntap_nw_enc 0.33 = 0.43, rounded up} \
    ]
}

# rung::rules: name -> value (microns); rung::rule_doc: name -> "comment".
namespace eval rung {
    variable rules {}
    variable rule_doc {}
    foreach {k v c} $rule_table {
        if {![string is double -strict $v]} {error "rules.tcl: rule '$k' value '$v' is not a number"}
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
}

# rung::rule name -- value of one rule; an unknown name is an error.
proc rung::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "rung::rule: no rule '$name' in tcl/rung/rules.tcl (known: [join [lsort [dict keys $rules]] {, }])"
    }
    return [dict get $rules $name]
}

# -- milestone-2 additions (vias, deep n-well, 1.8 V cells) --------------------
# Same format; appended so the entries above keep their meaning.
namespace eval rung {
    variable rule_table2 [list \
        li_area       0.0561 {# local interconnect minimum area um^2 (li.6)} \
        met4_area     0.240  {# Metal4 minimum area um^2 (met4.4a)} \
        met5_w        1.60   {# Metal5 width (met5.1)} \
        met5_s        1.60   {# Metal5 spacing (met5.2)} \
        met5_area     4.0    {# Metal5 minimum area um^2 (met5.4)} \
        mcon_m1_enc   0.06   {# Metal1 overlap of mcon in one direction (met1.5); all-round 0.03 (met1.4)} \
        via1_m1_enc   0.03   {# Metal1 overlap of Magic via1 in one direction (via.5a - via.4a)} \
        via1_m2_enc   0.03   {# Metal2 overlap of Magic via1 in one direction (met2.5 - met2.4)} \
        via2_m2_enc   0.045  {# Metal2 overlap of Magic via2 in one direction (via2.4a - via2.4)} \
        via2_m3_enc   0.025  {# Metal3 overlap of Magic via2 (met3.4)} \
        via3_s        0.08   {# Magic via3 contact spacing (via3.2 - 2*via3.4)} \
        via3_m3_enc   0.03   {# Metal3 overlap of Magic via3 in one direction (via3.5 - via3.4)} \
        via3_m4_enc   0.005  {# Metal4 overlap of Magic via3 (met4.3 - via3.4)} \
        via4_w        1.18   {# Magic via4 contact incl. enclosure (via4.1 0.80 + 2*via4.4 0.19)} \
        via4_s        0.42   {# Magic via4 contact spacing (via4.2 - 2*via4.4)} \
        via4_m5_enc   0.12   {# Metal5 overlap of Magic via4 (met5.3 - via4.4)} \
        \
        dnwell_w      3.0    {# Deep N-well width (dnwell.2 in Magic's numbering)} \
        dnwell_s      6.3    {# Deep N-well spacing (dnwell.3)} \
        dnwell_nwell_s 4.5   {# Deep N-well to unrelated N-well spacing (nwell.7)} \
        dnwell_nw_out 0.4    {# N-well ring overlap of the Deep N-well edge, outside (nwell.5a)} \
        dnwell_nw_in  1.03   {# N-well ring overlap of the Deep N-well edge, inside (nwell.5a, 7)} \
        \
        nsdm_diff_enc 0.125  {# N+ implant enclosure of diffusion (nsd.5a) -- reference only} \
        lvdiff_nw_s   0.34   {# LV N-diffusion to N-well spacing (diff/tap.9)} \
        lv_pair_gap   0.50   {# gap between the kit-generated guard rings of a 1.8 V n/p pair: their p-tap and n-well edges (>= ptap_nw_s 0.13, li_s, met1_s), rounded up} \
    ]
    foreach {k v c} $rule_table2 {
        if {![string is double -strict $v]} {error "rules.tcl: rule '$k' value '$v' is not a number"}
        if {[dict exists $rules $k]} {error "rules.tcl: rule '$k' defined twice"}
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
}

# -- pump layout additions (MiM stack leaf, pump floorplan) ---------------------
namespace eval rung {
    variable rule_table3 [list \
        capm_cc_enc   0.20   {# MiM cap overlap of its contact (capm.4 0.14 in sky130A_mr.drc, Magic 0.08 + via3.4), as the kit generator draws it} \
        cap2m_cc_enc  0.20   {# MiM2 cap overlap of its contact (cap2m.4 0.2 in sky130A_mr.drc)} \
        cap2m_m4_enc  0.14   {# Metal4 surround of MiM2 cap (cap2m.3)} \
        cap2m_m4_s    1.34   {# MiM2 cap to unrelated metal4 (cap2m.11)} \
        capm_plate_s  1.20   {# spacing of MiM bottom plates / MiM2 met4 plates (capm.2b, cap2m.2b in sky130A_mr.drc)} \
        mim_margin    1.00   {# MiM footprint margin each side: >= (cap2m_m4_s + cap2m_m4_enc)/2 = 0.74 to a neighbour's plate, rounded up to 1.0 (footprint W+2, size_pump fp_area)} \
        mim_tab_w     2.00   {# width of the met4 top-plate tab that leaves a MiM footprint (routing choice, >= met4_w)} \
        mim_block_gap 2.00   {# gap between MiM blocks of different nets: >= met5_s 1.6 and capm.11 1.34 - mim_margin, rounded up} \
        mim_end_ext   3.00   {# met3/met5 row extension holding the met3-met5 via stack: via4_w 1.18 + 2*(met4 to MiM2 0.5 + margin), rounded} \
        hv_pair_gap   0.60   {# gap between bboxes of two kit-guarded HV devices with same-net guards (>= li_s, met1_s, mvdiff spacing 0.3; measured clean at 0.5-2, TOOLS.md 2)} \
        m4_route_w    1.00   {# met4 route width from a MiM tab into the pump strip (routing choice, >= met4_w)} \
        track_w       0.50   {# met3 track width in the pump strip (>= met3_w 0.3, area with 2 vias)} \
        track_pitch   3.00   {# pitch of the X/Y met3 tracks: via3 met4 pad 0.49 + capm_plate_s 1.2 between the met4 routes that end on them, rounded up} \
        strip_m       2.00   {# strip edge to a MiM row edge: met3 to unrelated MiM 1.34 - mim_margin and capm.2b 1.2, rounded up} \
    ]
    foreach {k v c} $rule_table3 {
        if {![string is double -strict $v]} {error "rules.tcl: rule '$k' value '$v' is not a number"}
        if {[dict exists $rules $k]} {error "rules.tcl: rule '$k' defined twice"}
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
}
