magic
tech sky130A
timestamp 1797387854
<< checkpaint >>
rect -630 -630 4830 4830
<< metal3 >>
rect 0 0 4200 4200
<< mimcap >>
rect 100 4080 4100 4100
rect 100 120 120 4080
rect 4080 120 4100 4080
rect 100 100 4100 120
<< mimcapcontact >>
rect 120 120 4080 4080
<< metal4 >>
rect 2000 4114 2200 4200
rect 86 4080 4114 4114
rect 86 120 120 4080
rect 4080 120 4114 4080
rect 86 86 4114 120
rect 2000 0 2200 86
<< mimcap2 >>
rect 100 4080 4100 4100
rect 100 120 120 4080
rect 4080 120 4100 4080
rect 100 100 4100 120
<< mimcap2contact >>
rect 120 120 4080 4080
<< metal5 >>
rect 0 4080 4200 4200
rect 0 120 120 4080
rect 4080 120 4200 4080
rect 0 0 4200 120
<< labels >>
rlabel metal4 2085 35 2115 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 CB
port 2 nsew signal bidirectional
rlabel metal5 4080 0 4200 130 0 CT
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_mimstk_40x40.tcl
<< end >>
