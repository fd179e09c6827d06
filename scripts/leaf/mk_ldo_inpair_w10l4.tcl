# scripts/leaf/mk_ldo_inpair_w10l4.tcl -- mag/leaf/ldo_inpair_w10l4.mag (+ .spice): LDO error-amp input pair, 4 units nfet_g5v0d10v5 W10/L4 in ABBA order with a dummy at each end: devices 1..6 = dummy A B B A dummy (ldo_lib.tcl)
source [file join [file dirname [file normalize [info script]]] ldo_lib.tcl]
rung::draw_ldo_leaf ldo_inpair_w10l4 {{nfet 10 4} {nfet 10 4} {nfet 10 4} {nfet 10 4} {nfet 10 4} {nfet 10 4}}
quit -noprompt
