#!/usr/bin/env tclsh
# tests/t_oxide.tcl -- the oxide-stress scan per device class: the class table
# (tcl/rung/oxide.tcl), the flattener's refusal of unknown subcircuits (tcl/rung/flat.tcl)
# and one real ngspice transient through bench/run.tcl (tests/cases/oxide/). ~5 s.
source [file join [file dirname [info script]] lib.tcl]
source [file join $root tcl rung netlist.tcl]
source [file join $root tcl rung flat.tcl]
source [file join $root tcl rung oxide.tcl]
set oxc [file join $cases oxide]
proc rdtext {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# ---- class table
t class-5v {
    lmap m {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt
            SKY130_FD_PR__NFET_G5V0D10V5} { rung::oxide_class $m }
} "5v 5v 5v 5v"
t class-1v8 {
    lmap m {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8
            sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt} { rung::oxide_class $m }
} "1v8 1v8 1v8 1v8 1v8"
t class-limits {list [rung::oxide_classes] [rung::oxide_limit 5v] [rung::oxide_limit 1v8]} "{5v 1v8} 5.5 1.95"
t class-unknown {rung::oxide_class sky130_fd_pr__nfet_03v3_nvt x1.xm3} \
    "error: oxide: MOS x1.xm3 model sky130_fd_pr__nfet_03v3_nvt is in no oxide class*"
t class-no-such {rung::oxide_limit 3v3} "error: oxide: no class '3v3'*"
# every MOS model written in the templates and benches has a class
t class-every-model-used {
    set ms {}
    foreach f [concat [glob [file join $root spice *.sp.tpl]] [glob [file join $root bench *.sp]]] {
        foreach m [regexp -all -inline -nocase {sky130_fd_pr__\w*fet_\w+} [rdtext $f]] { lappend ms [string tolower $m] }
    }
    set ms [lsort -unique $ms]
    list [expr {[llength $ms] >= 5}] [lmap m $ms {expr {[catch {rung::oxide_class $m}] ? $m : [continue]}}]
} "1 {}"

# ---- flattener
t flat-model {lindex [rung::mos_devices [rdtext [file join $cases flat.spice]]] 0 5} sky130_fd_pr__nfet_01v8
t flat-unknown-subckt {rung::mos_devices [rdtext [file join $oxc unknown_subckt.spice]]} \
    "error: flat: instance x1.x2 instantiates subckt inv_missing, which is neither defined*"
t prim-unknown-subckt {rung::prim_devices [rdtext [file join $oxc unknown_subckt.spice]] two} \
    "error: flat: instance x2 instantiates subckt inv_missing, which is neither defined*"
t prim-kit-leaves {lmap d [rung::prim_devices [rdtext [file join $oxc unknown_subckt.spice]] inv] {lrange $d 0 1}} \
    "{xm1 sky130_fd_pr__nfet_01v8} {xc1 sky130_fd_pr__cap_mim_m3_1}"
t flat-mos-nodes {rung::mos_devices "x1 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15"} \
    "error: flat: MOS instance x1 of sky130_fd_pr__nfet_01v8 has 3 nodes, want 4*"

# ---- results from a log: per class, no key for an absent class, a missing meas is an error
set map {ox0_gs {xa gs 1v8} ox0_gd {xa gd 1v8} ox1_gs {xb gs 1v8}}
t results-one-class {
    lindex [rung::oxide_results $map "ox0_gs = 1.2 at= 1e-6\nox0_gd = 1.5 at= 2e-6\nox1_gs = 1.4 at= 3e-6\n"] 0
} "ox1v8_max 1.5 ox1v8_where {{xa gd t=2e-6}}"
t results-missing {lindex [rung::oxide_results $map "ox0_gs = 1.2 at= 1e-6\n"] 1} "{oxide meas ox0_gd (xa gd) missing}"

# ---- bench/run.tcl on a real transient (kit models via the combined lib, as every bench)
proc runox {nl tag} {
    global root oxc
    set out [tests::scratch oxide]
    set rc [catch {exec tclsh [file join $root bench run.tcl] -bench ox_tran -bench_dir [file join $oxc bench] \
        -netlists [file join $oxc $nl] -out $out -tag $tag -corner tt -temp 27 -vin 1.8 2>@1} msg]
    set f [file join $out $tag ox_tran tt_27_1.8_0.res]
    set d {}
    if {[file exists $f]} {
        foreach l [split [rdtext $f] \n] {
            if {$l ne "" && [string index $l 0] ne "#"} { dict set d [lindex $l 0] [lrange $l 1 end] }
        }
    }
    return [list $rc $d $msg]
}
lassign [runox nl t] rc res msg
t run-status {list $rc [dict get $res status]} "0 ok"
t run-1v8 {
    list [format %.3f [dict get $res ox1v8_max]] [dict get $res ox1v8_where]
} "1.900 {{xpair.xn1 gb t=1.000000e-06}}"
t run-5v {
    list [format %.3f [dict get $res ox5v_max]] [dict get $res ox5v_where]
} "5.000 {{xpair.xn5 gd t=1.000000e-06}}"
t run-no-legacy-key {lsort [lmap k [dict keys $res] {expr {[string match ox* $k] ? $k : [continue]}}]} \
    "ox1v8_max ox1v8_where ox5v_max ox5v_where oxide_classes"
t run-classes {dict get $res oxide_classes} "1v8 5v"
lassign [runox nl_badmodel tb] rc res msg
t run-unknown-model {list $rc [dict get $res status]} \
    "1 {error oxide: MOS xpair.xn5 model sky130_fd_pr__nfet_03v3_nvt is in no oxide class*}"
tests::done
