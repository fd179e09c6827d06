magic
tech sky130A
magscale 1 2
timestamp 1797397451
<< checkpaint >>
rect -1134 1658 1450 1931
rect -1134 -926 1606 1658
rect -1134 -1199 1450 -926
<< nwell >>
rect -53 -53 369 785
<< pmos >>
rect 143 166 173 566
<< pdiff >>
rect 85 554 143 566
rect 85 178 97 554
rect 131 178 143 554
rect 85 166 143 178
rect 173 554 231 566
rect 173 178 185 554
rect 219 178 231 554
rect 173 166 231 178
<< pdiffc >>
rect 97 178 131 554
rect 185 178 219 554
<< nsubdiff >>
rect -17 715 79 749
rect 237 715 333 749
rect -17 653 17 715
rect 299 653 333 715
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< nsubdiffcont >>
rect 79 715 237 749
rect -17 79 17 653
rect 299 79 333 653
rect 79 -17 237 17
<< poly >>
rect 125 647 191 663
rect 125 613 141 647
rect 175 613 191 647
rect 125 597 191 613
rect 143 566 173 597
rect 143 135 173 166
rect 125 119 191 135
rect 125 85 141 119
rect 175 85 191 119
rect 125 69 191 85
<< polycont >>
rect 141 613 175 647
rect 141 85 175 119
<< locali >>
rect -17 715 79 749
rect 237 715 333 749
rect -17 653 17 715
rect 299 653 333 715
rect 125 613 141 647
rect 175 613 191 647
rect 97 554 131 570
rect 97 162 131 178
rect 185 554 219 570
rect 185 162 219 178
rect 125 85 141 119
rect 175 85 191 119
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 141 613 175 647
rect 97 178 131 554
rect 185 178 219 554
rect 141 85 175 119
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 126 647 190 671
rect 126 613 141 647
rect 175 613 190 647
rect 126 607 190 613
rect 91 554 137 566
rect 91 178 97 554
rect 131 178 137 554
rect 91 166 137 178
rect 179 554 225 566
rect 179 178 185 554
rect 219 398 225 554
rect 219 334 346 398
rect 219 178 225 334
rect 179 166 225 178
rect 126 119 190 125
rect 126 85 141 119
rect 175 85 190 119
rect 126 61 190 85
rect 5 17 311 23
rect 5 -17 17 17
rect 299 -17 311 17
rect 5 -23 311 -17
<< labels >>
rlabel metal1 100 352 128 380 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 352 328 380 0 D
port 2 nsew signal bidirectional
rlabel metal1 144 625 172 653 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_p_w2l0p15.tcl
<< end >>
