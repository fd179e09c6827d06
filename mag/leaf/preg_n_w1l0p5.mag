magic
tech sky130A
magscale 1 2
timestamp 1797397446
<< checkpaint >>
rect -1099 1549 1485 1713
rect -1099 -1035 1606 1549
rect -1099 -1199 1485 -1035
<< pwell >>
rect -53 -53 439 567
<< nmos >>
rect 143 157 243 357
<< ndiff >>
rect 85 345 143 357
rect 85 169 97 345
rect 131 169 143 345
rect 85 157 143 169
rect 243 345 301 357
rect 243 169 255 345
rect 289 169 301 345
rect 243 157 301 169
<< ndiffc >>
rect 97 169 131 345
rect 255 169 289 345
<< psubdiff >>
rect -17 497 79 531
rect 307 497 403 531
rect -17 435 17 497
rect 369 435 403 497
rect -17 17 17 79
rect 369 17 403 79
rect -17 -17 79 17
rect 307 -17 403 17
<< psubdiffcont >>
rect 79 497 307 531
rect -17 79 17 435
rect 369 79 403 435
rect 79 -17 307 17
<< poly >>
rect 143 429 243 445
rect 143 395 159 429
rect 227 395 243 429
rect 143 357 243 395
rect 143 119 243 157
rect 143 85 159 119
rect 227 85 243 119
rect 143 69 243 85
<< polycont >>
rect 159 395 227 429
rect 159 85 227 119
<< locali >>
rect -17 497 79 531
rect 307 497 403 531
rect -17 435 17 497
rect 369 435 403 497
rect 143 395 159 429
rect 227 395 243 429
rect 97 345 131 361
rect 97 153 131 169
rect 255 345 289 361
rect 255 153 289 169
rect 143 85 159 119
rect 227 85 243 119
rect -17 -17 17 79
rect 369 -17 403 79
<< viali >>
rect 159 395 227 429
rect 97 169 131 345
rect 255 169 289 345
rect 159 85 227 119
rect 17 -17 79 17
rect 79 -17 307 17
rect 307 -17 369 17
<< metal1 >>
rect 161 435 225 453
rect 147 429 239 435
rect 147 395 159 429
rect 227 395 239 429
rect 147 389 239 395
rect 91 345 137 357
rect 91 169 97 345
rect 131 169 137 345
rect 91 157 137 169
rect 249 345 295 357
rect 249 169 255 345
rect 289 289 295 345
rect 289 225 346 289
rect 289 169 295 225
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
rlabel metal1 100 243 128 271 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 243 328 271 0 D
port 2 nsew signal bidirectional
rlabel metal1 179 407 207 435 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w1l0p5.tcl
<< end >>
