magic
tech sky130A
magscale 1 2
timestamp 1797397659
<< checkpaint >>
rect -1178 1541 1406 1859
rect -1178 -725 1494 1541
rect -1165 -1043 1494 -725
rect -1165 -1180 1481 -1043
<< nwell >>
rect -53 -53 369 797
<< pmos >>
rect 143 167 173 649
<< pdiff >>
rect 85 637 143 649
rect 85 179 97 637
rect 131 179 143 637
rect 85 167 143 179
rect 173 637 231 649
rect 173 179 185 637
rect 219 179 231 637
rect 173 167 231 179
<< pdiffc >>
rect 97 179 131 637
rect 185 179 219 637
<< nsubdiff >>
rect -17 727 79 761
rect 237 727 333 761
rect -17 664 17 727
rect 299 664 333 727
rect -17 17 17 80
rect 299 17 333 80
rect -17 -17 79 17
rect 237 -17 333 17
<< nsubdiffcont >>
rect 79 727 237 761
rect -17 80 17 664
rect 299 80 333 664
rect 79 -17 237 17
<< poly >>
rect 143 649 173 675
rect 143 136 173 167
rect 125 120 191 136
rect 125 86 141 120
rect 175 86 191 120
rect 125 70 191 86
<< polycont >>
rect 141 86 175 120
<< locali >>
rect -17 664 17 761
rect 299 664 333 761
rect 97 637 131 653
rect 97 163 131 179
rect 185 637 219 653
rect 185 163 219 179
rect 125 86 141 120
rect 175 86 191 120
rect -17 17 17 80
rect 299 17 333 80
rect -17 -17 79 17
rect 237 -17 333 17
<< viali >>
rect 17 727 79 761
rect 79 727 237 761
rect 237 727 299 761
rect 97 179 131 637
rect 185 179 219 637
rect 141 86 175 120
<< metal1 >>
rect 5 761 311 767
rect 5 727 17 761
rect 299 727 311 761
rect 5 721 311 727
rect 91 637 137 649
rect 91 599 97 637
rect 82 593 97 599
rect 131 599 137 637
rect 179 637 225 649
rect 131 593 146 599
rect 82 541 88 593
rect 140 541 146 593
rect 82 535 97 541
rect 91 179 97 535
rect 131 535 146 541
rect 131 179 137 535
rect 179 281 185 637
rect 170 275 185 281
rect 219 281 225 637
rect 219 275 234 281
rect 170 223 176 275
rect 228 223 234 275
rect 170 217 185 223
rect 91 167 137 179
rect 179 179 185 217
rect 219 217 234 223
rect 219 179 225 217
rect 179 167 225 179
rect 95 120 221 126
rect 95 86 141 120
rect 175 86 221 120
rect 95 80 221 86
<< via1 >>
rect 88 541 97 593
rect 97 541 131 593
rect 131 541 140 593
rect 176 223 185 275
rect 185 223 219 275
rect 219 223 228 275
<< metal2 >>
rect 82 593 146 599
rect 82 541 88 593
rect 140 541 146 593
rect 82 535 146 541
rect 170 275 234 281
rect 170 223 176 275
rect 228 223 234 275
rect 170 217 234 223
<< labels >>
rlabel metal2 188 235 216 263 0 D
port 1 nsew signal bidirectional
rlabel metal1 144 89 172 117 0 G
port 2 nsew signal bidirectional
rlabel metal2 100 553 128 581 0 S
port 3 nsew signal bidirectional
rlabel metal1 100 730 128 758 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_clk_p1w2p405.tcl
<< end >>
