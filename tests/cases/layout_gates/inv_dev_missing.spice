* tests/cases/layout_gates/inv_dev_missing.spice -- LVS gate case for tests/t_layout.tcl: the reference
* mag/leaf/clkinv_n2p4.spice with ONE change: the pfet XMP removed (layout has one device more)
* (layout: a copy of mag/leaf/clkinv_n2p4.mag named gates_inv; expected verdict: FAIL, devices-count)
.subckt clkinv_n2p4 IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=1
.ends
