# tests/cases/layout/place_args.tcl -- argument checks of tcl/rung/place.tcl
# and rules.tcl: each bad call must raise an error that says what and where.
# Run in Magic from build/layout_test; exits 1 on any failed expectation.
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl rung place.tcl]
load place_args_scratch -force
set fails 0
proc t {name script pat} {
    global fails
    set rc [catch {uplevel #0 $script} res]
    if {!$rc || ![string match $pat $res]} { incr fails; puts "FAIL $name: rc $rc '$res'" } else { puts "ok   $name" }
}
t rule-unknown  {rung::rule met9_w}                                   "rung::rule: no rule 'met9_w'*"
t leaf-missing  {rung::place_leaf nosuchleaf 0 0}                     "place_leaf: no leaf 'nosuchleaf'*"
t leaf-orient   {rung::place_leaf hvnfet_w10l0p5 0 0 -orient 45}      "place_leaf hvnfet_w10l0p5: -orient '45'*"
t leaf-mirror   {rung::place_leaf hvnfet_w10l0p5 0 0 -mirror x}       "place_leaf hvnfet_w10l0p5: -mirror 'x'*"
t leaf-offgrid  {rung::place_leaf hvnfet_w10l0p5 0.0012 0}            "place_leaf hvnfet_w10l0p5: x 0.0012 um is off the*"
t leaf-option   {rung::place_leaf hvnfet_w10l0p5 0 0 -rot 90}         "place_leaf: unknown option '-rot'*"
t wire-layer    {rung::wire poly {0 0 1 0}}                           "wire: layer 'poly' not routable*"
t wire-narrow   {rung::wire metal1 {0 0 1 0} -width 0.1}              "wire metal1: width 0.1 um below met1_w*"
t wire-diag     {rung::wire metal1 {0 0 1 1}}                         "wire metal1: segment 1 (0,0)-(1,1) is not horizontal*"
t wire-points   {rung::wire metal1 {0 0}}                             "wire metal1: need x y pairs*"
t port-nopaint  {rung::label_port X metal2 50 50}                     "label_port X: no metal2 paint at (50,50)*"
t ring-kind     {rung::guard_ring -kind q -bbox {0 0 1 1}}            "guard_ring: -kind 'q'*"
t ring-bbox     {rung::guard_ring -kind p -bbox {0 0 1}}              "guard_ring: -bbox needs*"
t ring-empty    {rung::guard_ring -kind p -bbox {0 0 0 1}}            "guard_ring: empty -bbox*"
t pin-missing   {rung::pin_xy hvnfet_w10l0p5 Q 0 0}                   "pin_xy: leaf 'hvnfet_w10l0p5' has no port 'Q'*"
puts "place_args: $fails failed"
exit [expr {$fails > 0}]
