magic
tech sky130A
magscale 1 2
timestamp 1797397444
<< checkpaint >>
rect -749 -1199 1835 1597
<< pwell >>
rect -53 -53 1139 451
<< nmos >>
rect 143 157 943 241
<< ndiff >>
rect 85 229 143 241
rect 85 169 97 229
rect 131 169 143 229
rect 85 157 143 169
rect 943 229 1001 241
rect 943 169 955 229
rect 989 169 1001 229
rect 943 157 1001 169
<< ndiffc >>
rect 97 169 131 229
rect 955 169 989 229
<< psubdiff >>
rect -17 381 79 415
rect 1007 381 1103 415
rect -17 319 17 381
rect 1069 319 1103 381
rect -17 17 17 79
rect 1069 17 1103 79
rect -17 -17 79 17
rect 1007 -17 1103 17
<< psubdiffcont >>
rect 79 381 1007 415
rect -17 79 17 319
rect 1069 79 1103 319
rect 79 -17 1007 17
<< poly >>
rect 143 313 943 329
rect 143 279 159 313
rect 927 279 943 313
rect 143 241 943 279
rect 143 119 943 157
rect 143 85 159 119
rect 927 85 943 119
rect 143 69 943 85
<< polycont >>
rect 159 279 927 313
rect 159 85 927 119
<< locali >>
rect -17 381 79 415
rect 1007 381 1103 415
rect -17 319 17 381
rect 1069 319 1103 381
rect 143 279 159 313
rect 927 279 943 313
rect 97 229 131 245
rect 97 153 131 169
rect 955 229 989 245
rect 955 153 989 169
rect 143 85 159 119
rect 927 85 943 119
rect -17 -17 17 79
rect 1069 -17 1103 79
<< viali >>
rect 159 279 927 313
rect 97 169 131 229
rect 955 169 989 229
rect 159 85 927 119
rect 17 -17 79 17
rect 79 -17 1007 17
rect 1007 -17 1069 17
<< metal1 >>
rect 511 319 575 337
rect 147 313 939 319
rect 147 279 159 313
rect 927 279 939 313
rect 147 273 939 279
rect 91 229 137 241
rect 91 169 97 229
rect 131 169 137 229
rect 91 157 137 169
rect 949 229 995 241
rect 949 169 955 229
rect 989 169 995 229
rect 949 157 995 169
rect 147 119 939 125
rect 147 85 159 119
rect 927 85 939 119
rect 147 79 939 85
rect 511 61 575 79
rect 5 17 1081 23
rect 5 -17 17 17
rect 1069 -17 1081 17
rect 5 -23 1081 -17
<< labels >>
rlabel metal1 100 185 128 213 0 S
port 1 nsew signal bidirectional
rlabel metal1 958 185 986 213 0 D
port 2 nsew signal bidirectional
rlabel metal1 529 291 557 319 0 G
port 3 nsew signal bidirectional
rlabel metal1 529 -14 557 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w0p42l4.tcl
<< end >>
