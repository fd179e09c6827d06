magic
tech sky130A
timestamp 1797387853
<< checkpaint >>
rect -630 -630 2830 2830
<< metal3 >>
rect 0 0 2200 2200
<< mimcap >>
rect 100 2080 2100 2100
rect 100 120 120 2080
rect 2080 120 2100 2080
rect 100 100 2100 120
<< mimcapcontact >>
rect 120 120 2080 2080
<< metal4 >>
rect 1000 2114 1200 2200
rect 86 2080 2114 2114
rect 86 120 120 2080
rect 2080 120 2114 2080
rect 86 86 2114 120
rect 1000 0 1200 86
<< mimcap2 >>
rect 100 2080 2100 2100
rect 100 120 120 2080
rect 2080 120 2100 2080
rect 100 100 2100 120
<< mimcap2contact >>
rect 120 120 2080 2080
<< metal5 >>
rect 0 2080 2200 2200
rect 0 120 120 2080
rect 2080 120 2200 2080
rect 0 0 2200 120
<< labels >>
rlabel metal4 1085 35 1115 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 CB
port 2 nsew signal bidirectional
rlabel metal5 2080 0 2200 130 0 CT
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_mimstk_20x20.tcl
<< end >>
