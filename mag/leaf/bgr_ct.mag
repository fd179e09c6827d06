magic
tech sky130A
magscale 1 2
timestamp 1797397365
<< checkpaint >>
rect -1260 -1260 5950 5950
<< metal3 >>
rect 0 0 4690 4690
<< mimcap >>
rect 200 4450 4490 4490
rect 200 240 240 4450
rect 4450 240 4490 4450
rect 200 200 4490 240
<< mimcapcontact >>
rect 240 240 4450 4450
<< metal4 >>
rect 172 4450 4518 4518
rect 172 240 240 4450
rect 4450 240 4518 4450
rect 172 172 4518 240
rect 2145 0 2545 172
<< labels >>
rlabel metal4 2315 70 2375 130 0 T
port 1 nsew signal bidirectional
rlabel metal3 70 70 130 130 0 CB
port 2 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_ct.tcl
<< end >>
