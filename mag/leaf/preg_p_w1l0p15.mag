magic
tech sky130A
magscale 1 2
timestamp 1797397449
<< checkpaint >>
rect -1134 1558 1450 1731
rect -1134 -1026 1606 1558
rect -1134 -1199 1450 -1026
<< nwell >>
rect -53 -53 369 585
<< pmos >>
rect 143 166 173 366
<< pdiff >>
rect 85 354 143 366
rect 85 178 97 354
rect 131 178 143 354
rect 85 166 143 178
rect 173 354 231 366
rect 173 178 185 354
rect 219 178 231 354
rect 173 166 231 178
<< pdiffc >>
rect 97 178 131 354
rect 185 178 219 354
<< nsubdiff >>
rect -17 515 79 549
rect 237 515 333 549
rect -17 453 17 515
rect 299 453 333 515
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< nsubdiffcont >>
rect 79 515 237 549
rect -17 79 17 453
rect 299 79 333 453
rect 79 -17 237 17
<< poly >>
rect 125 447 191 463
rect 125 413 141 447
rect 175 413 191 447
rect 125 397 191 413
rect 143 366 173 397
rect 143 135 173 166
rect 125 119 191 135
rect 125 85 141 119
rect 175 85 191 119
rect 125 69 191 85
<< polycont >>
rect 141 413 175 447
rect 141 85 175 119
<< locali >>
rect -17 515 79 549
rect 237 515 333 549
rect -17 453 17 515
rect 299 453 333 515
rect 125 413 141 447
rect 175 413 191 447
rect 97 354 131 370
rect 97 162 131 178
rect 185 354 219 370
rect 185 162 219 178
rect 125 85 141 119
rect 175 85 191 119
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 141 413 175 447
rect 97 178 131 354
rect 185 178 219 354
rect 141 85 175 119
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 126 447 190 471
rect 126 413 141 447
rect 175 413 190 447
rect 126 407 190 413
rect 91 354 137 366
rect 91 178 97 354
rect 131 178 137 354
rect 91 166 137 178
rect 179 354 225 366
rect 179 178 185 354
rect 219 298 225 354
rect 219 234 346 298
rect 219 178 225 234
rect 179 166 225 178
rect 126 119 190 125
rect 126 85 141 119
rect 175 85 190 119
rect 126 61 190 85
rect 5 17 311 23
rect 5 -17 17 17
rect 299 -17 311 17
rect 5 -23 311 -17
<< labels >>
rlabel metal1 100 252 128 280 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 252 328 280 0 D
port 2 nsew signal bidirectional
rlabel metal1 144 425 172 453 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_p_w1l0p15.tcl
<< end >>
