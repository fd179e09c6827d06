# tests/cases/layout2/mk_faults2.tcl -- planted faults of milestone 2 (tclsh):
#   build/faults_layout2/dnw_demo_noband.mag : dnw_demo without the parent
#       n-well band over the Deep N-well edge (only the 0.95 um n-guard
#       n-well is left): nwell.5a/7 must fail in Magic drc(full)
#   build/faults_layout2/clkdrv_demo_badnet.spice : reference of clkdrv_demo
#       with unit U1's OUT declared on IN: LVS must fail
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set out [file join $root build faults_layout2]
file mkdir $out
proc rd {f} { if {![file readable $f]} { puts stderr "mk_faults2: no $f"; exit 2 }; set h [open $f]; set t [read $h]; close $h; return $t }
proc wr {f t} { set h [open $f w]; puts -nonewline $h $t; close $h; puts "wrote $f" }
set t [rd [file join $root build layout2 dnw_demo.mag]]
set o {}; set skip 0; set n 0
foreach l [split $t \n] {
    if {[regexp {^<< (\S+) >>} $l -> s]} { set skip [expr {$s eq "nwell"}] }
    if {$skip && [string match rect* $l]} { incr n; continue }
    lappend o $l
}
if {!$n} { puts stderr "mk_faults2: dnw_demo.mag has no parent nwell"; exit 2 }
wr [file join $out dnw_demo_noband.mag] [join $o \n]
set t [rd [file join $root build spice_layout clkdrv_demo.spice]]
if {![regsub -line {^XU1 IN OUT } $t {XU1 IN IN } t]} { puts stderr "mk_faults2: no XU1 line"; exit 2 }
wr [file join $out clkdrv_demo_badnet.spice] $t
