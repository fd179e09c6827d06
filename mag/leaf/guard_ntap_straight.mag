magic
tech sky130A
timestamp 1797386494
<< checkpaint >>
rect -630 -630 830 725
<< nwell >>
rect 0 0 200 95
<< mvnsubdiff >>
rect 0 56 200 62
rect 0 39 20 56
rect 180 39 200 56
rect 0 33 200 39
<< mvnsubdiffcont >>
rect 20 39 180 56
<< locali >>
rect 0 56 200 62
rect 0 39 20 56
rect 180 39 200 56
rect 0 33 200 39
<< viali >>
rect 20 39 180 56
<< metal1 >>
rect 0 56 200 62
rect 0 39 20 56
rect 180 39 200 56
rect 0 33 200 39
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_guard_ntap_straight.tcl
<< end >>
