# Planted fault: one pump capacitor (stage 1, phase-1 side: the cap_mim_m3_1 XC1x and
# the cap_mim_m3_2 XC1xs stacked on its footprint) shrunk to a quarter of its area
# (W/2, L/2). Must fail: VOUT under load (row 'load', 100 uA).
variable row load
variable benches {lift_tran {100e-6}}
proc apply {dir} {
    set f [file join $dir pump_xcoupled.spice]
    set n [fault::edit_lines $f {^XC1xs?\s.*cap_mim} [list apply {{l} {
        fault::scale_param L 0.5 [fault::scale_param W 0.5 $l]
    }}] 1]
    if {$n != 2} {error "pump_xcoupled.spice: expected the 2 stacked plates of XC1x, found $n"}
}
