magic
tech sky130A
timestamp 1797386494
<< checkpaint >>
rect -630 -630 659 659
<< mvpsubdiff >>
rect 0 0 29 29
<< locali >>
rect 0 0 29 29
<< metal1 >>
rect 0 0 29 29
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_guard_ptap_corner.tcl
<< end >>
