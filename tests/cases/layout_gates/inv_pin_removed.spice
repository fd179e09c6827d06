* tests/cases/layout_gates/inv_pin_removed.spice -- LVS gate case for tests/t_layout.tcl: the reference
* mag/leaf/clkinv_n2p4.spice with ONE change: VDD no longer a pin (still the pfet's source and body)
* (layout: a copy of mag/leaf/clkinv_n2p4.mag named gates_inv; expected verdict: FAIL, pins only)
.subckt clkinv_n2p4 IN OUT VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=1
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=1
.ends
