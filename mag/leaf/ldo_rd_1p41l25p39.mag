magic
tech sky130A
magscale 1 2
timestamp 1797388281
<< pwell >>
rect 0 0 614 6242
<< psubdiff >>
rect 36 6172 132 6206
rect 482 6172 578 6206
rect 36 6110 70 6172
rect 544 6110 578 6172
rect 36 70 70 132
rect 544 70 578 132
rect 36 36 132 70
rect 482 36 578 70
<< psubdiffcont >>
rect 132 6172 482 6206
rect 36 132 70 6110
rect 544 132 578 6110
rect 132 36 482 70
<< xpolycontact >>
rect 166 5644 448 6076
rect 166 166 448 598
<< xpolyres >>
rect 166 598 448 5644
<< locali >>
rect 36 6172 132 6206
rect 482 6172 578 6206
rect 36 6110 70 6172
rect 544 6110 578 6172
rect 36 36 70 132
rect 544 36 578 132
<< viali >>
rect 182 5661 432 6058
rect 182 184 432 581
rect 70 36 132 70
rect 132 36 482 70
rect 482 36 544 70
<< metal1 >>
rect 176 6058 438 6070
rect 176 5661 182 6058
rect 432 5661 438 6058
rect 176 5649 438 5661
rect 176 581 438 593
rect 176 184 182 581
rect 432 184 438 581
rect 176 172 438 184
rect 58 70 556 76
rect 58 36 70 70
rect 544 36 556 70
rect 58 30 556 36
<< labels >>
rlabel metal1 293 369 321 397 0 N
port 1 nsew signal bidirectional
rlabel metal1 293 5846 321 5874 0 P
port 2 nsew signal bidirectional
rlabel metal1 87 39 115 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_rd_1p41l25p39.tcl
<< end >>
