magic
tech sky130A
magscale 1 2
timestamp 1797397447
<< checkpaint >>
rect -1099 1649 1485 1913
rect -1099 -935 1606 1649
rect -1099 -1199 1485 -935
<< pwell >>
rect -53 -53 439 767
<< nmos >>
rect 143 157 243 557
<< ndiff >>
rect 85 545 143 557
rect 85 169 97 545
rect 131 169 143 545
rect 85 157 143 169
rect 243 545 301 557
rect 243 169 255 545
rect 289 169 301 545
rect 243 157 301 169
<< ndiffc >>
rect 97 169 131 545
rect 255 169 289 545
<< psubdiff >>
rect -17 697 79 731
rect 307 697 403 731
rect -17 635 17 697
rect 369 635 403 697
rect -17 17 17 79
rect 369 17 403 79
rect -17 -17 79 17
rect 307 -17 403 17
<< psubdiffcont >>
rect 79 697 307 731
rect -17 79 17 635
rect 369 79 403 635
rect 79 -17 307 17
<< poly >>
rect 143 629 243 645
rect 143 595 159 629
rect 227 595 243 629
rect 143 557 243 595
rect 143 119 243 157
rect 143 85 159 119
rect 227 85 243 119
rect 143 69 243 85
<< polycont >>
rect 159 595 227 629
rect 159 85 227 119
<< locali >>
rect -17 697 79 731
rect 307 697 403 731
rect -17 635 17 697
rect 369 635 403 697
rect 143 595 159 629
rect 227 595 243 629
rect 97 545 131 561
rect 97 153 131 169
rect 255 545 289 561
rect 255 153 289 169
rect 143 85 159 119
rect 227 85 243 119
rect -17 -17 17 79
rect 369 -17 403 79
<< viali >>
rect 159 595 227 629
rect 97 169 131 545
rect 255 169 289 545
rect 159 85 227 119
rect 17 -17 79 17
rect 79 -17 307 17
rect 307 -17 369 17
<< metal1 >>
rect 161 635 225 653
rect 147 629 239 635
rect 147 595 159 629
rect 227 595 239 629
rect 147 589 239 595
rect 91 545 137 557
rect 91 169 97 545
rect 131 169 137 545
rect 91 157 137 169
rect 249 545 295 557
rect 249 169 255 545
rect 289 389 295 545
rect 289 325 346 389
rect 289 169 295 325
rect 249 157 295 169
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
rlabel metal1 100 343 128 371 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 343 328 371 0 D
port 2 nsew signal bidirectional
rlabel metal1 179 607 207 635 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w2l0p5.tcl
<< end >>
