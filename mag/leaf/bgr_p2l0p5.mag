magic
tech sky130A
magscale 1 2
timestamp 1797397358
<< checkpaint >>
rect -1243 -1237 1391 1343
<< nwell >>
rect 0 0 492 768
<< pmoslvt >>
rect 196 148 296 548
<< pdiff >>
rect 138 536 196 548
rect 138 160 150 536
rect 184 160 196 536
rect 138 148 196 160
rect 296 536 354 548
rect 296 160 308 536
rect 342 160 354 536
rect 296 148 354 160
<< pdiffc >>
rect 150 160 184 536
rect 308 160 342 536
<< nsubdiff >>
rect 36 698 132 732
rect 360 698 456 732
rect 36 635 70 698
rect 422 635 456 698
rect 36 70 70 133
rect 422 70 456 133
rect 36 36 132 70
rect 360 36 456 70
<< nsubdiffcont >>
rect 132 698 360 732
rect 36 133 70 635
rect 422 133 456 635
rect 132 36 360 70
<< poly >>
rect 196 629 296 645
rect 196 595 212 629
rect 280 595 296 629
rect 196 548 296 595
rect 196 122 296 148
<< polycont >>
rect 212 595 280 629
<< locali >>
rect 36 698 132 732
rect 360 698 456 732
rect 36 635 70 698
rect 422 635 456 698
rect 196 595 212 629
rect 280 595 296 629
rect 150 536 184 552
rect 150 144 184 160
rect 308 536 342 552
rect 308 144 342 160
rect 36 36 70 133
rect 422 36 456 133
<< viali >>
rect 212 595 280 629
rect 150 160 184 536
rect 308 160 342 536
rect 70 36 132 70
rect 132 36 360 70
rect 360 36 422 70
<< metal1 >>
rect 200 629 292 635
rect 200 595 212 629
rect 280 595 292 629
rect 200 589 292 595
rect 144 536 190 548
rect 144 160 150 536
rect 184 160 190 536
rect 144 148 190 160
rect 302 536 348 548
rect 302 160 308 536
rect 342 160 348 536
rect 302 148 348 160
rect 17 76 131 83
rect 17 70 434 76
rect 17 36 70 70
rect 422 36 434 70
rect 17 30 434 36
rect 17 23 131 30
<< labels >>
rlabel metal1 153 334 181 362 0 S
port 1 nsew signal bidirectional
rlabel metal1 311 334 339 362 0 D
port 2 nsew signal bidirectional
rlabel metal1 232 598 260 626 0 G
port 3 nsew signal bidirectional
rlabel metal1 33 39 61 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_p2l0p5.tcl
<< end >>
