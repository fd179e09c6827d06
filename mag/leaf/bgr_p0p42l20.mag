magic
tech sky130A
magscale 1 2
timestamp 1797397357
<< nwell >>
rect 0 0 4392 452
<< pmoslvt >>
rect 196 148 4196 232
<< pdiff >>
rect 138 220 196 232
rect 138 160 150 220
rect 184 160 196 220
rect 138 148 196 160
rect 4196 220 4254 232
rect 4196 160 4208 220
rect 4242 160 4254 220
rect 4196 148 4254 160
<< pdiffc >>
rect 150 160 184 220
rect 4208 160 4242 220
<< nsubdiff >>
rect 36 382 132 416
rect 4260 382 4356 416
rect 36 319 70 382
rect 4322 319 4356 382
rect 36 70 70 133
rect 4322 70 4356 133
rect 36 36 132 70
rect 4260 36 4356 70
<< nsubdiffcont >>
rect 132 382 4260 416
rect 36 133 70 319
rect 4322 133 4356 319
rect 132 36 4260 70
<< poly >>
rect 196 313 4196 329
rect 196 279 212 313
rect 4180 279 4196 313
rect 196 232 4196 279
rect 196 122 4196 148
<< polycont >>
rect 212 279 4180 313
<< locali >>
rect 36 382 132 416
rect 4260 382 4356 416
rect 36 319 70 382
rect 4322 319 4356 382
rect 196 279 212 313
rect 4180 279 4196 313
rect 150 220 184 236
rect 150 144 184 160
rect 4208 220 4242 236
rect 4208 144 4242 160
rect 36 36 70 133
rect 4322 36 4356 133
<< viali >>
rect 212 279 4180 313
rect 150 160 184 220
rect 4208 160 4242 220
rect 70 36 132 70
rect 132 36 4260 70
rect 4260 36 4322 70
<< metal1 >>
rect 200 313 4192 319
rect 200 279 212 313
rect 4180 279 4192 313
rect 200 273 4192 279
rect 144 220 190 232
rect 144 160 150 220
rect 184 160 190 220
rect 144 148 190 160
rect 4202 220 4248 232
rect 4202 160 4208 220
rect 4242 160 4248 220
rect 4202 148 4248 160
rect 58 70 4334 76
rect 58 36 70 70
rect 4322 36 4334 70
rect 58 30 4334 36
<< labels >>
rlabel metal1 153 176 181 204 0 S
port 1 nsew signal bidirectional
rlabel metal1 4211 176 4239 204 0 D
port 2 nsew signal bidirectional
rlabel metal1 2182 282 2210 310 0 G
port 3 nsew signal bidirectional
rlabel metal1 2182 39 2210 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_p0p42l20.tcl
<< end >>
