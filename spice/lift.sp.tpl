* lift -- the whole block: reference, pump regulation, clock driver, pump, LDO, and the
* second vp reservoir (vpres, MiM over the bandgap's rows).
* Ports: vin (1.8 V core supply), clk (pump clock pin, 0/vin), vout (4.5 V rail), vss.
.subckt @name@ vin clk vout vss
Xref  vin vref vss bgr
Xreg  vp vref en vin vss pumpreg
Xclk  clk en phi1 phi2 vin vss clkdrv
Xpump vin phi1 phi2 vp vss @pump@
Xldo  vp vref vout vss ldo
Xres  vp vss vpres
.ends @name@
