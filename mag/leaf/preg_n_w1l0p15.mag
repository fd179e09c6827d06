magic
tech sky130A
magscale 1 2
timestamp 1797397446
<< checkpaint >>
rect -1134 1549 1450 1713
rect -1134 -1035 1606 1549
rect -1134 -1199 1450 -1035
<< pwell >>
rect -53 -53 369 567
<< nmos >>
rect 143 157 173 357
<< ndiff >>
rect 85 345 143 357
rect 85 169 97 345
rect 131 169 143 345
rect 85 157 143 169
rect 173 345 231 357
rect 173 169 185 345
rect 219 169 231 345
rect 173 157 231 169
<< ndiffc >>
rect 97 169 131 345
rect 185 169 219 345
<< psubdiff >>
rect -17 497 79 531
rect 237 497 333 531
rect -17 435 17 497
rect 299 435 333 497
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< psubdiffcont >>
rect 79 497 237 531
rect -17 79 17 435
rect 299 79 333 435
rect 79 -17 237 17
<< poly >>
rect 125 429 191 445
rect 125 395 141 429
rect 175 395 191 429
rect 125 379 191 395
rect 143 357 173 379
rect 143 135 173 157
rect 125 119 191 135
rect 125 85 141 119
rect 175 85 191 119
rect 125 69 191 85
<< polycont >>
rect 141 395 175 429
rect 141 85 175 119
<< locali >>
rect -17 497 79 531
rect 237 497 333 531
rect -17 435 17 497
rect 299 435 333 497
rect 125 395 141 429
rect 175 395 191 429
rect 97 345 131 361
rect 97 153 131 169
rect 185 345 219 361
rect 185 153 219 169
rect 125 85 141 119
rect 175 85 191 119
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 141 395 175 429
rect 97 169 131 345
rect 185 169 219 345
rect 141 85 175 119
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 126 429 190 453
rect 126 395 141 429
rect 175 395 190 429
rect 126 389 190 395
rect 91 345 137 357
rect 91 169 97 345
rect 131 169 137 345
rect 91 157 137 169
rect 179 345 225 357
rect 179 169 185 345
rect 219 289 225 345
rect 219 225 346 289
rect 219 169 225 225
rect 179 157 225 169
rect 126 119 190 125
rect 126 85 141 119
rect 175 85 190 119
rect 126 61 190 85
rect 5 17 311 23
rect 5 -17 17 17
rect 299 -17 311 17
rect 5 -23 311 -17
<< labels >>
rlabel metal1 100 243 128 271 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 243 328 271 0 D
port 2 nsew signal bidirectional
rlabel metal1 144 407 172 435 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w1l0p15.tcl
<< end >>
