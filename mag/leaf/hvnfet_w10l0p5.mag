magic
tech sky130A
magscale 1 2
timestamp 1797386495
<< pwell >>
rect -65 -65 491 2451
<< mvnmos >>
rect 163 193 263 2193
<< mvndiff >>
rect 105 2181 163 2193
rect 105 205 117 2181
rect 151 205 163 2181
rect 105 193 163 205
rect 263 2181 321 2193
rect 263 205 275 2181
rect 309 205 321 2181
rect 263 193 321 205
<< mvndiffc >>
rect 117 205 151 2181
rect 275 205 309 2181
<< mvpsubdiff >>
rect -29 2403 455 2415
rect -29 2369 79 2403
rect 347 2369 455 2403
rect -29 2357 455 2369
rect -29 2307 29 2357
rect -29 79 -17 2307
rect 17 79 29 2307
rect 397 2307 455 2357
rect -29 29 29 79
rect 397 79 409 2307
rect 443 79 455 2307
rect 397 29 455 79
rect -29 17 455 29
rect -29 -17 79 17
rect 347 -17 455 17
rect -29 -29 455 -17
<< mvpsubdiffcont >>
rect 79 2369 347 2403
rect -17 79 17 2307
rect 409 79 443 2307
rect 79 -17 347 17
<< poly >>
rect 163 2265 263 2281
rect 163 2231 179 2265
rect 247 2231 263 2265
rect 163 2193 263 2231
rect 163 155 263 193
rect 163 121 179 155
rect 247 121 263 155
rect 163 105 263 121
<< polycont >>
rect 179 2231 247 2265
rect 179 121 247 155
<< locali >>
rect -17 2369 79 2403
rect 347 2369 443 2403
rect -17 2307 17 2369
rect 409 2307 443 2369
rect 163 2231 179 2265
rect 247 2231 263 2265
rect 117 2181 151 2197
rect 117 189 151 205
rect 275 2181 309 2197
rect 275 189 309 205
rect 163 121 179 155
rect 247 121 263 155
rect -17 -17 17 79
rect 409 -17 443 79
<< viali >>
rect 179 2231 247 2265
rect 117 205 151 2181
rect 275 205 309 2181
rect 179 121 247 155
rect 17 -17 79 17
rect 79 -17 347 17
rect 347 -17 409 17
<< metal1 >>
rect 167 2265 259 2271
rect 167 2231 179 2265
rect 247 2231 259 2265
rect 167 2225 259 2231
rect 111 2181 157 2193
rect 111 205 117 2181
rect 151 205 157 2181
rect 111 193 157 205
rect 269 2181 315 2193
rect 269 205 275 2181
rect 309 205 315 2181
rect 269 193 315 205
rect 167 155 259 161
rect 167 121 179 155
rect 247 121 259 155
rect 167 115 259 121
rect 5 17 421 23
rect 5 -17 17 17
rect 409 -17 421 17
rect 5 -23 421 -17
<< labels >>
rlabel metal1 120 1179 148 1207 0 S
port 1 nsew signal bidirectional
rlabel metal1 278 1179 306 1207 0 D
port 2 nsew signal bidirectional
rlabel metal1 199 2234 227 2262 0 G
port 3 nsew signal bidirectional
rlabel metal1 364 -14 392 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_hvnfet_w10l0p5.tcl
<< end >>
