# Positive control (tests/t_faults.tcl): a 150 kohm bleeder from vp to vss inside the LDO
# (~34 uA at 5.1 V on top of the ~13.4 uA quiescent current) takes iq past its 30 uA
# limit, so the same cheap run (ldo_dc, 0 uA, tt_27_1.8) must report CAUGHT: the null
# faults' MISSED is the fault's doing, not the harness's.
variable row iq
variable points {tt_27_1.8}
variable benches {ldo_dc {0}}
proc apply {dir} {
    fault::edit_lines [file join $dir ldo.spice] {^\.ends ldo} [list apply {{l} {
        return "Rbleed_fault vp vss 150k\n$l"
    }}]
}
