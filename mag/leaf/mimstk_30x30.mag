magic
tech sky130A
timestamp 1797387853
<< checkpaint >>
rect -630 -630 3830 3830
<< metal3 >>
rect 0 0 3200 3200
<< mimcap >>
rect 100 3080 3100 3100
rect 100 120 120 3080
rect 3080 120 3100 3080
rect 100 100 3100 120
<< mimcapcontact >>
rect 120 120 3080 3080
<< metal4 >>
rect 1500 3114 1700 3200
rect 86 3080 3114 3114
rect 86 120 120 3080
rect 3080 120 3114 3080
rect 86 86 3114 120
rect 1500 0 1700 86
<< mimcap2 >>
rect 100 3080 3100 3100
rect 100 120 120 3080
rect 3080 120 3100 3080
rect 100 100 3100 120
<< mimcap2contact >>
rect 120 120 3080 3080
<< metal5 >>
rect 0 3080 3200 3200
rect 0 120 120 3080
rect 3080 120 3200 3080
rect 0 0 3200 120
<< labels >>
rlabel metal4 1585 35 1615 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 CB
port 2 nsew signal bidirectional
rlabel metal5 3080 0 3200 130 0 CT
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_mimstk_30x30.tcl
<< end >>
