* tests/cases/oxide/nl_badmodel -- as nl/, but XN5 is a kit 3.3 V native nfet, a model
* in no oxide class: bench/run.tcl must stop with a status error naming model and instance
.subckt ox_pair g1 ds1 g5 sb5
XN1 ds1 g1 ds1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1 m=1
XN5 0 g5 sb5 sb5 sky130_fd_pr__nfet_03v3_nvt W=1 L=0.5 nf=1 mult=1 m=1
.ends ox_pair
