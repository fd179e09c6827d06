# Planted fault: the LDO's compensation capacitor removed (both the closed-loop LDO
# and the loop-gain variant). Must fail: phase margin.
variable row pm
variable benches {ldo_lg {0 1e-6 10e-6 100e-6}}
proc apply {dir} {
    foreach f {ldo.spice ldo_lg.spice} {
        fault::edit_lines [file join $dir $f] {^XCc\d*\s} fault::drop 1
    }
}
