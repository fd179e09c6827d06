magic
tech sky130A
magscale 1 2
timestamp 1797482428
<< checkpaint >>
rect -1137 3516 1599 6433
<< pwell >>
rect -53 -53 515 5357
<< psubdiff >>
rect -17 5287 79 5321
rect 383 5287 479 5321
rect -17 5225 17 5287
rect 445 5225 479 5287
rect -17 17 17 79
rect 445 17 479 79
rect -17 -17 79 17
rect 383 -17 479 17
<< psubdiffcont >>
rect 79 5287 383 5321
rect -17 79 17 5225
rect 445 79 479 5225
rect 79 -17 383 17
<< xpolycontact >>
rect 113 4759 183 5191
rect 113 113 183 545
rect 279 4759 349 5191
rect 279 113 349 545
<< ppolyres >>
rect 113 545 183 4759
rect 279 545 349 4759
<< locali >>
rect -17 5287 79 5321
rect 383 5287 479 5321
rect -17 5225 17 5287
rect 445 5225 479 5287
rect -17 -17 17 79
rect 445 -17 479 79
<< viali >>
rect 129 4776 167 5173
rect 295 4776 333 5173
rect 129 131 167 528
rect 295 131 333 528
rect 17 -17 79 17
rect 79 -17 383 17
rect 383 -17 445 17
<< metal1 >>
rect 123 5173 173 5185
rect 289 5173 339 5185
rect 123 4776 129 5173
rect 167 4776 295 5173
rect 333 4776 339 5173
rect 123 4764 173 4776
rect 289 4764 339 4776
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
string LEAF_SOURCE scripts/leaf/mk_preg_rz.tcl
<< end >>
