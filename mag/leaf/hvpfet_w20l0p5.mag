magic
tech sky130A
magscale 1 2
timestamp 1797387852
<< nwell >>
rect -95 -95 521 4499
<< mvpmos >>
rect 163 202 263 4202
<< mvpdiff >>
rect 105 4190 163 4202
rect 105 214 117 4190
rect 151 214 163 4190
rect 105 202 163 214
rect 263 4190 321 4202
rect 263 214 275 4190
rect 309 214 321 4190
rect 263 202 321 214
<< mvpdiffc >>
rect 117 214 151 4190
rect 275 214 309 4190
<< mvnsubdiff >>
rect -29 4421 455 4433
rect -29 4387 79 4421
rect 347 4387 455 4421
rect -29 4375 455 4387
rect -29 4325 29 4375
rect -29 79 -17 4325
rect 17 79 29 4325
rect 397 4325 455 4375
rect -29 29 29 79
rect 397 79 409 4325
rect 443 79 455 4325
rect 397 29 455 79
rect -29 17 455 29
rect -29 -17 79 17
rect 347 -17 455 17
rect -29 -29 455 -17
<< mvnsubdiffcont >>
rect 79 4387 347 4421
rect -17 79 17 4325
rect 409 79 443 4325
rect 79 -17 347 17
<< poly >>
rect 163 4283 263 4299
rect 163 4249 179 4283
rect 247 4249 263 4283
rect 163 4202 263 4249
rect 163 155 263 202
rect 163 121 179 155
rect 247 121 263 155
rect 163 105 263 121
<< polycont >>
rect 179 4249 247 4283
rect 179 121 247 155
<< locali >>
rect -17 4387 79 4421
rect 347 4387 443 4421
rect -17 4325 17 4387
rect 409 4325 443 4387
rect 163 4249 179 4283
rect 247 4249 263 4283
rect 117 4190 151 4206
rect 117 198 151 214
rect 275 4190 309 4206
rect 275 198 309 214
rect 163 121 179 155
rect 247 121 263 155
rect -17 -17 17 79
rect 409 -17 443 79
<< viali >>
rect 179 4249 247 4283
rect 117 214 151 4190
rect 275 214 309 4190
rect 179 121 247 155
rect 17 -17 79 17
rect 79 -17 347 17
rect 347 -17 409 17
<< metal1 >>
rect 167 4283 259 4289
rect 167 4249 179 4283
rect 247 4249 259 4283
rect 167 4243 259 4249
rect 111 4190 157 4202
rect 111 214 117 4190
rect 151 214 157 4190
rect 111 202 157 214
rect 269 4190 315 4202
rect 269 214 275 4190
rect 309 214 315 4190
rect 269 202 315 214
rect 167 155 259 161
rect 167 121 179 155
rect 247 121 259 155
rect 167 115 259 121
rect 5 17 421 23
rect 5 -17 17 17
rect 409 -17 421 17
rect 5 -23 421 -17
<< labels >>
rlabel metal1 120 2188 148 2216 0 S
port 1 nsew signal bidirectional
rlabel metal1 278 2188 306 2216 0 D
port 2 nsew signal bidirectional
rlabel metal1 199 4252 227 4280 0 G
port 3 nsew signal bidirectional
rlabel metal1 364 -14 392 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_hvpfet_w20l0p5.tcl
<< end >>
