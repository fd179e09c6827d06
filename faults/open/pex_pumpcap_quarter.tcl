# Planted fault on the EXTRACTED layout: in the post-layout netlist set (build/spice_pex,
# Magic extraction of cp5 in place of the schematic pump), the stage-1 phase-1 pump
# capacitor -- the cap_mim_m3_1 and the cap_mim_m3_2 stacked on its footprint, both on
# node C1x0.T and phi1 -- shrunk to a quarter of its area (w/2, l/2).
# Must fail: VOUT under load (row 'load', 100 uA), at the slow corner where the pump's
# headroom is least (the schematic-level twin sch_pumpcap_quarter runs all three points).
variable row load
variable base pex
variable points {ss_125_1.62}
variable benches {lift_tran {100e-6}}
proc apply {dir} {
    set f [file join $dir pump_xcoupled.spice]
    set n [fault::edit_lines $f {^X\S+\s+(C1x0\.T\s+phi1|phi1\s+C1x0\.T)\s+sky130_fd_pr__cap_mim_m3_[12]\s} [list apply {{l} {
        fault::scale_param l 0.5 [fault::scale_param w 0.5 $l]
    }}] 1]
    if {$n != 2} {error "pump_xcoupled.spice: expected the 2 stacked plates on C1x0.T/phi1, found $n"}
}
# OPEN (2026-12-16): not caught. Post-layout at ss/125 C/1.62 V/100 uA the faulted
# lift gives vout 4.4682 V against 4.4683 V unplanted: the 5-stage stacked-MiM pump
# keeps 1.44 V of open-loop headroom over what the LDO needs (vp 6.21 V at 130 uA
# against vout + dropout = 4.77 V), and a quarter of one of the ten stage capacitors
# costs about 1 V of it. The skip regulator then holds vp at 5.1 V. Run it with
#   tclsh faults/run.tcl -only pex_pumpcap_quarter
