# Null fault (tests/t_faults.tcl): the apply edits nothing at all. The harness must
# report MISSED without simulating (every netlist copy equals the unplanted netlist).
variable row iq
variable points {tt_27_1.8}
variable benches {ldo_dc {0}}
proc apply {dir} { }
