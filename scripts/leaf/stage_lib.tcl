# scripts/leaf/stage_lib.tcl -- a pump stage leaf: rung::stage_draw (tcl/rung/pump.tcl)
# places the HV device leaves, the Deep N-well ring and the pin wiring in a scratch
# cell, which is then flattened (labels dropped) into mag/leaf/<leaf>.mag with met3
# ports, and the leaf's schematic mag/leaf/<leaf>.spice is written beside it.
#   ccvd_stage   cross-coupled stage, ports A (in) B (out) X Y (pumped nodes)
#   dkstage_m<n> Dickson diode group of n nfets, ports IN OUT
source [file join [file dirname [file normalize [info script]]] .. .. tcl rung place.tcl]
foreach f {lnet design size_pump pump} { source [file join $rung::root tcl rung $f.tcl] }

proc rung::draw_stage_leaf {leaf style {dm 1}} {
    load ${leaf}_h -force
    set ports [stage_draw $style -dm $dm]
    flatten -nolabels $leaf
    load $leaf
    cellname delete ${leaf}_h
    dict for {n p} $ports {
        lassign $p layer x y
        label_port $n $layer $x $y
    }
    select top cell
    property LEAF_SOURCE "scripts/leaf/mk_${leaf}.tcl"
    save [file join $rung::leafdir $leaf]
    set nd "sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1"
    set pd "sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=1"
    set L [list "* mag/leaf/$leaf.spice -- schematic of mag/leaf/$leaf.mag (scripts/leaf/stage_lib.tcl, rung::stage_draw)"]
    if {$style eq "xcoupled"} {
        lappend L "* cross-coupled stage (size_pump): nfets body = A (isolated p-well in Deep N-well, DNW tied to B), pfets body = B" \
            ".subckt $leaf A B X Y" "XMNx X Y A A $nd" "XMNy Y X A A $nd" "XMPx X Y B B $pd" "XMPy Y X B B $pd"
    } else {
        lappend L "* Dickson diode group (size_pump -dbody in): $dm nfets D = G = body = IN (isolated p-well, DNW tied to OUT), S = OUT" \
            ".subckt $leaf IN OUT"
        for {set k 0} {$k < $dm} {incr k} { lappend L "XMD$k IN IN OUT IN $nd" }
    }
    lappend L ".ends"
    set fh [open [file join $rung::leafdir $leaf.spice] w]; puts $fh [join $L \n]; close $fh
    puts "wrote [file join $rung::leafdir $leaf].mag"
}
