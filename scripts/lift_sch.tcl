#!/usr/bin/env tclsh
# scripts/lift_sch.tcl -- flat-LVS schematic of the top block `lift`:
# build/spice/lift.spice (spice/lift.sp.tpl rendered by `make netlist`) plus
# the six block subckts as laid out, each from its own schematic script
# (they add the layout dummies and write the extracted class names):
#   pump_xcoupled  scripts/pump_sch.tcl   (options of rung::pump in scripts/build.tcl)
#   ldo            scripts/ldo_sch.tcl    (options of rung::ldo in scripts/build.tcl)
#   bgr            scripts/bgr_sch.tcl
#   pumpreg        scripts/preg_sch.tcl
#   clkdrv         scripts/clk_sch.tcl
#   vpres          build/spice/vpres.spice (MiM only, as rendered)
#   tclsh scripts/lift_sch.tcl -out build/top_layout/lift_sch.spice
# Then: make lvs CELL=lift FLAT=1 REF=build/top_layout/lift_sch.spice REFCELL=lift
# Subckt lift, ports vin clk vout vss. A subckt defined twice must be identical.
set root [file dirname [file dirname [file normalize [info script]]]]
set out ""
foreach {k v} $argv {
    if {$k eq "-out"} { set out $v } else { puts stderr "lift_sch.tcl: unknown option '$k' (known: -out)"; exit 2 }
}
if {$out eq ""} { puts stderr "lift_sch.tcl: give -out <file>"; exit 2 }
set top [file join $root build spice lift.spice]
if {![file readable $top]} { puts stderr "lift_sch.tcl: no $top (run make netlist)"; exit 2 }

# the block options as scripts/build.tcl calls them (so a retuned call is followed)
set fh [open [file join $root scripts build.tcl]]; set bt [read $fh]; close $fh
proc callopts {bt re def} {
    if {[regexp $re $bt -> o]} { return [string trim $o] }
    return $def
}
set pump_o [callopts $bt {rung::pump cp5 ([^\}\n]*)\}} {-stages 5 -style xcoupled -cap_um 40x40 -clk twophase}]
set ldo_o  [callopts $bt {rung::ldo ldo45 ([^\}\n]*)\}} {-pass_fingers 16 -cc_um 20x20}]

set tmp [file join $root build top_layout]
file mkdir $tmp
set parts {}
foreach {s opts} [list pump $pump_o ldo $ldo_o bgr {} preg {} clk {}] {
    set f [file join $tmp blk_${s}_sch.spice]
    if {[catch {exec tclsh [file join $root scripts ${s}_sch.tcl] -out $f {*}$opts} err]} {
        puts stderr "lift_sch.tcl: scripts/${s}_sch.tcl failed: $err"; exit 1
    }
    lappend parts $f
}
# vpres (MiM only, no layout dummies): its rendered schematic as it is
lappend parts [file join $root build spice vpres.spice]
set seen {}
set body {}
foreach f $parts {
    set fh [open $f]; set txt [read $fh]; close $fh
    set txt [regsub -all {\n\+} $txt " "]
    set cur ""; set sub {}
    foreach l [split $txt \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} { set sub [list $l]; continue }
        if {$cur eq ""} {
            # anything outside a subckt other than comments would be lost: refuse
            if {[string trim $l] ne "" && ![regexp {^\s*\*} $l] && ![regexp -nocase {^\.end\s*$} $l]} {
                puts stderr "lift_sch.tcl: $f: line outside .subckt: $l"; exit 1
            }
            continue
        }
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        lappend sub $l
        if {[regexp -nocase {^\.ends} $l]} {
            set b [join $sub \n]
            if {[dict exists $seen $cur]} {
                if {[dict get $seen $cur] ne $b} { puts stderr "lift_sch.tcl: subckt $cur differs between block schematics"; exit 1 }
            } else {
                dict set seen $cur $b
                lappend body "* from [file tail $f]" $b ""
            }
            set cur ""
        }
    }
}
foreach need {pump_xcoupled ldo bgr pumpreg clkdrv vpres} {
    if {![dict exists $seen $need]} { puts stderr "lift_sch.tcl: no subckt $need in the block schematics"; exit 1 }
}
set fh [open $top]; set tt [read $fh]; close $fh
if {![regexp -line {^\.subckt lift vin clk vout vss\s*$} $tt]} { puts stderr "lift_sch.tcl: $top: no '.subckt lift vin clk vout vss'"; exit 1 }
file mkdir [file dirname [file normalize $out]]
set fh [open $out w]
puts $fh "* lift flat-LVS schematic: build/spice/lift.spice + block subckts as laid out (scripts/lift_sch.tcl)"
puts $fh "* pump: $pump_o ; ldo: $ldo_o"
puts $fh [join $body \n]
puts $fh $tt
close $fh
puts "lift_sch: $out"
