magic
tech sky130A
magscale 1 2
timestamp 1797397452
<< checkpaint >>
rect -1049 -1199 1535 1931
<< nwell >>
rect -53 -53 539 785
<< pmoslvt >>
rect 143 166 343 566
<< pdiff >>
rect 85 554 143 566
rect 85 178 97 554
rect 131 178 143 554
rect 85 166 143 178
rect 343 554 401 566
rect 343 178 355 554
rect 389 178 401 554
rect 343 166 401 178
<< pdiffc >>
rect 97 178 131 554
rect 355 178 389 554
<< nsubdiff >>
rect -17 715 79 749
rect 407 715 503 749
rect -17 653 17 715
rect 469 653 503 715
rect -17 17 17 79
rect 469 17 503 79
rect -17 -17 79 17
rect 407 -17 503 17
<< nsubdiffcont >>
rect 79 715 407 749
rect -17 79 17 653
rect 469 79 503 653
rect 79 -17 407 17
<< poly >>
rect 143 647 343 663
rect 143 613 159 647
rect 327 613 343 647
rect 143 566 343 613
rect 143 119 343 166
rect 143 85 159 119
rect 327 85 343 119
rect 143 69 343 85
<< polycont >>
rect 159 613 327 647
rect 159 85 327 119
<< locali >>
rect -17 715 79 749
rect 407 715 503 749
rect -17 653 17 715
rect 469 653 503 715
rect 143 613 159 647
rect 327 613 343 647
rect 97 554 131 570
rect 97 162 131 178
rect 355 554 389 570
rect 355 162 389 178
rect 143 85 159 119
rect 327 85 343 119
rect -17 -17 17 79
rect 469 -17 503 79
<< viali >>
rect 159 613 327 647
rect 97 178 131 554
rect 355 178 389 554
rect 159 85 327 119
rect 17 -17 79 17
rect 79 -17 407 17
rect 407 -17 469 17
<< metal1 >>
rect 211 653 275 671
rect 147 647 339 653
rect 147 613 159 647
rect 327 613 339 647
rect 147 607 339 613
rect 91 554 137 566
rect 91 178 97 554
rect 131 178 137 554
rect 91 166 137 178
rect 349 554 395 566
rect 349 178 355 554
rect 389 178 395 554
rect 349 166 395 178
rect 147 119 339 125
rect 147 85 159 119
rect 327 85 339 119
rect 147 79 339 85
rect 211 61 275 79
rect 5 17 481 23
rect 5 -17 17 17
rect 469 -17 481 17
rect 5 -23 481 -17
<< labels >>
rlabel metal1 100 352 128 380 0 S
port 1 nsew signal bidirectional
rlabel metal1 358 352 386 380 0 D
port 2 nsew signal bidirectional
rlabel metal1 229 625 257 653 0 G
port 3 nsew signal bidirectional
rlabel metal1 229 -14 257 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_pl_w2l1.tcl
<< end >>
