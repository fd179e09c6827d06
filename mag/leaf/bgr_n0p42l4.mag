magic
tech sky130A
magscale 1 2
timestamp 1797397360
<< pwell >>
rect 0 0 1192 442
<< nmos >>
rect 196 148 996 232
<< ndiff >>
rect 138 220 196 232
rect 138 160 150 220
rect 184 160 196 220
rect 138 148 196 160
rect 996 220 1054 232
rect 996 160 1008 220
rect 1042 160 1054 220
rect 996 148 1054 160
<< ndiffc >>
rect 150 160 184 220
rect 1008 160 1042 220
<< psubdiff >>
rect 36 372 132 406
rect 1060 372 1156 406
rect 36 310 70 372
rect 1122 310 1156 372
rect 36 70 70 132
rect 1122 70 1156 132
rect 36 36 132 70
rect 1060 36 1156 70
<< psubdiffcont >>
rect 132 372 1060 406
rect 36 132 70 310
rect 1122 132 1156 310
rect 132 36 1060 70
<< poly >>
rect 196 304 996 320
rect 196 270 212 304
rect 980 270 996 304
rect 196 232 996 270
rect 196 122 996 148
<< polycont >>
rect 212 270 980 304
<< locali >>
rect 36 372 132 406
rect 1060 372 1156 406
rect 36 310 70 372
rect 1122 310 1156 372
rect 196 270 212 304
rect 980 270 996 304
rect 150 220 184 236
rect 150 144 184 160
rect 1008 220 1042 236
rect 1008 144 1042 160
rect 36 36 70 132
rect 1122 36 1156 132
<< viali >>
rect 212 270 980 304
rect 150 160 184 220
rect 1008 160 1042 220
rect 70 36 132 70
rect 132 36 1060 70
rect 1060 36 1122 70
<< metal1 >>
rect 200 304 992 310
rect 200 270 212 304
rect 980 270 992 304
rect 200 264 992 270
rect 144 220 190 232
rect 144 160 150 220
rect 184 160 190 220
rect 144 148 190 160
rect 1002 220 1048 232
rect 1002 160 1008 220
rect 1042 160 1048 220
rect 1002 148 1048 160
rect 58 70 1134 76
rect 58 36 70 70
rect 1122 36 1134 70
rect 58 30 1134 36
<< labels >>
rlabel metal1 153 176 181 204 0 S
port 1 nsew signal bidirectional
rlabel metal1 1011 176 1039 204 0 D
port 2 nsew signal bidirectional
rlabel metal1 582 273 610 301 0 G
port 3 nsew signal bidirectional
rlabel metal1 582 39 610 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_n0p42l4.tcl
<< end >>
