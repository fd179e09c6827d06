magic
tech sky130A
magscale 1 2
timestamp 1797388280
<< pwell >>
rect 0 0 1256 2516
<< mvnnmos >>
rect 228 258 1028 2258
<< mvndiff >>
rect 170 2246 228 2258
rect 170 270 182 2246
rect 216 270 228 2246
rect 170 258 228 270
rect 1028 2246 1086 2258
rect 1028 270 1040 2246
rect 1074 270 1086 2246
rect 1028 258 1086 270
<< mvndiffc >>
rect 182 270 216 2246
rect 1040 270 1074 2246
<< mvpsubdiff >>
rect 36 2468 1220 2480
rect 36 2434 144 2468
rect 1112 2434 1220 2468
rect 36 2422 1220 2434
rect 36 2372 94 2422
rect 36 144 48 2372
rect 82 144 94 2372
rect 1162 2372 1220 2422
rect 36 94 94 144
rect 1162 144 1174 2372
rect 1208 144 1220 2372
rect 1162 94 1220 144
rect 36 82 1220 94
rect 36 48 144 82
rect 1112 48 1220 82
rect 36 36 1220 48
<< mvpsubdiffcont >>
rect 144 2434 1112 2468
rect 48 144 82 2372
rect 1174 144 1208 2372
rect 144 48 1112 82
<< poly >>
rect 228 2330 1028 2346
rect 228 2296 244 2330
rect 1012 2296 1028 2330
rect 228 2258 1028 2296
rect 228 220 1028 258
rect 228 186 244 220
rect 1012 186 1028 220
rect 228 170 1028 186
<< polycont >>
rect 244 2296 1012 2330
rect 244 186 1012 220
<< locali >>
rect 48 2434 144 2468
rect 1112 2434 1208 2468
rect 48 2372 82 2434
rect 1174 2372 1208 2434
rect 228 2296 244 2330
rect 1012 2296 1028 2330
rect 182 2246 216 2262
rect 182 254 216 270
rect 1040 2246 1074 2262
rect 1040 254 1074 270
rect 228 186 244 220
rect 1012 186 1028 220
rect 48 48 82 144
rect 1174 48 1208 144
<< viali >>
rect 244 2296 1012 2330
rect 182 270 216 2246
rect 1040 270 1074 2246
rect 244 186 1012 220
rect 82 48 144 82
rect 144 48 1112 82
rect 1112 48 1174 82
<< metal1 >>
rect 232 2330 1024 2336
rect 232 2296 244 2330
rect 1012 2296 1024 2330
rect 232 2290 1024 2296
rect 176 2246 222 2258
rect 176 270 182 2246
rect 216 270 222 2246
rect 176 258 222 270
rect 1034 2246 1080 2258
rect 1034 270 1040 2246
rect 1074 270 1080 2246
rect 1034 258 1080 270
rect 232 220 1024 226
rect 232 186 244 220
rect 1012 186 1024 220
rect 232 180 1024 186
rect 70 82 1186 88
rect 70 48 82 82
rect 1174 48 1186 82
rect 70 42 1186 48
<< labels >>
rlabel metal1 185 1244 213 1272 0 S
port 1 nsew signal bidirectional
rlabel metal1 1043 1244 1071 1272 0 D
port 2 nsew signal bidirectional
rlabel metal1 614 2299 642 2327 0 G
port 3 nsew signal bidirectional
rlabel metal1 614 51 642 79 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_nvt_w10l4.tcl
<< end >>
