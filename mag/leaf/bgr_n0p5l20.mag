magic
tech sky130A
magscale 1 2
timestamp 1797397359
<< pwell >>
rect 0 0 4392 458
<< nmos >>
rect 196 148 4196 248
<< ndiff >>
rect 138 236 196 248
rect 138 160 150 236
rect 184 160 196 236
rect 138 148 196 160
rect 4196 236 4254 248
rect 4196 160 4208 236
rect 4242 160 4254 236
rect 4196 148 4254 160
<< ndiffc >>
rect 150 160 184 236
rect 4208 160 4242 236
<< psubdiff >>
rect 36 388 132 422
rect 4260 388 4356 422
rect 36 326 70 388
rect 4322 326 4356 388
rect 36 70 70 132
rect 4322 70 4356 132
rect 36 36 132 70
rect 4260 36 4356 70
<< psubdiffcont >>
rect 132 388 4260 422
rect 36 132 70 326
rect 4322 132 4356 326
rect 132 36 4260 70
<< poly >>
rect 196 320 4196 336
rect 196 286 212 320
rect 4180 286 4196 320
rect 196 248 4196 286
rect 196 122 4196 148
<< polycont >>
rect 212 286 4180 320
<< locali >>
rect 36 388 132 422
rect 4260 388 4356 422
rect 36 326 70 388
rect 4322 326 4356 388
rect 196 286 212 320
rect 4180 286 4196 320
rect 150 236 184 252
rect 150 144 184 160
rect 4208 236 4242 252
rect 4208 144 4242 160
rect 36 36 70 132
rect 4322 36 4356 132
<< viali >>
rect 212 286 4180 320
rect 150 160 184 236
rect 4208 160 4242 236
rect 70 36 132 70
rect 132 36 4260 70
rect 4260 36 4322 70
<< metal1 >>
rect 200 320 4192 326
rect 200 286 212 320
rect 4180 286 4192 320
rect 200 280 4192 286
rect 144 236 190 248
rect 144 160 150 236
rect 184 160 190 236
rect 144 148 190 160
rect 4202 236 4248 248
rect 4202 160 4208 236
rect 4242 160 4248 236
rect 4202 148 4248 160
rect 58 70 4334 76
rect 58 36 70 70
rect 4322 36 4334 70
rect 58 30 4334 36
<< labels >>
rlabel metal1 153 184 181 212 0 S
port 1 nsew signal bidirectional
rlabel metal1 4211 184 4239 212 0 D
port 2 nsew signal bidirectional
rlabel metal1 2182 289 2210 317 0 G
port 3 nsew signal bidirectional
rlabel metal1 2182 39 2210 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_n0p5l20.tcl
<< end >>
