# Planted fault on the EXTRACTED layout: in the post-layout netlist set (build/spice_pex:
# the whole extracted lift, and the extracted cp5 for the pump benches), the output stage's phase-1
# pump capacitor -- the cap_mim_m3_1 and the cap_mim_m3_2 stacked on its footprint, both
# on node C5x0.T and phi1 -- shrunk to a quarter of its area (w/2, l/2); the same
# capacitor as the schematic twin sch_pumpcap_quarter.
# Must fail: VOUT under load (row 'load', 100 uA), at ss/-40 C/1.62 V: cold is where the
# extracted pump's headroom is least (higher Vt of the 5 V transfer devices).
# Measured (session 4, clean-clone extraction, 100 uA): ss/-40/1.62 4.109 V faulted
# against 4.491 V unplanted; ss/125/1.62 4.468 V, the same as unplanted (the extracted
# pump keeps more headroom hot than the schematic one). Stage 1 quartered gave 4.275 V
# at ss/-40/1.62 but only through a slower start-up (open loop it still gives 5.45 V).
# Session 5, on the whole extracted lift (build/spice_pex_lift): 4.111 V faulted against
# 4.491 V unplanted at ss/-40/1.62, 100 uA.
# Session 11 (issue 16: pctl1, no pump reservoir, vpres 5 footprints), on the whole extracted
# lift (tclsh faults/run.tcl -files faults/pex_pumpcap_quarter.tcl -netlists
# build/spice_pex_lift -points ss_-40_1.62): 4.014 V faulted against 4.490 V unplanted.
variable row load
variable base pex
variable points {ss_-40_1.62}
variable benches {lift_tran {100e-6}}
proc apply {dir} {
    # The CI set (build/spice_pex) has the extracted cp5 as pump_xcoupled.spice (node
    # C5x0.T, clock phi1), which the schematic top of lift_tran instantiates. The lift set
    # (build/spice_pex_lift) also has lift.spice = the whole extracted lift (flat: e.g.
    # Xpump.S5.X and Xpump.phi1 or Xclk.phi1, as Magic picks the label); it gets the same
    # fault. Exactly the 2 stacked plates must match in each file edited.
    set edits {pump_xcoupled.spice C5x0\.T phi1}
    set lf [file join $dir lift.spice]
    if {[file exists $lf] && [regexp -line {^\* post-layout lift:} [fault::slurp $lf]]} {
        lappend edits lift.spice {\S*\.S5\.X} {\S*phi1}
    }
    foreach {f node ph} $edits {
        set f [file join $dir $f]
        set n [fault::edit_lines $f "^X\\S+\\s+($node\\s+$ph|$ph\\s+$node)\\s+sky130_fd_pr__cap_mim_m3_\[12\]\\s" [list apply {{l} {
            fault::scale_param l 0.5 [fault::scale_param w 0.5 $l]
        }}] 1]
        if {$n != 2} {error "[file tail $f]: expected the 2 stacked plates on $node/$ph, found $n"}
    }
}
