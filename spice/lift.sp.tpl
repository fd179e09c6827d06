* lift -- the whole block: reference, linear pump regulation, clock driver, pump, LDO, and
* the vp reservoir (vpres, MiM over the bandgap's rows).
* Ports: vin (1.8 V core supply), clk (pump clock pin, 0/vin), vout (4.5 V rail), vss.
* The pump regulator pumpctl sets vdrv, the clock driver's supply, and with it the clock
* amplitude and the pump's output current (docs/hand_pump.md section 10); the driver's
* enable is tied to vin.
.subckt @name@ vin clk vout vss
Xref  vin vref vss bgr
Xctl  vp vref vdrv vin vss pumpctl
Xclk  clk vin phi1 phi2 vdrv vss clkdrv
Xpump vin phi1 phi2 vp vss @pump@
Xldo  vp vref vout vss ldo
Xres  vp vss vpres
.ends @name@
