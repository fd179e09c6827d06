magic
tech sky130A
timestamp 1797388281
<< checkpaint >>
rect -630 -630 5830 5830
<< metal3 >>
rect 0 0 5200 5200
<< mimcap >>
rect 100 5080 5100 5100
rect 100 120 120 5080
rect 5080 120 5100 5080
rect 100 100 5100 120
<< mimcapcontact >>
rect 120 120 5080 5080
<< metal4 >>
rect 2500 5114 2700 5200
rect 86 5080 5114 5114
rect 86 120 120 5080
rect 5080 120 5114 5080
rect 86 86 5114 120
rect 2500 0 2700 86
<< mimcap2 >>
rect 100 5080 5100 5100
rect 100 120 120 5080
rect 5080 120 5100 5080
rect 100 100 5100 120
<< mimcap2contact >>
rect 120 120 5080 5080
<< metal5 >>
rect 0 5080 5200 5200
rect 0 120 120 5080
rect 5080 120 5200 5080
rect 0 0 5200 120
<< labels >>
rlabel metal4 2585 35 2615 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 CB
port 2 nsew signal bidirectional
rlabel metal5 5080 0 5200 130 0 CT
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_mimstk_50x50.tcl
<< end >>
