# tcl/rung/rules_ldo.tcl -- layout numbers of the LDO (rung::ldo, tcl/rung/ldo.tcl,
# tcl/rung/place_ldo.tcl, scripts/leaf/ldo_lib.tcl). Same format as rules.tcl:
# name value {# rule / derivation}; merged into rung::rules, a name already
# defined there is an error. All values microns.
namespace eval rung {}
if {[info commands ::rung::rule] eq ""} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}
namespace eval rung {
    variable rule_table_ldo [list \
        ldo_ngap      0.60  {# gap between kit-guarded HV nfet / resistor bboxes in a leaf or row (= hv_pair_gap: same-net p-tap guards)} \
        ldo_pgap      2.00  {# gap between kit-guarded HV pfet bboxes (their n-wells): HV n-well spacing (nwell.8 = hvnwell_s)} \
        ldo_pin_sep   0.50  {# min x distance of two pins of different nets that drop met2 the same way: via2 met2 pad 0.37/2 + met2_s 0.14 + ldo_m2_w/2, rounded up} \
        ldo_m2_w      0.20  {# met2 drop width from a pin to its channel track (>= met2_w 0.14)} \
        ldo_track_w   0.50  {# met3 channel track width (>= met3_w; holds via2/via3 met3 pad 0.49)} \
        ldo_track_pitch 1.00 {# met3 track pitch: track_w 0.5 + met3_s 0.3, rounded up; also the x gap of two nets sharing a track} \
        ldo_chan_m    0.60  {# channel margin: track edge to a row bbox or to the next channel (>= met3_s; leaves hold no met2/met3)} \
        ldo_spine_w   0.60  {# met4 spine width (>= met4_w; holds via3 met4 pad 0.49)} \
        ldo_spine_pitch 1.50 {# met4 spine pitch: spine_w + via3 pads + met4_s 0.3, rounded up} \
        ldo_spine_gap 2.00  {# widest row to the first spine (tracks run on to their spine)} \
        ldo_pin_y     1.00  {# rows' lower edge to the met2-met4 pin stacks at the foot of the spines (over the bottom channel, below the cap grid)} \
        ldo_grid_clear 1.00 {# met3 feed line edge to a MiM footprint edge: capm.11 1.34 - mim_margin 1.0 and met3_s 0.3, rounded up} \
        ldo_bar_gap   1.00  {# cap grid top edge to the met4 bar joining the Co column tabs (>= met4_s; bar is the tab net)} \
        ldo_riser_clear 2.00 {# x clearance of a met4 riser from a met4 spine of another net (>= met4_s + pads), rounded up} \
        ldo_cc_min    5.00  {# smallest cc footprint side that holds a mim_tab_w tab with cap2m_m4_s each side (mimstk leaf), rounded up} \
        ldo_cc_max    40.0  {# largest cc side: the largest mimstk leaf that is drawn (mimstk_40x40)} \
    ]
    # sourcing this file again is harmless; a name that rules.tcl also
    # defines is an error
    variable ldo_rule_keys
    if {![info exists ldo_rule_keys]} { set ldo_rule_keys {} }
    foreach {k v c} $rule_table_ldo {
        if {![string is double -strict $v]} {error "rules_ldo.tcl: rule '$k' value '$v' is not a number"}
        if {[dict exists $rules $k] && $k ni $ldo_rule_keys} {error "rules_ldo.tcl: rule '$k' defined twice"}
        if {$k ni $ldo_rule_keys} { lappend ldo_rule_keys $k }
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
}
