# Null fault (tests/t_faults.tcl): the apply edits only the first comment line of the
# LDO netlist copy, so the circuit is unchanged and the spec row still passes.
# The harness must report MISSED (the row did not fail on its value) and exit 1.
variable row iq
variable points {tt_27_1.8}
variable benches {ldo_dc {0}}
proc apply {dir} {
    fault::edit_lines [file join $dir ldo.spice] {^\* rendered by} [list apply {{l} {
        return "$l (null fault: this comment is the only edit)"
    }}]
}
