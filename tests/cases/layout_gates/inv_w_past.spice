* tests/cases/layout_gates/inv_w_past.spice -- LVS gate case for tests/t_layout.tcl: the reference
* mag/leaf/clkinv_n2p4.spice with ONE change: nfet W 2 -> 2.024: delta 2*0.024/4.024 = 1.19 % > the kit's 1 % tolerance on w
* (layout: a copy of mag/leaf/clkinv_n2p4.mag named gates_inv; expected verdict: FAIL, properties only)
.subckt clkinv_n2p4 IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2.024 L=0.15 nf=1 m=1
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=1
.ends
