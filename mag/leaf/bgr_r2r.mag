magic
tech sky130A
magscale 1 2
timestamp 1797397363
<< checkpaint >>
rect -1024 5142 1852 7722
rect -728 -907 2148 1673
<< pwell >>
rect 0 0 1124 6814
<< psubdiff >>
rect 36 6744 132 6778
rect 992 6744 1088 6778
rect 36 6682 70 6744
rect 1054 6682 1088 6744
rect 36 70 70 132
rect 1054 70 1088 132
rect 36 36 132 70
rect 992 36 1088 70
<< psubdiffcont >>
rect 132 6744 992 6778
rect 36 132 70 6682
rect 1054 132 1088 6682
rect 132 36 992 70
<< xpolycontact >>
rect 166 6216 366 6648
rect 166 166 366 598
rect 462 6216 662 6648
rect 462 166 662 598
rect 758 6216 958 6648
rect 758 166 958 598
<< ppolyres >>
rect 166 598 366 6216
rect 462 598 662 6216
rect 758 598 958 6216
<< locali >>
rect 36 6744 132 6778
rect 992 6744 1088 6778
rect 36 6682 70 6744
rect 1054 6682 1088 6744
rect 36 36 70 132
rect 1054 36 1088 132
<< viali >>
rect 182 6233 350 6630
rect 478 6233 646 6630
rect 774 6233 942 6630
rect 182 184 350 581
rect 478 184 646 581
rect 774 184 942 581
rect 70 36 132 70
rect 132 36 992 70
rect 992 36 1054 70
<< metal1 >>
rect 176 6630 356 6642
rect 176 6233 182 6630
rect 350 6462 356 6630
rect 472 6630 652 6642
rect 472 6462 478 6630
rect 350 6402 478 6462
rect 350 6233 356 6402
rect 176 6221 356 6233
rect 472 6233 478 6402
rect 646 6233 652 6630
rect 472 6221 652 6233
rect 768 6630 948 6642
rect 768 6233 774 6630
rect 942 6233 948 6630
rect 768 6221 948 6233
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
rlabel metal1 844 6418 872 6446 0 P
port 2 nsew signal bidirectional
rlabel metal1 1009 39 1037 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_r2r.tcl
<< end >>
