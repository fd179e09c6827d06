magic
tech sky130A
magscale 1 2
timestamp 1797397364
<< checkpaint >>
rect -1260 -1260 21630 21630
<< metal3 >>
rect 0 0 20370 20370
<< mimcap >>
rect 200 20130 20170 20170
rect 200 240 240 20130
rect 20130 240 20170 20130
rect 200 200 20170 240
<< mimcapcontact >>
rect 240 240 20130 20130
<< metal4 >>
rect 172 20130 20198 20198
rect 172 240 240 20130
rect 20130 240 20198 20130
rect 172 172 20198 240
rect 9985 0 10385 172
<< mimcap2 >>
rect 200 20130 20170 20170
rect 200 240 240 20130
rect 20130 240 20170 20130
rect 200 200 20170 240
<< mimcap2contact >>
rect 240 240 20130 20130
<< metal5 >>
rect 0 20130 20370 20370
rect 0 240 240 20130
rect 20130 240 20370 20130
rect 0 0 20370 240
<< labels >>
rlabel metal4 10155 70 10215 130 0 T
port 1 nsew signal bidirectional
rlabel metal3 70 70 130 130 0 CB
port 2 nsew signal bidirectional
rlabel metal5 20130 0 20370 260 0 CT
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_cf.tcl
<< end >>
