magic
tech sky130A
timestamp 1797397357
<< checkpaint >>
rect -630 -630 1522 1522
<< metal3 >>
rect 0 0 892 892
<< mimcap >>
rect 100 772 792 792
rect 100 120 120 772
rect 772 120 792 772
rect 100 100 792 120
<< mimcapcontact >>
rect 120 120 772 772
<< metal4 >>
rect 86 772 806 806
rect 86 120 120 772
rect 772 120 806 772
rect 86 86 806 120
rect 346 0 546 86
<< labels >>
rlabel metal4 431 35 461 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 B
port 2 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_ct.tcl
<< end >>
