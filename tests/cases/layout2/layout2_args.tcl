# tests/cases/layout2/layout2_args.tcl -- argument checks of the milestone-2
# procs (rung::via, dnw_ring, inst, lnet_write, lnet_leaf, lrc_guard): each
# bad call must raise an error that says what and where. Nothing is drawn
# by a failing call. Run in Magic from build/layout2; exit 1 on any miss.
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
source [file join $rung::root tcl rung lnet.tcl]
source [file join $rung::root tcl rung lrc.tcl]
file delete -force layout2_args_scratch.mag
load layout2_args_scratch -force
set fails 0
proc t {name script pat} {
    global fails
    set rc [catch {uplevel #0 $script} res]
    if {!$rc || ![string match $pat $res]} { incr fails; puts "FAIL $name: rc $rc '$res'" } else { puts "ok   $name" }
}
set ring [file join $rung::root build layout_test ring_demo.mag]
t via-layer     {rung::via poly metal1 0 0}                              "via poly-metal1 at (0,0): layer 'poly' not in*"
t via-same      {rung::via metal2 metal2 0 0}                            "via metal2-metal2 at (0,0): both ends on metal2"
t via-offgrid   {rung::via metal1 metal2 0.0012 0}                       "via metal1-metal2 at (0.0012,0): x 0.0012 um is off the*"
t via-option    {rung::via metal1 metal2 0 0 -cols 2}                    "via metal1-metal2 at (0,0): unknown option '-cols'*"
t dnw-bbox      {rung::dnw_ring -bbox {0 0 1}}                           "dnw_ring: -bbox needs*"
t dnw-empty     {rung::dnw_ring -bbox {0 0 0 5}}                         "dnw_ring: empty -bbox*"
t inst-nospice  {rung::inst nosuchleaf 0 0 -nets {}}                     "lnet_leaf: leaf 'nosuchleaf' has no schematic*"
t inst-missing  {rung::inst hvnfet_w10l0p5 0 0 -name M1 -nets {D D G G S S}} "inst hvnfet_w10l0p5 M1 at (0,0): no net for port(s) B"
t inst-port     {rung::inst hvnfet_w10l0p5 0 0 -nets {D D G G S S B B Q Q}} "inst hvnfet_w10l0p5 at (0,0): leaf has no port 'Q'*"
t inst-twice    {rung::inst hvnfet_w10l0p5 0 0 -nets {D D D X G G S S B B}} "inst hvnfet_w10l0p5 at (0,0): port 'D' given twice*"
t inst-netname  {rung::inst hvnfet_w10l0p5 0 0 -nets {D 1x G G S S B B}} "inst hvnfet_w10l0p5 at (0,0): bad net name '1x'*"
t inst-odd      {rung::inst hvnfet_w10l0p5 0 0 -nets {D}}                "inst hvnfet_w10l0p5 at (0,0): -nets needs*"
t lnet-empty    {rung::lnet_write nocell}                                "lnet_write nocell: no instances recorded*"
rung::lnet_add t1 M1 hvnfet_w10l0p5 {D D G G S S B B}
t lnet-port     {rung::lnet_write t1 -ports {D ZZ}}                      "lnet_write t1: port 'ZZ' is connected to no instance"
t lnet-dupname  {rung::inst hvnfet_w10l0p5 0 0 -name M1 -nets {D D G G S S B B}; rung::inst hvnfet_w10l0p5 20 0 -name M1 -nets {D D G G S S B B}} "inst hvnfet_w10l0p5 M1 at (20,0): instance name 'M1' already used*"
t lrc-kind      {rung::lrc_guard $ring -block M1 -kind q}                "lrc_guard: -kind 'q' must be p or n"
t lrc-noblock   {rung::lrc_guard $ring -block NOPE*}                     "lrc_guard: no instance matching 'NOPE\*' in*"
t lrc-file      {rung::lrc_guard /nonexistent.mag -block M1}             "lrc: cannot read /nonexistent.mag"
puts "layout2_args: $fails failed"
exit [expr {$fails > 0}]
