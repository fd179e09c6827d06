* mag/leaf/clkinv_n2p4.spice -- schematic of mag/leaf/clkinv_n2p4.mag: one
* clock-driver unit, 1.8 V inverter; nfet body = VSS (own p-tap), pfet body = VDD (own n-tap)
.subckt clkinv_n2p4 IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=1
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m=1
.ends
