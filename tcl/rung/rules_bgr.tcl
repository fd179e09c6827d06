# tcl/rung/rules_bgr.tcl -- layout numbers of the bandgap (rung::bgr,
# tcl/rung/bgr_lay.tcl, scripts/leaf/bgr_lib.tcl). Same format as rules.tcl:
# name value {# rule / derivation}; merged into rung::rules, a name already
# defined there (rules.tcl, rules_ldo.tcl) is an error. All values microns.
namespace eval rung {}
if {[info commands ::rung::rule] eq ""} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}
namespace eval rung {
    variable rule_table_bgr [list \
        bgr_jumper_w     0.30  {# met1 jumper / emitter strap width inside a leaf (>= met1_w 0.14, met1.1)} \
        bgr_pnp_n        3     {# PNP array side (count, not um): 3 x 3 = one centre + 8 outer} \
        bgr_pnp_bridge_l 0.50  {# li bridge base ring -> collector ring, length: spans the 0.31 gap (x 0.635..0.945 in the kit cell) with overlap (li.1 width 0.17)} \
        bgr_pnp_bridge_h 0.30  {# li bridge height (>= li_w 0.17, li.1)} \
        bgr_pnp_base_dx  0.99  {# emitter centre (x 1.99 in the kit cell) to the bridge right end, inside the base li bar x 0.945..1.065} \
        bgr_pnp_cdx      0.0   {# x offset of the collector met1 contact from the leftmost bottom collector contact} \
        bgr_b_ext        0.10  {# extra x of a short device's B pin beyond ldo_pin_sep from S (grid margin)} \
        bgr_ngap         0.60  {# gap between kit-guarded 1.8 V nfet / resistor / pnp bboxes in a row (same-net p-tap guards, >= li_s, met1_s; hv_pair_gap)} \
        bgr_pgap         1.40  {# gap between kit-guarded 1.8 V pfet bboxes: N-well spacing 1.27 (nwell.2a), rounded up} \
        bgr_cap_gap      5.00  {# upper met3 feed line (vref) to the MiM footprints below which it runs (as ldo_cap_gap: capm.11 1.34 - mim_margin, met4 riser pads)} \
        bgr_res_tol      0.01  {# relative tolerance of a resistor's total stripe length against size_bgr (netgen property tolerance 1 %)} \
        bgr_strip_clear  2.00  {# Cf footprint right edge to the first spine: the via2 landing of the vss strip stays off the MiM (capm.11 1.34 to met3, rounded up)} \
        bgr_ring_clear   1.00  {# p-tap ring to contents: MV tap to LV n-well 0.825 (hvi.5, mvdiff_lvnw_s), rounded up} \
    ]
    variable bgr_rule_keys
    if {![info exists bgr_rule_keys]} { set bgr_rule_keys {} }
    foreach {k v c} $rule_table_bgr {
        if {![string is double -strict $v]} {error "rules_bgr.tcl: rule '$k' value '$v' is not a number"}
        if {[dict exists $rules $k] && $k ni $bgr_rule_keys} {error "rules_bgr.tcl: rule '$k' defined twice"}
        if {$k ni $bgr_rule_keys} { lappend bgr_rule_keys $k }
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
}
