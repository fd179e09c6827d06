magic
tech sky130A
magscale 1 2
timestamp 1797388462
<< pwell >>
rect 0 0 532 13524
<< psubdiff >>
rect 36 13454 132 13488
rect 400 13454 496 13488
rect 36 13392 70 13454
rect 462 13392 496 13454
rect 36 70 70 132
rect 462 70 496 132
rect 36 36 132 70
rect 400 36 496 70
<< psubdiffcont >>
rect 132 13454 400 13488
rect 36 132 70 13392
rect 462 132 496 13392
rect 132 36 400 70
<< xpolycontact >>
rect 166 12926 366 13358
rect 166 166 366 598
<< ppolyres >>
rect 166 598 366 12926
<< locali >>
rect 36 13454 132 13488
rect 400 13454 496 13488
rect 36 13392 70 13454
rect 462 13392 496 13454
rect 36 36 70 132
rect 462 36 496 132
<< viali >>
rect 182 12943 350 13340
rect 182 184 350 581
rect 70 36 132 70
rect 132 36 400 70
rect 400 36 462 70
<< metal1 >>
rect 176 13340 356 13352
rect 176 12943 182 13340
rect 350 12943 356 13340
rect 176 12931 356 12943
rect 176 581 356 593
rect 176 184 182 581
rect 350 184 356 581
rect 176 172 356 184
rect 58 70 474 76
rect 58 36 70 70
rect 462 36 474 70
rect 58 30 474 36
<< labels >>
rlabel metal1 252 369 280 397 0 N
port 1 nsew signal bidirectional
rlabel metal1 252 13128 280 13156 0 P
port 2 nsew signal bidirectional
rlabel metal1 87 39 115 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_rd_hpw1l61p8.tcl
<< end >>
