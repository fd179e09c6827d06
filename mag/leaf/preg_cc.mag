magic
tech sky130A
timestamp 1797488625
<< checkpaint >>
rect -630 -630 8300 6830
<< metal3 >>
rect 0 0 7670 6200
<< mimcap >>
rect 100 6080 7570 6100
rect 100 120 120 6080
rect 7550 120 7570 6080
rect 100 100 7570 120
<< mimcapcontact >>
rect 120 120 7550 6080
<< metal4 >>
rect 86 6080 7584 6114
rect 86 120 120 6080
rect 7550 120 7584 6080
rect 86 86 7584 120
rect 3735 0 3935 86
<< labels >>
rlabel metal4 3820 35 3850 65 0 T
port 1 nsew signal bidirectional
rlabel metal3 35 35 65 65 0 B
port 2 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_cc.tcl
<< end >>
