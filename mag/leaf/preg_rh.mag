magic
tech sky130A
magscale 1 2
timestamp 1797397400
<< pwell >>
rect -53 -53 349 1891
<< psubdiff >>
rect -17 1821 79 1855
rect 217 1821 313 1855
rect -17 1759 17 1821
rect 279 1759 313 1821
rect -17 17 17 79
rect 279 17 313 79
rect -17 -17 79 17
rect 217 -17 313 17
<< psubdiffcont >>
rect 79 1821 217 1855
rect -17 79 17 1759
rect 279 79 313 1759
rect 79 -17 217 17
<< xpolycontact >>
rect 113 1293 183 1725
rect 113 113 183 545
<< ppolyres >>
rect 113 545 183 1293
<< locali >>
rect -17 1821 79 1855
rect 217 1821 313 1855
rect -17 1759 17 1821
rect 279 1759 313 1821
rect -17 -17 17 79
rect 279 -17 313 79
<< viali >>
rect 129 1310 167 1707
rect 129 131 167 528
rect 17 -17 79 17
rect 79 -17 217 17
rect 217 -17 279 17
<< metal1 >>
rect 123 1707 173 1719
rect 123 1310 129 1707
rect 167 1310 173 1707
rect 123 1298 173 1310
rect 123 528 173 540
rect 123 131 129 528
rect 167 131 173 528
rect 123 119 173 131
rect 5 17 291 23
rect 5 -17 17 17
rect 279 -17 291 17
rect 5 -23 291 -17
<< labels >>
rlabel metal1 134 316 162 344 0 N
port 1 nsew signal bidirectional
rlabel metal1 134 1495 162 1523 0 P
port 2 nsew signal bidirectional
rlabel metal1 34 -14 62 14 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_rh.tcl
<< end >>
