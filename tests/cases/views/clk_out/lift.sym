v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** lift: .subckt lift is in the netlist (build/spice/lift.spice or build/spice_layout/lift.spice)"
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
L 7 -100 -10 -80 -10 {}
L 7 -100 10 -80 10 {}
L 7 100 -10 80 -10 {}
L 7 100 10 80 10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vin dir=in use=power}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=out use=signal}
B 5 97.5 -12.5 102.5 -7.5 {name=vout dir=out use=power}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout use=ground}
T {vin} -75 -16 0 0 0.2 0.2 {}
T {clk} -75 4 0 0 0.2 0.2 {}
T {vout} 75 -16 0 1 0.2 0.2 {}
T {vss} 75 4 0 1 0.2 0.2 {}
T {@symname} -30 -50 0 0 0.3 0.3 {}
T {@name} -30 35 0 0 0.2 0.2 {}
