# rung::oxide_* -- gate-oxide classes of the MOS devices for the oxide-stress scan
# (bench/run.tcl): each class's kit model names and its limit on |Vgs|, |Vgd|, |Vgb|.
# The scan writes ox<class>_max and ox<class>_where per class present in a deck; a MOS
# whose model is in no class is an error (rung::oxide_class).
namespace eval rung {
    # class -> {limit <V> models {<kit model glob, lower case> ...} src <section(s)>}
    # Source of every limit: SkyWater SKY130 PDK documentation, "Device Details",
    #   https://skywater-pdk.readthedocs.io/en/main/rules/device-details.html
    #   each device's "Operating Voltages where SPICE models are valid" (the gate range
    #   over which the kit's models, and so our simulations, are valid):
    #   5v : "5.0V/10.5V NMOS FET" (nfet_g5v0d10v5: VGS 0 to 5.5 V), "5.0V/10.5V PMOS FET"
    #        (pfet_g5v0d10v5: VGS 0 to -5.5 V), "5.0V native NMOS FET" (nfet_05v0_nvt:
    #        VGS 0 to 5.5 V)
    #   1v8: "1.8V NMOS FET" (nfet_01v8: VGS 0 to 1.95 V), "1.8V low-VT NMOS FET"
    #        (nfet_01v8_lvt: 0 to 1.95 V), "1.8V PMOS FET" (pfet_01v8: VGS 0 to -1.95 V),
    #        "1.8V low-VT PMOS FET" (pfet_01v8_lvt) and "1.8V high-VT PMOS FET"
    #        (pfet_01v8_hvt): VGS 0 to -1.95 V
    # The brief's VIN range is 1.8 V +-10 % (1.62..1.98 V): VIN max alone exceeds the
    # 1v8 limit, so a 1.8 V gate driven rail to rail from VIN at 1.98 V reads 1.98 V.
    # Order = the order of the keys in the .res files.
    variable oxide_table {
        5v  {limit 5.5
             models {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5
                     sky130_fd_pr__nfet_05v0_nvt}
             src {device-details: 5.0V/10.5V NMOS FET, 5.0V/10.5V PMOS FET, 5.0V native NMOS FET}}
        1v8 {limit 1.95
             models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt
                     sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt}
             src {device-details: 1.8V NMOS FET, 1.8V low-VT NMOS FET, 1.8V PMOS FET, 1.8V low-VT PMOS FET, 1.8V high-VT PMOS FET}}
    }
}

# the class names, in table order
proc rung::oxide_classes {} { dict keys $rung::oxide_table }

proc rung::oxide_limit {cls} {
    if {![dict exists $rung::oxide_table $cls]} { error "oxide: no class '$cls' (classes: [oxide_classes])" }
    return [dict get $rung::oxide_table $cls limit]
}

# class of a MOS model; an error naming the model (and the instance, if given) when the
# model is in no class
proc rung::oxide_class {model {inst ""}} {
    set m [string tolower $model]
    dict for {cls c} $rung::oxide_table {
        foreach p [dict get $c models] { if {[string match $p $m]} { return $cls } }
    }
    error "oxide: MOS [expr {$inst ne "" ? "$inst " : ""}]model $m is in no oxide class (tcl/rung/oxide.tcl rung::oxide_table)"
}

# The scan: devs = rung::mos_devices output ({name d g s b model} ...). Returns
# {control-text map}: the ngspice .control lines (one MAX meas per pair) and a dict
# meas-name -> {device pair class}. Errors on a model in no class.
proc rung::oxide_scan {devs} {
    set ox "* oxide-stress scan, [llength $devs] devices\n"
    set map {}
    set i 0
    foreach d $devs {
        lassign $d name nd ng ns nb model
        set cls [oxide_class $model $name]
        foreach {pair a b} [list gs $ng $ns gd $ng $nd gb $ng $nb] {
            set va [expr {$a eq "0" ? "0" : "v($a)"}]
            set vb [expr {$b eq "0" ? "0" : "v($b)"}]
            append ox "let oxv = abs($va-$vb)\nmeas tran ox${i}_$pair MAX oxv\n"
            dict set map "ox${i}_$pair" [list $name $pair $cls]
        }
        incr i
    }
    return [list $ox $map]
}

# Results from the ngspice log: {res errs}, res = ordered dict with, per class present
# in the map, ox<class>_max <V> and ox<class>_where {<device> <pair> t=<time>}.
proc rung::oxide_results {map log} {
    set worst {}; set errs {}
    dict for {k who} $map {
        lassign $who name pair cls
        if {![regexp -line "^$k\\s*=\\s*(\\S+)\\s+at=\\s*(\\S+)" $log -> v t] || ![string is double -strict $v]} {
            lappend errs "oxide meas $k ($name $pair) missing"; break
        }
        if {![dict exists $worst $cls] || $v > [lindex [dict get $worst $cls] 0]} {
            dict set worst $cls [list $v "$name $pair t=$t"]
        }
    }
    set res {}
    foreach cls [oxide_classes] {
        if {![dict exists $worst $cls]} continue
        lassign [dict get $worst $cls] v where
        dict set res ox${cls}_max $v
        dict set res ox${cls}_where "{$where}"
    }
    return [list $res $errs]
}
