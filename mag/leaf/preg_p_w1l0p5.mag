magic
tech sky130A
magscale 1 2
timestamp 1797397449
<< checkpaint >>
rect -1099 1558 1485 1731
rect -1099 -1026 1606 1558
rect -1099 -1199 1485 -1026
<< nwell >>
rect -53 -53 439 585
<< pmos >>
rect 143 166 243 366
<< pdiff >>
rect 85 354 143 366
rect 85 178 97 354
rect 131 178 143 354
rect 85 166 143 178
rect 243 354 301 366
rect 243 178 255 354
rect 289 178 301 354
rect 243 166 301 178
<< pdiffc >>
rect 97 178 131 354
rect 255 178 289 354
<< nsubdiff >>
rect -17 515 79 549
rect 307 515 403 549
rect -17 453 17 515
rect 369 453 403 515
rect -17 17 17 79
rect 369 17 403 79
rect -17 -17 79 17
rect 307 -17 403 17
<< nsubdiffcont >>
rect 79 515 307 549
rect -17 79 17 453
rect 369 79 403 453
rect 79 -17 307 17
<< poly >>
rect 143 447 243 463
rect 143 413 159 447
rect 227 413 243 447
rect 143 366 243 413
rect 143 119 243 166
rect 143 85 159 119
rect 227 85 243 119
rect 143 69 243 85
<< polycont >>
rect 159 413 227 447
rect 159 85 227 119
<< locali >>
rect -17 515 79 549
rect 307 515 403 549
rect -17 453 17 515
rect 369 453 403 515
rect 143 413 159 447
rect 227 413 243 447
rect 97 354 131 370
rect 97 162 131 178
rect 255 354 289 370
rect 255 162 289 178
rect 143 85 159 119
rect 227 85 243 119
rect -17 -17 17 79
rect 369 -17 403 79
<< viali >>
rect 159 413 227 447
rect 97 178 131 354
rect 255 178 289 354
rect 159 85 227 119
rect 17 -17 79 17
rect 79 -17 307 17
rect 307 -17 369 17
<< metal1 >>
rect 161 453 225 471
rect 147 447 239 453
rect 147 413 159 447
rect 227 413 239 447
rect 147 407 239 413
rect 91 354 137 366
rect 91 178 97 354
rect 131 178 137 354
rect 91 166 137 178
rect 249 354 295 366
rect 249 178 255 354
rect 289 298 295 354
rect 289 234 346 298
rect 289 178 295 234
rect 249 166 295 178
rect 147 119 239 125
rect 147 85 159 119
rect 227 85 239 119
rect 147 79 239 85
rect 161 61 225 79
rect 5 17 381 23
rect 5 -17 17 17
rect 369 -17 381 17
rect 5 -23 381 -17
<< labels >>
rlabel metal1 100 252 128 280 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 252 328 280 0 D
port 2 nsew signal bidirectional
rlabel metal1 179 425 207 453 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_p_w1l0p5.tcl
<< end >>
