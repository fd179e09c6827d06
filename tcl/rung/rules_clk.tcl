# tcl/rung/rules_clk.tcl -- layout numbers of the pump clock driver (rung::clkdrv,
# tcl/rung/clkdrv_lay.tcl, scripts/leaf/clk_lib.tcl). Same format as rules.tcl:
# name value {# Magic rule / derivation}; merged into rung::rules, a name already
# defined there is an error. All values microns.
namespace eval rung {}
if {[info commands ::rung::rule] eq ""} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}
namespace eval rung {
    variable rule_table_clk [list \
        clk_sd_in      0.35  {# S/D met2 strap centre to the end of the 2 um mcon strip (via1 pad 0.32/2 + met1 margin), leaf} \
        clk_gbar_w     0.23  {# met1 gate bar width = the generator's gate-pad met1 height (met1.1 0.14)} \
        clk_gstub      0.40  {# met1 stub along a lone gate pad: (0.40+clk_gbar_w)*clk_gbar_w = 0.145 >= met1.6 0.083 um2} \
        clk_sd_w       0.30  {# met2 S/D line width in leaf and row (met2.1 0.14; holds via1 0.26 along the line)} \
        clk_track_w    0.37  {# met2 channel track width: = the via2 met2 pad (via2.4a), so pads on it leave no notch (met2.2)} \
        clk_line_w     0.37  {# met2 S/D lines drawn by the cell across a segment: = the via2 met2 pad, so close via1/via2 pads leave no notch (met2.2)} \
        clk_track_pitch 0.80 {# channel track pitch: via2 met2 pad 0.37/2 + met2.2 0.14 + track_w/2, rounded up} \
        clk_chan_m     0.70  {# channel margin: ring of a leaf row to the nearest track centre (met1 via pad 0.32/2, lv nwell gap 0.5 to the n ring)} \
        clk_vert_w     0.50  {# met3 riser width (met3.1 0.3; holds the via2/via3 met3 pad 0.49)} \
        clk_bus_m      0.35  {# met4 supply bus margin beyond its via stacks' met4 pads (met4.1, via3 pad 0.49)} \
        clk_m4_s       0.40  {# spacing kept between met4 buses and the phi strap (met4.2 0.3, rounded up)} \
        clk_spine_w    1.00  {# met3 vdd/vss spine width (met3.1 0.3; supply current)} \
        clk_spine_gap  1.00  {# gap between spines and from spine to the first leaf (met3.2 0.3 + pads)} \
        clk_ring_clear 0.90  {# p-tap (MV) guard ring to contents: >= mvdiff_lvnw_s 0.825 (hvi.5 + nsd/psd.5), LV nwell at the bbox edge} \
        clk_phi_w_min  2.00  {# narrowest met4 phi strap: +-4 mA peak (met4 ~ 1 mA/um rms class, margin x2)} \
        clk_pin_len    1.00  {# met3 pin stub length beyond the ring to the cell edge} \
        clk_nand_gap   1.20  {# gap right of each NAND n leaf: holds the clk / en met3 riser (vert_w 0.5 + 2 x met3.2 0.3) clear of the leaves' via stacks} \
        clk_via_pitch  0.80  {# pitch of the via3 column joining a spine to a bus (met4 pad 0.49 + met4.2 0.3, rounded up)} \
        clk_seg_gap    0.00  {# gap between stage segments in a row (leaf bboxes abut: nwells / p-taps are same-net)} \
        clk_strip_gap  0.00  {# gap between the two p rows of the phi1/phi2 strips (shared nwell, vdd)} \
    ]
    variable clk_rule_keys
    if {![info exists clk_rule_keys]} { set clk_rule_keys {} }
    foreach {k v c} $rule_table_clk {
        if {![string is double -strict $v]} {error "rules_clk.tcl: rule '$k' value '$v' is not a number"}
        if {[dict exists $rules $k] && $k ni $clk_rule_keys} {error "rules_clk.tcl: rule '$k' defined twice"}
        if {$k ni $clk_rule_keys} { lappend clk_rule_keys $k }
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
}
