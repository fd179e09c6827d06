magic
tech sky130A
timestamp 1797386495
<< checkpaint >>
rect -630 -630 830 659
<< mvpsubdiff >>
rect 0 23 200 29
rect 0 6 20 23
rect 180 6 200 23
rect 0 0 200 6
<< mvpsubdiffcont >>
rect 20 6 180 23
<< locali >>
rect 0 23 200 29
rect 0 6 20 23
rect 180 6 200 23
rect 0 0 200 6
<< viali >>
rect 20 6 180 23
<< metal1 >>
rect 0 23 200 29
rect 0 6 20 23
rect 180 6 200 23
rect 0 0 200 6
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_guard_ptap_straight.tcl
<< end >>
