magic
tech sky130A
magscale 1 2
timestamp 1797388757
<< pwell >>
rect 0 0 656 1316
<< mvnmos >>
rect 228 258 428 1058
<< mvndiff >>
rect 170 1046 228 1058
rect 170 270 182 1046
rect 216 270 228 1046
rect 170 258 228 270
rect 428 1046 486 1058
rect 428 270 440 1046
rect 474 270 486 1046
rect 428 258 486 270
<< mvndiffc >>
rect 182 270 216 1046
rect 440 270 474 1046
<< mvpsubdiff >>
rect 36 1268 620 1280
rect 36 1234 144 1268
rect 512 1234 620 1268
rect 36 1222 620 1234
rect 36 1172 94 1222
rect 36 144 48 1172
rect 82 144 94 1172
rect 562 1172 620 1222
rect 36 94 94 144
rect 562 144 574 1172
rect 608 144 620 1172
rect 562 94 620 144
rect 36 82 620 94
rect 36 48 144 82
rect 512 48 620 82
rect 36 36 620 48
<< mvpsubdiffcont >>
rect 144 1234 512 1268
rect 48 144 82 1172
rect 574 144 608 1172
rect 144 48 512 82
<< poly >>
rect 228 1130 428 1146
rect 228 1096 244 1130
rect 412 1096 428 1130
rect 228 1058 428 1096
rect 228 220 428 258
rect 228 186 244 220
rect 412 186 428 220
rect 228 170 428 186
<< polycont >>
rect 244 1096 412 1130
rect 244 186 412 220
<< locali >>
rect 48 1234 144 1268
rect 512 1234 608 1268
rect 48 1172 82 1234
rect 574 1172 608 1234
rect 228 1096 244 1130
rect 412 1096 428 1130
rect 182 1046 216 1062
rect 182 254 216 270
rect 440 1046 474 1062
rect 440 254 474 270
rect 228 186 244 220
rect 412 186 428 220
rect 48 48 82 144
rect 574 48 608 144
<< viali >>
rect 244 1096 412 1130
rect 182 270 216 1046
rect 440 270 474 1046
rect 244 186 412 220
rect 82 48 144 82
rect 144 48 512 82
rect 512 48 574 82
<< metal1 >>
rect 232 1130 424 1136
rect 232 1096 244 1130
rect 412 1096 424 1130
rect 232 1090 424 1096
rect 176 1046 222 1058
rect 176 270 182 1046
rect 216 270 222 1046
rect 176 258 222 270
rect 434 1046 480 1058
rect 434 270 440 1046
rect 474 270 480 1046
rect 434 258 480 270
rect 232 220 424 226
rect 232 186 244 220
rect 412 186 424 220
rect 232 180 424 186
rect 70 82 586 88
rect 70 48 82 82
rect 574 48 586 82
rect 70 42 586 48
<< labels >>
rlabel metal1 185 644 213 672 0 S
port 1 nsew signal bidirectional
rlabel metal1 443 644 471 672 0 D
port 2 nsew signal bidirectional
rlabel metal1 314 1099 342 1127 0 G
port 3 nsew signal bidirectional
rlabel metal1 314 51 342 79 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_casn_w4l1.tcl
<< end >>
