magic
tech sky130A
magscale 1 2
timestamp 1797388455
<< pwell >>
rect 0 0 402 15364
<< psubdiff >>
rect 36 15294 132 15328
rect 270 15294 366 15328
rect 36 15232 70 15294
rect 332 15232 366 15294
rect 36 70 70 132
rect 332 70 366 132
rect 36 36 132 70
rect 270 36 366 70
<< psubdiffcont >>
rect 132 15294 270 15328
rect 36 132 70 15232
rect 332 132 366 15232
rect 132 36 270 70
<< xpolycontact >>
rect 166 14766 236 15198
rect 166 166 236 598
<< ppolyres >>
rect 166 598 236 14766
<< locali >>
rect 36 15294 132 15328
rect 270 15294 366 15328
rect 36 15232 70 15294
rect 332 15232 366 15294
rect 36 36 70 132
rect 332 36 366 132
<< viali >>
rect 182 14783 220 15180
rect 182 184 220 581
rect 70 36 132 70
rect 132 36 270 70
rect 270 36 332 70
<< metal1 >>
rect 176 15180 226 15192
rect 176 14783 182 15180
rect 220 14783 226 15180
rect 176 14771 226 14783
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
rlabel metal1 187 14968 215 14996 0 P
port 2 nsew signal bidirectional
rlabel metal1 87 39 115 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_rb_hp0p35l71.tcl
<< end >>
