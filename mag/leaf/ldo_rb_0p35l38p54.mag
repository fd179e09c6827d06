magic
tech sky130A
magscale 1 2
timestamp 1797388280
<< pwell >>
rect 0 0 402 8872
<< psubdiff >>
rect 36 8802 132 8836
rect 270 8802 366 8836
rect 36 8740 70 8802
rect 332 8740 366 8802
rect 36 70 70 132
rect 332 70 366 132
rect 36 36 132 70
rect 270 36 366 70
<< psubdiffcont >>
rect 132 8802 270 8836
rect 36 132 70 8740
rect 332 132 366 8740
rect 132 36 270 70
<< xpolycontact >>
rect 166 8274 236 8706
rect 166 166 236 598
<< xpolyres >>
rect 166 598 236 8274
<< locali >>
rect 36 8802 132 8836
rect 270 8802 366 8836
rect 36 8740 70 8802
rect 332 8740 366 8802
rect 36 36 70 132
rect 332 36 366 132
<< viali >>
rect 182 8291 220 8688
rect 182 184 220 581
rect 70 36 132 70
rect 132 36 270 70
rect 270 36 332 70
<< metal1 >>
rect 176 8688 226 8700
rect 176 8291 182 8688
rect 220 8291 226 8688
rect 176 8279 226 8291
rect 176 581 226 593
rect 176 184 182 581
rect 220 184 226 581
rect 176 172 226 184
rect 58 70 344 76
rect 58 36 70 70
rect 332 36 344 70
rect 58 30 344 36
<< labels >>
rlabel metal1 187 369 215 397 0 N
port 1 nsew signal bidirectional
rlabel metal1 187 8476 215 8504 0 P
port 2 nsew signal bidirectional
rlabel metal1 87 39 115 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_rb_0p35l38p54.tcl
<< end >>
