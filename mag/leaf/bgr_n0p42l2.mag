magic
tech sky130A
magscale 1 2
timestamp 1797397360
<< pwell >>
rect 0 0 792 442
<< nmos >>
rect 196 148 596 232
<< ndiff >>
rect 138 220 196 232
rect 138 160 150 220
rect 184 160 196 220
rect 138 148 196 160
rect 596 220 654 232
rect 596 160 608 220
rect 642 160 654 220
rect 596 148 654 160
<< ndiffc >>
rect 150 160 184 220
rect 608 160 642 220
<< psubdiff >>
rect 36 372 132 406
rect 660 372 756 406
rect 36 310 70 372
rect 722 310 756 372
rect 36 70 70 132
rect 722 70 756 132
rect 36 36 132 70
rect 660 36 756 70
<< psubdiffcont >>
rect 132 372 660 406
rect 36 132 70 310
rect 722 132 756 310
rect 132 36 660 70
<< poly >>
rect 196 304 596 320
rect 196 270 212 304
rect 580 270 596 304
rect 196 232 596 270
rect 196 122 596 148
<< polycont >>
rect 212 270 580 304
<< locali >>
rect 36 372 132 406
rect 660 372 756 406
rect 36 310 70 372
rect 722 310 756 372
rect 196 270 212 304
rect 580 270 596 304
rect 150 220 184 236
rect 150 144 184 160
rect 608 220 642 236
rect 608 144 642 160
rect 36 36 70 132
rect 722 36 756 132
<< viali >>
rect 212 270 580 304
rect 150 160 184 220
rect 608 160 642 220
rect 70 36 132 70
rect 132 36 660 70
rect 660 36 722 70
<< metal1 >>
rect 200 304 592 310
rect 200 270 212 304
rect 580 270 592 304
rect 200 264 592 270
rect 144 220 190 232
rect 144 160 150 220
rect 184 160 190 220
rect 144 148 190 160
rect 602 220 648 232
rect 602 160 608 220
rect 642 160 648 220
rect 602 148 648 160
rect 58 70 734 76
rect 58 36 70 70
rect 722 36 734 70
rect 58 30 734 36
<< labels >>
rlabel metal1 153 176 181 204 0 S
port 1 nsew signal bidirectional
rlabel metal1 611 176 639 204 0 D
port 2 nsew signal bidirectional
rlabel metal1 382 273 410 301 0 G
port 3 nsew signal bidirectional
rlabel metal1 382 39 410 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_n0p42l2.tcl
<< end >>
