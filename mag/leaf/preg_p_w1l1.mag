magic
tech sky130A
magscale 1 2
timestamp 1797397450
<< checkpaint >>
rect -1049 -1199 1535 1731
<< nwell >>
rect -53 -53 539 585
<< pmos >>
rect 143 166 343 366
<< pdiff >>
rect 85 354 143 366
rect 85 178 97 354
rect 131 178 143 354
rect 85 166 143 178
rect 343 354 401 366
rect 343 178 355 354
rect 389 178 401 354
rect 343 166 401 178
<< pdiffc >>
rect 97 178 131 354
rect 355 178 389 354
<< nsubdiff >>
rect -17 515 79 549
rect 407 515 503 549
rect -17 453 17 515
rect 469 453 503 515
rect -17 17 17 79
rect 469 17 503 79
rect -17 -17 79 17
rect 407 -17 503 17
<< nsubdiffcont >>
rect 79 515 407 549
rect -17 79 17 453
rect 469 79 503 453
rect 79 -17 407 17
<< poly >>
rect 143 447 343 463
rect 143 413 159 447
rect 327 413 343 447
rect 143 366 343 413
rect 143 119 343 166
rect 143 85 159 119
rect 327 85 343 119
rect 143 69 343 85
<< polycont >>
rect 159 413 327 447
rect 159 85 327 119
<< locali >>
rect -17 515 79 549
rect 407 515 503 549
rect -17 453 17 515
rect 469 453 503 515
rect 143 413 159 447
rect 327 413 343 447
rect 97 354 131 370
rect 97 162 131 178
rect 355 354 389 370
rect 355 162 389 178
rect 143 85 159 119
rect 327 85 343 119
rect -17 -17 17 79
rect 469 -17 503 79
<< viali >>
rect 159 413 327 447
rect 97 178 131 354
rect 355 178 389 354
rect 159 85 327 119
rect 17 -17 79 17
rect 79 -17 407 17
rect 407 -17 469 17
<< metal1 >>
rect 211 453 275 471
rect 147 447 339 453
rect 147 413 159 447
rect 327 413 339 447
rect 147 407 339 413
rect 91 354 137 366
rect 91 178 97 354
rect 131 178 137 354
rect 91 166 137 178
rect 349 354 395 366
rect 349 178 355 354
rect 389 178 395 354
rect 349 166 395 178
rect 147 119 339 125
rect 147 85 159 119
rect 327 85 339 119
rect 147 79 339 85
rect 211 61 275 79
rect 5 17 481 23
rect 5 -17 17 17
rect 469 -17 481 17
rect 5 -23 481 -17
<< labels >>
rlabel metal1 100 252 128 280 0 S
port 1 nsew signal bidirectional
rlabel metal1 358 252 386 280 0 D
port 2 nsew signal bidirectional
rlabel metal1 229 425 257 453 0 G
port 3 nsew signal bidirectional
rlabel metal1 229 -14 257 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_p_w1l1.tcl
<< end >>
