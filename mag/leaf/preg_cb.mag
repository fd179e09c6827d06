magic
tech sky130A
timestamp 1797397356
<< checkpaint >>
rect -630 -630 2050 2050
<< metal3 >>
rect 0 0 1420 1420
<< mimcap >>
rect 100 1300 1320 1320
rect 100 120 120 1300
rect 1300 120 1320 1300
rect 100 100 1320 120
<< mimcapcontact >>
rect 120 120 1300 1300
<< metal4 >>
rect 86 1300 1334 1334
rect 86 120 120 1300
rect 1300 120 1334 1300
rect 86 86 1334 120
rect 610 0 810 86
<< labels >>
rlabel metal4 695 35 725 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 B
port 2 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_cb.tcl
<< end >>
