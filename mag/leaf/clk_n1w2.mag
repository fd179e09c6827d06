magic
tech sky130A
magscale 1 2
timestamp 1797397659
<< checkpaint >>
rect -1165 1705 1481 1833
rect -1165 1469 1494 1705
rect -1178 -879 1494 1469
rect -1178 -1115 1406 -879
<< pwell >>
rect -53 -53 369 705
<< nmos >>
rect 143 95 173 495
<< ndiff >>
rect 85 483 143 495
rect 85 107 97 483
rect 131 107 143 483
rect 85 95 143 107
rect 173 483 231 495
rect 173 107 185 483
rect 219 107 231 483
rect 173 95 231 107
<< ndiffc >>
rect 97 107 131 483
rect 185 107 219 483
<< psubdiff >>
rect -17 635 79 669
rect 237 635 333 669
rect -17 573 17 635
rect 299 573 333 635
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< psubdiffcont >>
rect 79 635 237 669
rect -17 79 17 573
rect 299 79 333 573
rect 79 -17 237 17
<< poly >>
rect 125 567 191 583
rect 125 533 141 567
rect 175 533 191 567
rect 125 517 191 533
rect 143 495 173 517
rect 143 69 173 95
<< polycont >>
rect 141 533 175 567
<< locali >>
rect -17 635 79 669
rect 237 635 333 669
rect -17 573 17 635
rect 299 573 333 635
rect 125 533 141 567
rect 175 533 191 567
rect 97 483 131 499
rect 97 91 131 107
rect 185 483 219 499
rect 185 91 219 107
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 141 533 175 567
rect 97 107 131 483
rect 185 107 219 483
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 95 567 221 573
rect 95 533 141 567
rect 175 533 221 567
rect 95 527 221 533
rect 91 483 137 495
rect 91 209 97 483
rect 82 203 97 209
rect 131 209 137 483
rect 179 483 225 495
rect 179 445 185 483
rect 170 439 185 445
rect 219 445 225 483
rect 219 439 234 445
rect 170 387 176 439
rect 228 387 234 439
rect 170 381 185 387
rect 131 203 146 209
rect 82 151 88 203
rect 140 151 146 203
rect 82 145 97 151
rect 91 107 97 145
rect 131 145 146 151
rect 131 107 137 145
rect 91 95 137 107
rect 179 107 185 381
rect 219 381 234 387
rect 219 107 225 381
rect 179 95 225 107
rect 5 17 311 23
rect 5 -17 17 17
rect 299 -17 311 17
rect 5 -23 311 -17
<< via1 >>
rect 176 387 185 439
rect 185 387 219 439
rect 219 387 228 439
rect 88 151 97 203
rect 97 151 131 203
rect 131 151 140 203
<< metal2 >>
rect 170 439 234 445
rect 170 387 176 439
rect 228 387 234 439
rect 170 381 234 387
rect 82 203 146 209
rect 82 151 88 203
rect 140 151 146 203
rect 82 145 146 151
<< labels >>
rlabel metal2 188 399 216 427 0 D
port 1 nsew signal bidirectional
rlabel metal1 144 536 172 564 0 G
port 2 nsew signal bidirectional
rlabel metal2 100 163 128 191 0 S
port 3 nsew signal bidirectional
rlabel metal1 100 -14 128 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_clk_n1w2.tcl
<< end >>
