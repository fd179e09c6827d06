# rung::size_clkdrv -- sizes for spice/clkdrv.sp.tpl.  Hand analysis: docs/hand_pump.md.
#
# Load per phase: every pump capacitor on that phase, C_phase = N*C*(1+bp_ratio)
# (phi1 and phi2 switch together, so the charge moves from one phase's caps into the
# other's: the driver sees ~C per cap, not C in series with a node cap).
# Edge (10-90 %) with a constant-current slew: t = C_phase*0.8*VDD/I  ->  I = 0.8*VDD*C/t,
# I = W * i_um, i_um measured at ss / 125 C / 1.62 V, Vgs=Vds=1.62 V (build/dev_pump/idm.sp):
#   nfet_01v8 W=5 L=0.15: 327 uA/um,  pfet_01v8: 136 uA/um.
# Taper: three stages from the NAND to the load, equal fan-out F = (Wfinal/Wnand)^(1/3).
namespace eval rung {}

proc rung::size_clkdrv {args} {
    set o [rung::opts size_clkdrv [dict create \
        cload  auto  tedge 8e-9 \
        in_um  327e-6 ip_um 136e-6 \
        w 2 l 0.15 nand_wn 2 pskew 2.5 nskew 1.5 tg_x 1.5 \
        style  xcoupled \
        ] $args]
    dict with o {}
    set vmin [rung::dget vin_min]
    if {$cload eq "auto"} {
        # from the pump's own sizing (same defaults the pump renders with)
        set p [rung::size_pump -style $style -stages [rung::dget pump_stages]]
        regexp {cap_mim_m3_1 W=(\S+) L=(\S+) mult=(\d+)} [dict get $p stages] -> cw cl cm
        set stack [expr {[string first cap_mim_m3_2 [dict get $p stages]] >= 0 ? 2 : 1}]
        set ncap [dict get $p nstages]
        set cload [expr {$ncap*$cm*$stack*2e-15*($cw+0.15)*($cl+0.15)*1.009}]
    }
    set ifin [expr {0.8*$vmin*$cload/$tedge}]
    set wn3 [expr {$ifin/$in_um}]
    set wp3 [expr {$ifin/$ip_um}]
    # pull-up stronger than equal-slew (x pskew) so the crossing sits above VDD/2:
    # a slight overlap with both phases high, never a gap with both low (TOOLS.md 1.1).
    # With pskew 1.1 the phi1-fall/phi2-rise crossing sat at 0.17 V (ss, 50 ps gap).
    # pskew 2.5 / nskew 1.5 / TG x1.5: crossings at 0.5-0.9 VDD, never both below 10 % VDD
    # at tt/ss/ff/sf/fs (measured table in docs/hand_pump.md).  Both-high overlap is kept
    # short (<= 0.12 ns of 50 ns): in the CCVD an overlap turns the nfets on backwards just
    # as a gap turns the pfets on backwards, so the aim is a crossing near mid-swing.
    set wp3 [expr {$pskew*$wp3}]
    set wn3 [expr {$wn3/$nskew}]
    set F  [expr {pow($wn3/$nand_wn, 1.0/3)}]
    set wn2 [expr {$wn3/$F}]; set wp2 [expr {$wp3/$F}]
    set wn1 [expr {$wn2/$F}]; set wp1 [expr {$wp2/$F}]
    set fm {{W w} {expr {max(1,int(round($W/$w)))}}}
    return [dict create \
        l $l w $w \
        nand_wn [rung::num $nand_wn] nand_wp [rung::num [expr {$nand_wn*$in_um/$ip_um/2.0*1.0}]] \
        m1n [apply $fm $wn1 $w] m1p [apply $fm $wp1 $w] \
        mtn [apply $fm [expr {$tg_x*$wn1}] $w] mtp [apply $fm [expr {$tg_x*$wp1}] $w] \
        m2n [apply $fm $wn2 $w] m2p [apply $fm $wp2 $w] \
        m3n [apply $fm $wn3 $w] m3p [apply $fm $wp3 $w] ]
}
