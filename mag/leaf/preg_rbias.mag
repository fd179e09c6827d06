magic
tech sky130A
magscale 1 2
timestamp 1797443481
<< checkpaint >>
rect -1137 7854 2263 10771
rect -971 -1129 2097 1788
<< pwell >>
rect -53 -53 1179 9695
<< psubdiff >>
rect -17 9625 79 9659
rect 1047 9625 1143 9659
rect -17 9563 17 9625
rect 1109 9563 1143 9625
rect -17 17 17 79
rect 1109 17 1143 79
rect -17 -17 79 17
rect 1047 -17 1143 17
<< psubdiffcont >>
rect 79 9625 1047 9659
rect -17 79 17 9563
rect 1109 79 1143 9563
rect 79 -17 1047 17
<< xpolycontact >>
rect 113 9097 183 9529
rect 113 113 183 545
rect 279 9097 349 9529
rect 279 113 349 545
rect 445 9097 515 9529
rect 445 113 515 545
rect 611 9097 681 9529
rect 611 113 681 545
rect 777 9097 847 9529
rect 777 113 847 545
rect 943 9097 1013 9529
rect 943 113 1013 545
<< ppolyres >>
rect 113 545 183 9097
rect 279 545 349 9097
rect 445 545 515 9097
rect 611 545 681 9097
rect 777 545 847 9097
rect 943 545 1013 9097
<< locali >>
rect -17 9625 79 9659
rect 1047 9625 1143 9659
rect -17 9563 17 9625
rect 1109 9563 1143 9625
rect -17 -17 17 79
rect 1109 -17 1143 79
<< viali >>
rect 129 9114 167 9511
rect 295 9114 333 9511
rect 461 9114 499 9511
rect 627 9114 665 9511
rect 793 9114 831 9511
rect 959 9114 997 9511
rect 129 131 167 528
rect 295 131 333 528
rect 461 131 499 528
rect 627 131 665 528
rect 793 131 831 528
rect 959 131 997 528
rect 17 -17 79 17
rect 79 -17 1047 17
rect 1047 -17 1109 17
<< metal1 >>
rect 123 9511 173 9523
rect 289 9511 339 9523
rect 123 9114 129 9511
rect 167 9114 295 9511
rect 333 9114 339 9511
rect 123 9102 173 9114
rect 289 9102 339 9114
rect 455 9511 505 9523
rect 621 9511 671 9523
rect 455 9114 461 9511
rect 499 9114 627 9511
rect 665 9114 671 9511
rect 455 9102 505 9114
rect 621 9102 671 9114
rect 787 9511 837 9523
rect 953 9511 1003 9523
rect 787 9114 793 9511
rect 831 9114 959 9511
rect 997 9114 1003 9511
rect 787 9102 837 9114
rect 953 9102 1003 9114
rect 123 528 173 540
rect 123 131 129 528
rect 167 131 173 528
rect 123 119 173 131
rect 289 528 339 540
rect 455 528 505 540
rect 289 131 295 528
rect 333 131 461 528
rect 499 131 505 528
rect 289 119 339 131
rect 455 119 505 131
rect 621 528 671 540
rect 787 528 837 540
rect 621 131 627 528
rect 665 131 793 528
rect 831 131 837 528
rect 621 119 671 131
rect 787 119 837 131
rect 953 528 1003 540
rect 953 131 959 528
rect 997 131 1003 528
rect 953 119 1003 131
rect 5 17 1121 23
rect 5 -17 17 17
rect 1109 -17 1121 17
rect 5 -23 1121 -17
<< labels >>
rlabel metal1 134 316 162 344 0 N
port 1 nsew signal bidirectional
rlabel metal1 964 316 992 344 0 E
port 2 nsew signal bidirectional
rlabel metal1 34 -14 62 14 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_rbias.tcl
<< end >>
