# tcl/rung/rules_preg.tcl -- layout numbers of the pump regulator (rung::pumpctl,
# tcl/rung/pumpctl_lay.tcl, scripts/leaf/preg_lib.tcl; written for the burst comparator
# rung::pumpreg, removed in issue 16, some numbers serve only its record). Same format as
# rules.tcl: name value {# rule / derivation}; merged into rung::rules, a name
# already defined elsewhere is an error. All values microns. The row placer
# and channel router of the LDO (place_ldo.tcl, rules_ldo.tcl) are reused.
namespace eval rung {}
if {[info commands ::rung::rule] eq ""} {
    source [file join [file dirname [file normalize [info script]]] rules.tcl]
}
if {[catch {rung::rule ldo_pin_sep}]} {
    source [file join [file dirname [file normalize [info script]]] rules_ldo.tcl]
}
namespace eval rung {
    variable rule_table_preg [list \
        preg_ngap      0.60 {# gap between kit-guarded 1.8 V nfet / poly-resistor leaf bboxes in a row: same-net (vss) p-tap guards, >= li_s 0.17, met1_s 0.14, diff/tap.3 0.27 (as ldo_ngap)} \
        preg_pgap      1.30 {# gap between kit-guarded 1.8 V pfet leaf bboxes (each its own n-well): nwell_s 1.27 (nwell.2a), rounded up} \
        preg_stub_w    0.32 {# met1 drain stub height in a MOS leaf = via1 met1 pad (via1_w 0.26 + 2*via1_m1_enc 0.03)} \
        preg_ring_clear 1.00 {# block p-tap ring (MV tap) to the block contents: mvdiff_lvnw_s 0.825 (hvi.5) to the 1.8 V n-wells of the pfet leaves, rounded up} \
        preg_cap_gap   3.00 {# top feed line edge to a MiM footprint: capm.11 1.34 (MiM to unrelated met3) - mim_margin 1.0 + met4 riser pad, rounded up} \
        preg_vp_sep    1.00 {# extra clearance around vp (up to 5.5 V) met3/met4 feed lines beyond met3_s/met4_s: no HV metal rule in sky130, kept as margin} \
    ]
    variable preg_rule_keys
    if {![info exists preg_rule_keys]} { set preg_rule_keys {} }
    foreach {k v c} $rule_table_preg {
        if {![string is double -strict $v]} {error "rules_preg.tcl: rule '$k' value '$v' is not a number"}
        if {[dict exists $rules $k] && $k ni $preg_rule_keys} {error "rules_preg.tcl: rule '$k' defined twice"}
        if {$k ni $preg_rule_keys} { lappend preg_rule_keys $k }
        dict set rules $k $v
        dict set rule_doc $k [string trim $c "# "]
    }
    unset k v c
}
