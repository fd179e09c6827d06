magic
tech sky130A
magscale 1 2
timestamp 1797388278
<< nwell >>
rect 0 0 1316 994
<< mvpmos >>
rect 258 297 1058 697
<< mvpdiff >>
rect 200 685 258 697
rect 200 309 212 685
rect 246 309 258 685
rect 200 297 258 309
rect 1058 685 1116 697
rect 1058 309 1070 685
rect 1104 309 1116 685
rect 1058 297 1116 309
<< mvpdiffc >>
rect 212 309 246 685
rect 1070 309 1104 685
<< mvnsubdiff >>
rect 66 916 1250 928
rect 66 882 174 916
rect 1142 882 1250 916
rect 66 870 1250 882
rect 66 820 124 870
rect 66 174 78 820
rect 112 174 124 820
rect 1192 820 1250 870
rect 66 124 124 174
rect 1192 174 1204 820
rect 1238 174 1250 820
rect 1192 124 1250 174
rect 66 112 1250 124
rect 66 78 174 112
rect 1142 78 1250 112
rect 66 66 1250 78
<< mvnsubdiffcont >>
rect 174 882 1142 916
rect 78 174 112 820
rect 1204 174 1238 820
rect 174 78 1142 112
<< poly >>
rect 258 778 1058 794
rect 258 744 274 778
rect 1042 744 1058 778
rect 258 697 1058 744
rect 258 250 1058 297
rect 258 216 274 250
rect 1042 216 1058 250
rect 258 200 1058 216
<< polycont >>
rect 274 744 1042 778
rect 274 216 1042 250
<< locali >>
rect 78 882 174 916
rect 1142 882 1238 916
rect 78 820 112 882
rect 1204 820 1238 882
rect 258 744 274 778
rect 1042 744 1058 778
rect 212 685 246 701
rect 212 293 246 309
rect 1070 685 1104 701
rect 1070 293 1104 309
rect 258 216 274 250
rect 1042 216 1058 250
rect 78 78 112 174
rect 1204 78 1238 174
<< viali >>
rect 274 744 1042 778
rect 212 309 246 685
rect 1070 309 1104 685
rect 274 216 1042 250
rect 112 78 174 112
rect 174 78 1142 112
rect 1142 78 1204 112
<< metal1 >>
rect 262 778 1054 784
rect 262 744 274 778
rect 1042 744 1054 778
rect 262 738 1054 744
rect 206 685 252 697
rect 206 309 212 685
rect 246 309 252 685
rect 206 297 252 309
rect 1064 685 1110 697
rect 1064 309 1070 685
rect 1104 309 1110 685
rect 1064 297 1110 309
rect 262 250 1054 256
rect 262 216 274 250
rect 1042 216 1054 250
rect 262 210 1054 216
rect 100 112 1216 118
rect 100 78 112 112
rect 1204 78 1216 112
rect 100 72 1216 78
<< labels >>
rlabel metal1 215 483 243 511 0 S
port 1 nsew signal bidirectional
rlabel metal1 1073 483 1101 511 0 D
port 2 nsew signal bidirectional
rlabel metal1 644 747 672 775 0 G
port 3 nsew signal bidirectional
rlabel metal1 644 81 672 109 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_mirp_w2l4.tcl
<< end >>
