magic
tech sky130A
magscale 1 2
timestamp 1797488625
<< checkpaint >>
rect -1137 2104 1599 5021
<< pwell >>
rect -53 -53 515 3945
<< psubdiff >>
rect -17 3875 79 3909
rect 383 3875 479 3909
rect -17 3813 17 3875
rect 445 3813 479 3875
rect -17 17 17 79
rect 445 17 479 79
rect -17 -17 79 17
rect 383 -17 479 17
<< psubdiffcont >>
rect 79 3875 383 3909
rect -17 79 17 3813
rect 445 79 479 3813
rect 79 -17 383 17
<< xpolycontact >>
rect 113 3347 183 3779
rect 113 113 183 545
rect 279 3347 349 3779
rect 279 113 349 545
<< ppolyres >>
rect 113 545 183 3347
rect 279 545 349 3347
<< locali >>
rect -17 3875 79 3909
rect 383 3875 479 3909
rect -17 3813 17 3875
rect 445 3813 479 3875
rect -17 -17 17 79
rect 445 -17 479 79
<< viali >>
rect 129 3364 167 3761
rect 295 3364 333 3761
rect 129 131 167 528
rect 295 131 333 528
rect 17 -17 79 17
rect 79 -17 383 17
rect 383 -17 445 17
<< metal1 >>
rect 123 3761 173 3773
rect 289 3761 339 3773
rect 123 3364 129 3761
rect 167 3364 295 3761
rect 333 3364 339 3761
rect 123 3352 173 3364
rect 289 3352 339 3364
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
