magic
tech sky130A
timestamp 1797386493
<< checkpaint >>
rect -630 -630 725 725
<< nwell >>
rect 0 0 95 95
<< mvnsubdiff >>
rect 33 62 62 95
rect 33 33 95 62
<< locali >>
rect 33 62 62 95
rect 33 33 95 62
<< metal1 >>
rect 33 62 62 95
rect 33 33 95 62
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_guard_ntap_corner.tcl
<< end >>
