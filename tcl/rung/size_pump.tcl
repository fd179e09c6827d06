# rung::size_pump -- sizes for spice/pump_xcoupled.sp.tpl and spice/pump_dickson.sp.tpl.
# Hand analysis and the measurements behind every constant: docs/hand_pump.md.
#
# Output model (brief): Vout = (N+1)*(Vdd_eff) - N*Iout/(k*f*C)
#   xcoupled: Vdd_eff = vin*C/(C+Cs) - vloss_x, k = 2 (each stage has one C per phase,
#             both phases deliver charge, Rout = N/(2fC); TOOLS.md 1.1 measured 34k vs 38.8k)
#   dickson : Vdd_eff = vin*C/(C+Cs) - Vt(diode),  k = 1   (Rout = N/(fC))
# Cs (top-plate parasitic per pumped node: transfer-device junctions/gates + wiring)
# is taken as cs_frac*C.  The bottom plate (bp_ratio*C, on the clock side) does not
# reduce the output; it only costs driver power, which the clkdrv sizing adds to its load.
namespace eval rung {
    variable pump_root [file normalize [file join [file dirname [info script]] .. ..]]
}
# Bottom-plate ratio (brief: "taken from the extracted netlist"): -bp_ratio auto reads
# it with rung::bp_ratio from the C-only extraction of the pump, $RUNG_PEX_PUMP or
# build/pex/cp5/cp5_pex_c.spice (make pex CELL=cp5; the Makefile's bench targets depend
# on it). It only feeds -info 1 (cbp_phase, the benches' cbp), never the rendered netlist.
# No extraction is an error, never a silent 0 (issue 15: the figure must not depend on
# what happened to be built); never a typed number.
proc rung::pump_bp {} {
    variable pump_root
    set f [expr {[info exists ::env(RUNG_PEX_PUMP)] ? $::env(RUNG_PEX_PUMP) : [file join $pump_root build pex cp5 cp5_pex_c.spice]}]
    if {![file readable $f]} { error "bottom-plate ratio: no extraction $f (make bp-pex, or make pex CELL=cp5)" }
    if {[info commands ::rung::bp_ratio] eq ""} { source [file join $pump_root tcl rung bp_ratio.tcl] }
    return [list [dict get [rung::bp_ratio -file $f] ratio] "extracted: $f"]
}

