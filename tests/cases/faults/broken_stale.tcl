# Broken fault (tests/t_faults.tcl): every netlist copy is deleted, so bench/run.tcl stops
# before it writes a result. The test first leaves a stale result of this fault with a
# failing iq under the -sim folder; the harness must not read it (it deletes the fault's
# old results) and must report MISSED (result missing), not CAUGHT.
variable row iq
variable points {tt_27_1.8}
variable benches {ldo_dc {0}}
proc apply {dir} {
    foreach f [glob -directory $dir *.spice] { file delete $f }
}
