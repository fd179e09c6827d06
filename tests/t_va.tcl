#!/usr/bin/env tclsh
# tests/t_va.tcl -- the Verilog-A compare (scripts/va_compare.tcl) as a gate: on the committed
# fixture results of tests/cases/va/pex/ (the transistor-level figures the committed cards
# were fitted to, shaped like build/sim/pex/{lift_tran,ldo_psrr,ldo_dc}/*.res), the model
# compiled here (openvaf -> build/tests/va/lift.osdi) must PASS with the matching cards, and
# FAIL when any one compared card parameter is off by x2 or by x0.5 (va_compare -set), on
# the quantity that parameter sets; likewise a 100 uA figure put in a 0 uA parameter (min for
# max) and a negative parameter (swapped sign). The perturbed runs use the tt_27_1.8 point
# only (the tt card = the .va defaults) and the load(s) the quantity is compared at (-loads),
# one or two model decks each (~0.8 s per deck). kv and rpump are not compared (see the
# tolerance table of scripts/va_compare.tcl).
source [file join [file dirname [info script]] lib.tcl]
set d [tests::scratch va]
set osdi [file join $d lift.osdi]
set _ [exec openvaf [file join $root views lift.va] -o $osdi 2>@1]
# va_compare on the fixture: "rc=N <sorted unique quantities that FAIL>" (+ MISSING if any)
proc vac {args} {
    global root cases d osdi
    set rc [catch {exec tclsh [file join $root scripts va_compare.tcl] -tag pex -sim [file join $cases va] \
        -out [file join $d run] -osdi $osdi {*}$args 2>@1} out]
    set q {}
    foreach l [split $out \n] {
        if {[regexp {^FAIL (\S+)\s+\S+\s+(MISSING)?} $l -> n m]} { lappend q $n; if {$m ne ""} {lappend q MISSING} }
    }
    return "rc=$rc [lsort -unique $q]"
}
t match {vac} "rc=0 "
# a result missing (no such tag under the fixture folder): every line FAILs as MISSING
t missing-result {vac -points tt_27_1.8 -loads 0 -tag nothere} "rc=1 MISSING *"
# the card value of one parameter at tt_27_1.8: the .va default
set fh [open [file join $root views lift.va]]; set va [read $fh]; close $fh
proc card {p} {
    global va
    if {![regexp -line "^\\s*parameter real $p\\s*=\\s*(\\S+)" $va -> v]} {error "no parameter $p in lift.va"}
    return $v
}
# parameter, the quantity it must fail, the model loads needed to see it (load_reg needs both)
set params {
    vout_nom vout 0                 rout load_reg {0 100e-6}   tstart t_startup 100e-6
    iq iin 0                        eff iin 100e-6             vp_set vp_avg 0
    psrr0_db psrr_fclk 0            psrr_db psrr_fclk 100e-6
    psrr0_lf_db psrr_1k 0           psrr_lf_db psrr_1k 100e-6
    ripple0 ripple 0                ripple ripple 100e-6
    iq_ldo iq_ldo 0                 rdo dropout 100e-6
}
foreach {p q l} $params {
    foreach f {2 0.5} {
        set v [format %.6g [expr {[card $p]*$f}]]
        # eff x2 is above 1, outside the parameter's declared range: the model refuses the card
        set want [expr {$p eq "eff" && $f == 2 ? "rc=1 *MISSING*" : "rc=1 *$q*"}]
        t $p-x$f [list vac -points tt_27_1.8 -loads $l -set "$p=$v"] $want
    }
}
# kv is not compared, but half of it drops VOUT out at 100 uA (kv x2 and rpump are not seen)
t kv-x0.5 {vac -points tt_27_1.8 -loads 100e-6 -set "kv=[expr {[card kv]*0.5}]"} "rc=1 *vout*"
# min taken for max: the 100 uA figure in the 0 uA parameter (and the other way round)
t vout_nom-at-100u {vac -points tt_27_1.8 -loads 0 -set "vout_nom=[expr {[card vout_nom] - [card rout]*100e-6}]"} "rc=1 vout"
t ripple-swapped {vac -points tt_27_1.8 -set "ripple0=[card ripple] ripple=[card ripple0]"} "rc=1 ripple"
t psrr-swapped {vac -points tt_27_1.8 -set "psrr0_db=[card psrr_db] psrr_db=[card psrr0_db]"} "rc=1 psrr_fclk"
# a swapped sign: outside every parameter's range, the model refuses the card
t rout-negative {vac -points tt_27_1.8 -set "rout=-[card rout]"} "rc=1 *MISSING*"
tests::done
