# Planted fault: one pump capacitor -- the output stage's phase-1 capacitor (stage 5:
# the cap_mim_m3_1 XC5x and the cap_mim_m3_2 XC5xs stacked on its footprint) -- shrunk
# to a quarter of its area (W/2, L/2). Must fail: VOUT under load (row 'load', 100 uA).
# Why stage 5: it feeds vp directly, so its loss is not shared with the reservoir.
# Measured (session 4, schematic, ss/125 C/1.62 V, 100 uA): stage 5 quartered 4.337 V,
# settled (t_startup 41 us); stage 3 4.447 V and stage 1 4.438 V pass. Stage 1 was the
# earlier choice and was caught by only -10 mV, before the bgr start-up kick moved the
# settling inside the window; a quarter of any inner stage costs less than the pump's
# headroom (docs/hand_pump.md).
variable row load
variable benches {lift_tran {100e-6}}
proc apply {dir} {
    set f [file join $dir pump_xcoupled.spice]
    set n [fault::edit_lines $f {^XC5xs?\s.*cap_mim} [list apply {{l} {
        fault::scale_param L 0.5 [fault::scale_param W 0.5 $l]
    }}] 1]
    if {$n != 2} {error "pump_xcoupled.spice: expected the 2 stacked plates of XC5x, found $n"}
}
