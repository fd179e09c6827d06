magic
tech sky130A
magscale 1 2
timestamp 1797397443
<< checkpaint >>
rect -1099 1491 1485 1597
rect -1099 -1093 1606 1491
rect -1099 -1199 1485 -1093
<< pwell >>
rect -53 -53 439 451
<< nmos >>
rect 143 157 243 241
<< ndiff >>
rect 85 229 143 241
rect 85 169 97 229
rect 131 169 143 229
rect 85 157 143 169
rect 243 229 301 241
rect 243 169 255 229
rect 289 169 301 229
rect 243 157 301 169
<< ndiffc >>
rect 97 169 131 229
rect 255 169 289 229
<< psubdiff >>
rect -17 381 79 415
rect 307 381 403 415
rect -17 319 17 381
rect 369 319 403 381
rect -17 17 17 79
rect 369 17 403 79
rect -17 -17 79 17
rect 307 -17 403 17
<< psubdiffcont >>
rect 79 381 307 415
rect -17 79 17 319
rect 369 79 403 319
rect 79 -17 307 17
<< poly >>
rect 143 313 243 329
rect 143 279 159 313
rect 227 279 243 313
rect 143 241 243 279
rect 143 119 243 157
rect 143 85 159 119
rect 227 85 243 119
rect 143 69 243 85
<< polycont >>
rect 159 279 227 313
rect 159 85 227 119
<< locali >>
rect -17 381 79 415
rect 307 381 403 415
rect -17 319 17 381
rect 369 319 403 381
rect 143 279 159 313
rect 227 279 243 313
rect 97 229 131 245
rect 97 153 131 169
rect 255 229 289 245
rect 255 153 289 169
rect 143 85 159 119
rect 227 85 243 119
rect -17 -17 17 79
rect 369 -17 403 79
<< viali >>
rect 159 279 227 313
rect 97 169 131 229
rect 255 169 289 229
rect 159 85 227 119
rect 17 -17 79 17
rect 79 -17 307 17
rect 307 -17 369 17
<< metal1 >>
rect 161 319 225 337
rect 147 313 239 319
rect 147 279 159 313
rect 227 279 239 313
rect 147 273 239 279
rect 91 229 137 241
rect 91 169 97 229
rect 131 169 137 229
rect 91 157 137 169
rect 249 231 295 241
rect 249 229 346 231
rect 249 169 255 229
rect 289 169 346 229
rect 249 167 346 169
rect 249 157 295 167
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
rlabel metal1 100 185 128 213 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 185 328 213 0 D
port 2 nsew signal bidirectional
rlabel metal1 179 291 207 319 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w0p42l0p5.tcl
<< end >>
