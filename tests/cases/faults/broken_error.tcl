# Broken fault (tests/t_faults.tcl): the LDO subcircuit is renamed, so ldo_dc ends in a
# simulator error and its result is "status error ...". The row then fails for a reason
# other than its value ("FAIL (... error ...)"), which must be reported MISSED, not CAUGHT.
variable row iq
variable points {tt_27_1.8}
variable benches {ldo_dc {0}}
proc apply {dir} {
    fault::edit_lines [file join $dir ldo.spice] {^\.subckt ldo\s} [list apply {{l} {
        regsub {^\.subckt ldo\s} $l {.subckt ldo_renamed }
    }}]
}
