# Planted fault: one pump capacitor (the first stage's phi1 capacitor) shrunk to a
# quarter of its area (W/2, L/2). Must fail: VOUT under load (row 'load', 100 uA).
set row load
set benches {lift_tran {100e-6}}
proc apply {dir} {
    set f [file join $dir pump_xcoupled.spice]
    fault::edit_lines $f {^XC1a?\s.*cap_mim} [list apply {{l} {
        fault::scale_param L 0.5 [fault::scale_param W 0.5 $l]
    }}]
}
