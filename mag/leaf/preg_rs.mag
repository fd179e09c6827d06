magic
tech sky130A
magscale 1 2
timestamp 1797488561
<< checkpaint >>
rect -1137 -340 1599 2577
<< pwell >>
rect -53 -53 515 1501
<< psubdiff >>
rect -17 1431 79 1465
rect 383 1431 479 1465
rect -17 1369 17 1431
rect 445 1369 479 1431
rect -17 17 17 79
rect 445 17 479 79
rect -17 -17 79 17
rect 383 -17 479 17
<< psubdiffcont >>
rect 79 1431 383 1465
rect -17 79 17 1369
rect 445 79 479 1369
rect 79 -17 383 17
<< xpolycontact >>
rect 113 903 183 1335
rect 113 113 183 545
rect 279 903 349 1335
rect 279 113 349 545
<< ppolyres >>
rect 113 545 183 903
rect 279 545 349 903
<< locali >>
rect -17 1431 79 1465
rect 383 1431 479 1465
rect -17 1369 17 1431
rect 445 1369 479 1431
rect -17 -17 17 79
rect 445 -17 479 79
<< viali >>
rect 129 920 167 1317
rect 295 920 333 1317
rect 129 131 167 528
rect 295 131 333 528
rect 17 -17 79 17
rect 79 -17 383 17
rect 383 -17 445 17
<< metal1 >>
rect 123 1317 173 1329
rect 289 1317 339 1329
rect 123 920 129 1317
rect 167 920 295 1317
rect 333 920 339 1317
rect 123 908 173 920
rect 289 908 339 920
rect 123 528 173 540
rect 123 131 129 528
rect 167 131 173 528
rect 123 119 173 131
rect 289 528 339 540
rect 289 131 295 528
rect 333 131 339 528
rect 289 119 339 131
rect 5 17 457 23
rect 5 -17 17 17
rect 445 -17 457 17
rect 5 -23 457 -17
<< labels >>
rlabel metal1 134 316 162 344 0 N
port 1 nsew signal bidirectional
rlabel metal1 300 316 328 344 0 E
port 2 nsew signal bidirectional
rlabel metal1 34 -14 62 14 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_rs.tcl
<< end >>
