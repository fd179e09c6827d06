* ox_tran -- tests/t_oxide.tcl: the oxide-stress scan of bench/run.tcl on a real ngspice
* transient. Gate ramps to a single peak at t = 1 us (a PWL breakpoint, so the MAX lands
* on it exactly), then back down; nodes of the pair in nl/ox_pair.spice:
*   xpair.xn1 nfet_01v8     d=s=0.3 V, b=0, g -> 1.90 V: worst pair gb = 1.90 V (gs = gd = 1.60)
*   xpair.xn5 nfet_g5v0d10v5 d=0, s=b=0.2 V, g -> 5.00 V: worst pair gd = 5.00 V (gs = gb = 4.80)
Vg1 g1 0 pwl(0 0 1u 1.9 2u 0)
Vg5 g5 0 pwl(0 0 1u 5.0 2u 0)
Vds1 ds1 0 0.3
Vs5 sb5 0 0.2
Xpair g1 ds1 g5 sb5 ox_pair
.control
tran 20n 2u
* @OXIDE@
meas tran g5max MAX v(g5)
echo "RESULT g5max $&g5max"
quit
.endc
.end
