magic
tech sky130A
magscale 1 2
timestamp 1797397361
<< checkpaint >>
rect -1024 5384 1852 7964
rect -728 -907 2148 1673
<< pwell >>
rect 0 0 1124 7056
<< psubdiff >>
rect 36 6986 132 7020
rect 992 6986 1088 7020
rect 36 6924 70 6986
rect 1054 6924 1088 6986
rect 36 70 70 132
rect 1054 70 1088 132
rect 36 36 132 70
rect 992 36 1088 70
<< psubdiffcont >>
rect 132 6986 992 7020
rect 36 132 70 6924
rect 1054 132 1088 6924
rect 132 36 992 70
<< xpolycontact >>
rect 166 6458 366 6890
rect 166 166 366 598
rect 462 6458 662 6890
rect 462 166 662 598
rect 758 6458 958 6890
rect 758 166 958 598
<< ppolyres >>
rect 166 598 366 6458
rect 462 598 662 6458
rect 758 598 958 6458
<< locali >>
rect 36 6986 132 7020
rect 992 6986 1088 7020
rect 36 6924 70 6986
rect 1054 6924 1088 6986
rect 36 36 70 132
rect 1054 36 1088 132
<< viali >>
rect 182 6475 350 6872
rect 478 6475 646 6872
rect 774 6475 942 6872
rect 182 184 350 581
rect 478 184 646 581
rect 774 184 942 581
rect 70 36 132 70
rect 132 36 992 70
rect 992 36 1054 70
<< metal1 >>
rect 176 6872 356 6884
rect 176 6475 182 6872
rect 350 6704 356 6872
rect 472 6872 652 6884
rect 472 6704 478 6872
rect 350 6644 478 6704
rect 350 6475 356 6644
rect 176 6463 356 6475
rect 472 6475 478 6644
rect 646 6475 652 6872
rect 472 6463 652 6475
rect 768 6872 948 6884
rect 768 6475 774 6872
rect 942 6475 948 6872
rect 768 6463 948 6475
rect 176 581 356 593
rect 176 184 182 581
rect 350 184 356 581
rect 176 172 356 184
rect 472 581 652 593
rect 472 184 478 581
rect 646 413 652 581
rect 768 581 948 593
rect 768 413 774 581
rect 646 353 774 413
rect 646 184 652 353
rect 472 172 652 184
rect 768 184 774 353
rect 942 184 948 581
rect 768 172 948 184
rect 58 70 1066 76
rect 58 36 70 70
rect 1054 36 1066 70
rect 58 30 1066 36
<< labels >>
rlabel metal1 252 369 280 397 0 N
port 1 nsew signal bidirectional
rlabel metal1 844 6660 872 6688 0 P
port 2 nsew signal bidirectional
rlabel metal1 1009 39 1037 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_r1.tcl
<< end >>
