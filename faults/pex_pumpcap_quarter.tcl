# Planted fault on the EXTRACTED layout: in the post-layout netlist set (build/spice_pex,
# Magic extraction of cp5 in place of the schematic pump), the stage-1 phase-1 pump
# capacitor -- the cap_mim_m3_1 and the cap_mim_m3_2 stacked on its footprint, both on
# node C1x0.T and phi1 -- shrunk to a quarter of its area (w/2, l/2).
# Must fail: VOUT under load (row 'load', 100 uA), at the slow cold corner where the pump's
# headroom is least (the schematic-level twin sch_pumpcap_quarter runs all three points).
variable row load
variable base pex
variable points {ss_-40_1.62}
variable benches {lift_tran {100e-6}}
proc apply {dir} {
    set f [file join $dir pump_xcoupled.spice]
    set n [fault::edit_lines $f {^X\S+\s+(C1x0\.T\s+phi1|phi1\s+C1x0\.T)\s+sky130_fd_pr__cap_mim_m3_[12]\s} [list apply {{l} {
        fault::scale_param l 0.5 [fault::scale_param w 0.5 $l]
    }}] 1]
    if {$n != 2} {error "pump_xcoupled.spice: expected the 2 stacked plates on C1x0.T/phi1, found $n"}
}
# Caught since session 4 at ss/-40 C/1.62 V: the open-loop headroom of the pump is least
# cold (higher Vt of the g5v0d10v5 transfer devices), not hot. Measured post-layout,
# 100 uA: faulted vout 4.275 V (vp 4.44 V) against 4.491 V unplanted (vp 5.09 V);
# sf/-40/1.62 4.363 V; at ss/27/1.62 (4.499 V) and ss/125/1.62 (4.468 V, as unplanted)
# the skip regulator still absorbs it, which is why the first choice of point missed.
