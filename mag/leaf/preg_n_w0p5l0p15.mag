magic
tech sky130A
magscale 1 2
timestamp 1797397444
<< checkpaint >>
rect -1134 1499 1450 1613
rect -1134 -1085 1606 1499
rect -1134 -1199 1450 -1085
<< pwell >>
rect -53 -53 369 467
<< nmos >>
rect 143 157 173 257
<< ndiff >>
rect 85 245 143 257
rect 85 169 97 245
rect 131 169 143 245
rect 85 157 143 169
rect 173 245 231 257
rect 173 169 185 245
rect 219 169 231 245
rect 173 157 231 169
<< ndiffc >>
rect 97 169 131 245
rect 185 169 219 245
<< psubdiff >>
rect -17 397 79 431
rect 237 397 333 431
rect -17 335 17 397
rect 299 335 333 397
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< psubdiffcont >>
rect 79 397 237 431
rect -17 79 17 335
rect 299 79 333 335
rect 79 -17 237 17
<< poly >>
rect 125 329 191 345
rect 125 295 141 329
rect 175 295 191 329
rect 125 279 191 295
rect 143 257 173 279
rect 143 135 173 157
rect 125 119 191 135
rect 125 85 141 119
rect 175 85 191 119
rect 125 69 191 85
<< polycont >>
rect 141 295 175 329
rect 141 85 175 119
<< locali >>
rect -17 397 79 431
rect 237 397 333 431
rect -17 335 17 397
rect 299 335 333 397
rect 125 295 141 329
rect 175 295 191 329
rect 97 245 131 261
rect 97 153 131 169
rect 185 245 219 261
rect 185 153 219 169
rect 125 85 141 119
rect 175 85 191 119
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 141 295 175 329
rect 97 169 131 245
rect 185 169 219 245
rect 141 85 175 119
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 126 329 190 353
rect 126 295 141 329
rect 175 295 190 329
rect 126 289 190 295
rect 91 245 137 257
rect 91 169 97 245
rect 131 169 137 245
rect 91 157 137 169
rect 179 245 225 257
rect 179 169 185 245
rect 219 239 225 245
rect 219 175 346 239
rect 219 169 225 175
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
rlabel metal1 100 193 128 221 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 193 328 221 0 D
port 2 nsew signal bidirectional
rlabel metal1 144 307 172 335 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w0p5l0p15.tcl
<< end >>