proc rung::size_pump {args} {
    set o [rung::opts size_pump [dict create \
        style     xcoupled \
        stages    auto \
        cap_um    40x40 \
        cap_m     auto \
        cap_stack 1 \
        clk       twophase \
        bp_ratio  auto \
        cs_frac   0.02 \
        vloss_x   0.10 \
        vt_diode  1.0 \
        iload     130e-6 \
        vtarget   5.0 \
        vmargin   0.35 \
        cres_fp   0 \
        nw 10 nl 0.5 nm 1 \
        pw 20 pl 0.5 pm 1 \
        dw 10 dl 0.5 dm auto \
        kp_n 55.8e-6 vov_d 0.4 \
        dbody     in \
        info      0 \
        ] $args]
    dict with o {}
    if {$clk ne "twophase"} {error "size_pump: only -clk twophase is implemented"}
    if {$style ni {xcoupled dickson}} {error "size_pump: -style must be xcoupled or dickson"}
    lassign [split $cap_um x] cw cl
    if {$cw > 40 || $cl > 40} {error "size_pump: MiM unit max 40x40 (TOOLS.md 2), got $cap_um"}
    set vmin  [rung::dget vin_min]
    set f     [rung::dget fclk]
    # cap_mim model: C = 2 fF/um^2 * (W+0.15)(L+0.15)   (TOOLS.md 1.1; 40x40 = 3.224 pF)
    set cunit [expr {2e-15*($cw+0.15)*($cl+0.15)}]
    # one footprint holds cap_mim_m3_1, plus cap_mim_m3_2 stacked on top when cap_stack=1
    set per_fp [expr {$cap_stack ? 2 : 1}]
    # footprint incl. spacing: (W+2)(L+2) um (40x40 -> ~1760 um^2, brief/lead)
    set fp_area [expr {($cw+2.0)*($cl+2.0)}]
    if {$style eq "xcoupled"} {set k 2.0; set vdrop $vloss_x} else {set k 1.0; set vdrop $vt_diode}
    set ncap_per_stage [expr {$style eq "xcoupled" ? 2 : 1}]
    set vneed [expr {$vtarget + $vmargin}]
    # C needed for N stages to give vneed at vin_min and iload (the sizing equation solved for C)
    set cneed_of {{N} {
        upvar vmin vmin cs_frac cs_frac vdrop vdrop vneed vneed iload iload k k f f
        set vh [expr {($N+1)*($vmin/(1.0+$cs_frac) - $vdrop) - $vneed}]
        if {$vh <= 0} {return Inf}
        return [expr {$N*$iload/($k*$f*$vh)}]
    }}
    if {$stages eq "auto"} {
        # pick N with the least pump-cap footprints; ties -> fewer stages (lower open-circuit V)
        set best {}
        for {set N 2} {$N <= 8} {incr N} {
            set c [apply $cneed_of $N]
            if {$c eq "Inf"} continue
            set m [expr {int(ceil($c/($cunit*$per_fp)-1e-9))}]
            set fps [expr {$N*$ncap_per_stage*$m}]
            if {$best eq "" || $fps < [lindex $best 1]} {set best [list $N $fps $m]}
        }
        if {$best eq ""} {
            # Dickson cannot reach the target at vin_min (diode Vt per stage): fall back to
            # the brief's 5 stages with the xcoupled pump's cap per stage, for comparison.
            if {$style ne "dickson"} {error "size_pump: no N in 2..8 meets $vneed V at $vmin V"}
            set best [list 5 0 2]
        }
        set stages [lindex $best 0]
        if {$cap_m eq "auto"} {set cap_m [lindex $best 2]}
    } elseif {$cap_m eq "auto"} {
        set c [apply $cneed_of $stages]
        if {$c eq "Inf"} {
            if {$style ne "dickson"} {error "size_pump: $stages $style stages cannot reach $vneed V at $vmin V"}
            set cap_m 2 ;# Dickson comparison: same cap per stage as the xcoupled pump
        } else {
            set cap_m [expr {int(ceil($c/($cunit*$per_fp)-1e-9))}]
        }
    }
    set N $stages
    # Dickson diode: conducts about half the period, so Id ~ 2*Iout at a small overdrive.
    # Square law, k' = 2*Id/(W/L)/Vov^2 from TOOLS.md 1.3 (3.378 mA, W/L=20, Vov=2.46 V)
    # = 55.8 uA/V^2: W/L = 4*Iout/(k'*Vov^2) at Vov = vov_d.  (W=10 L=0.5 alone, as in
    # the thesis, gives ~50 uA at 0.3 V overdrive: the 130 uA pump collapsed with it.)
    if {$dm eq "auto"} {
        set dm [expr {int(ceil(4.0*$iload/($kp_n*$vov_d*$vov_d)*$dl/$dw))}]
    }
    set C [expr {$cap_m*$per_fp*$cunit}]
    # bottom plate per clock phase: every stage cap on that phase times the ratio; not
    # rendered, so the ratio is read (rung::pump_bp) for -info 1 only
    set bp_src "option"
    if {$info} {
        if {$bp_ratio eq "auto"} { lassign [rung::pump_bp] bp_ratio bp_src }
        set cbp [expr {$bp_ratio * $C * ($style eq "xcoupled" ? $N : ($N+1)/2)}]
    }
    # Output reservoir inside the pump: cres_fp stacked footprints, vp to vss. 0 since issue 16:
    # the linear regulator (pumpctl) holds vp without bursts, and lift's one vp reservoir is
    # the top-level block vpres over the bandgap's rows (its size: docs/hand_pump.md
    # section 10.5, rung::size_vpres). The Dickson rail liftd uses the same vpres.
    if {![string is integer -strict $cres_fp] || $cres_fp < 0} {error "size_pump: -cres_fp '$cres_fp' must be an integer >= 0"}
    set rsv {}
    if {$cres_fp > 0} {
        lappend rsv "XCR1 vp vss sky130_fd_pr__cap_mim_m3_1 W=$cw L=$cl mult=$cres_fp m=$cres_fp"
        if {$cap_stack} { lappend rsv "XCR2 vss vp sky130_fd_pr__cap_mim_m3_2 W=$cw L=$cl mult=$cres_fp m=$cres_fp" }
    }
    # stage lines, one per device
    set L {}
    set cm "W=$cw L=$cl mult=$cap_m m=$cap_m"
    set nd "W=[rung::num $nw] L=[rung::num $nl] mult=$nm m=$nm"
    set pd "W=[rung::num $pw] L=[rung::num $pl] mult=$pm m=$pm"
    set dd "W=[rung::num $dw] L=[rung::num $dl] mult=$dm m=$dm"
    if {$style eq "xcoupled"} {
        for {set i 1} {$i <= $N} {incr i} {
            set a [expr {$i==1 ? "vin" : "s[expr {$i-1}]"}]
            set b [expr {$i==$N ? "vp" : "s$i"}]
            lappend L "* stage $i: $a -> $b"
            lappend L "XMN${i}x x$i y$i $a $a sky130_fd_pr__nfet_g5v0d10v5 $nd"
            lappend L "XMN${i}y y$i x$i $a $a sky130_fd_pr__nfet_g5v0d10v5 $nd"
            lappend L "XMP${i}x x$i y$i $b $b sky130_fd_pr__pfet_g5v0d10v5 $pd"
            lappend L "XMP${i}y y$i x$i $b $b sky130_fd_pr__pfet_g5v0d10v5 $pd"
            lappend L "XC${i}x x$i phi1 sky130_fd_pr__cap_mim_m3_1 $cm"
            lappend L "XC${i}y y$i phi2 sky130_fd_pr__cap_mim_m3_1 $cm"
            if {$cap_stack} {
                lappend L "XC${i}xs phi1 x$i sky130_fd_pr__cap_mim_m3_2 $cm"
                lappend L "XC${i}ys phi2 y$i sky130_fd_pr__cap_mim_m3_2 $cm"
            }
        }
        set dev_area [expr {$N*(2*($nw+4)*($nl+6)*$nm + 2*($pw+4)*($pl+7)*$pm)}]
    } else {
        for {set i 1} {$i <= $N+1} {incr i} {
            set a [expr {$i==1 ? "vin" : "n[expr {$i-1}]"}]
            set b [expr {$i==$N+1 ? "vp" : "n$i"}]
            # body = a (drain = gate = stage input, isolated p-well in deep n-well): the p-well/n+
            # junction to b then conducts in the pumping direction only and the forward body
            # bias lowers Vt; body = b would forward-bias p-well(b)/n+(a) in every blocking half
            # period (tried: 1.56 mA lost, vp 0.18 V unloaded).  gnd = plain substrate device.
            set body [expr {$dbody eq "in" ? $a : "vss"}]
            lappend L "XMD$i $a $a $b $body sky130_fd_pr__nfet_g5v0d10v5 $dd"
            if {$i <= $N} {
                set ph [expr {$i % 2 ? "phi1" : "phi2"}]
                lappend L "XC$i n$i $ph sky130_fd_pr__cap_mim_m3_1 $cm"
                if {$cap_stack} {lappend L "XC${i}s $ph n$i sky130_fd_pr__cap_mim_m3_2 $cm"}
            }
        }
        set dev_area [expr {($N+1)*($dw+4)*($dl+6)*$dm}]
    }
    set fps [expr {$N*$ncap_per_stage*$cap_m + $cres_fp}]
    set area [expr {$fps*$fp_area + $dev_area}]
    set d [dict create \
        nstages $N stages [join $L \n] \
        cap_w $cw cap_l $cl cres_m $cres_fp reservoir [join $rsv \n] \
        area_um2 [format %.0f $area]]
    # numbers that are not template keys (rung::pump_info)
    if {$info} { dict set d bp_ratio $bp_ratio; dict set d bp_src $bp_src; dict set d cbp_phase [format %.4g $cbp] }
    return $d
}

# info for other blocks/docs: the numbers behind the sizes (not rendered)
proc rung::pump_info {args} {
    set d [rung::size_pump -info 1 {*}$args]
    return [dict remove $d stages]
}
proc rung::size_pump_xcoupled {args} { rung::size_pump -style xcoupled {*}$args }
proc rung::size_pump_dickson   {args} { rung::size_pump -style dickson {*}$args }
