v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lift_tb -- netlist check of views/lift.sym (scripts/views_check.tcl -sym_tb):
expect: vin=supply18 clk=clk20m vout=rail45 vss=gnd0
the instance line must list these nets in the port order of .subckt lift (build/spice/lift.spice)} -160 -120 0 0 0.25 0.25 {}
N -160 -10 -100 -10 {lab=supply18}
N -160 10 -100 10 {lab=clk20m}
N 100 -10 160 -10 {lab=rail45}
N 100 10 160 10 {lab=gnd0}
C {lift.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -160 -10 0 0 {name=p1 lab=supply18}
C {ipin.sym} -160 10 0 0 {name=p2 lab=clk20m}
C {opin.sym} 160 -10 0 0 {name=p3 lab=rail45}
C {iopin.sym} 160 10 0 0 {name=p4 lab=gnd0}
