magic
tech sky130A
timestamp 1797483756
<< checkpaint >>
rect -630 -630 6292 6292
<< metal3 >>
rect 0 0 5662 5662
<< mimcap >>
rect 100 5542 5562 5562
rect 100 120 120 5542
rect 5542 120 5562 5542
rect 100 100 5562 120
<< mimcapcontact >>
rect 120 120 5542 5542
<< metal4 >>
rect 86 5542 5576 5576
rect 86 120 120 5542
rect 5542 120 5576 5542
rect 86 86 5576 120
rect 2731 0 2931 86
<< labels >>
rlabel metal4 2816 35 2846 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 B
port 2 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_cc.tcl
<< end >>
