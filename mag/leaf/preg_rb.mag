magic
tech sky130A
magscale 1 2
timestamp 1797397495
<< checkpaint >>
rect -1137 11104 2927 14021
rect -971 -1129 2761 1788
<< pwell >>
rect -53 -53 1843 12945
<< psubdiff >>
rect -17 12875 79 12909
rect 1711 12875 1807 12909
rect -17 12813 17 12875
rect 1773 12813 1807 12875
rect -17 17 17 79
rect 1773 17 1807 79
rect -17 -17 79 17
rect 1711 -17 1807 17
<< psubdiffcont >>
rect 79 12875 1711 12909
rect -17 79 17 12813
rect 1773 79 1807 12813
rect 79 -17 1711 17
<< xpolycontact >>
rect 113 12347 183 12779
rect 113 113 183 545
rect 279 12347 349 12779
rect 279 113 349 545
rect 445 12347 515 12779
rect 445 113 515 545
rect 611 12347 681 12779
rect 611 113 681 545
rect 777 12347 847 12779
rect 777 113 847 545
rect 943 12347 1013 12779
rect 943 113 1013 545
rect 1109 12347 1179 12779
rect 1109 113 1179 545
rect 1275 12347 1345 12779
rect 1275 113 1345 545
rect 1441 12347 1511 12779
rect 1441 113 1511 545
rect 1607 12347 1677 12779
rect 1607 113 1677 545
<< ppolyres >>
rect 113 545 183 12347
rect 279 545 349 12347
rect 445 545 515 12347
rect 611 545 681 12347
rect 777 545 847 12347
rect 943 545 1013 12347
rect 1109 545 1179 12347
rect 1275 545 1345 12347
rect 1441 545 1511 12347
rect 1607 545 1677 12347
<< locali >>
rect -17 12875 79 12909
rect 1711 12875 1807 12909
rect -17 12813 17 12875
rect 1773 12813 1807 12875
rect -17 -17 17 79
rect 1773 -17 1807 79
<< viali >>
rect 129 12364 167 12761
rect 295 12364 333 12761
rect 461 12364 499 12761
rect 627 12364 665 12761
rect 793 12364 831 12761
rect 959 12364 997 12761
rect 1125 12364 1163 12761
rect 1291 12364 1329 12761
rect 1457 12364 1495 12761
rect 1623 12364 1661 12761
rect 129 131 167 528
rect 295 131 333 528
rect 461 131 499 528
rect 627 131 665 528
rect 793 131 831 528
rect 959 131 997 528
rect 1125 131 1163 528
rect 1291 131 1329 528
rect 1457 131 1495 528
rect 1623 131 1661 528
rect 17 -17 79 17
rect 79 -17 1711 17
rect 1711 -17 1773 17
<< metal1 >>
rect 123 12761 173 12773
rect 289 12761 339 12773
rect 123 12364 129 12761
rect 167 12364 295 12761
rect 333 12364 339 12761
rect 123 12352 173 12364
rect 289 12352 339 12364
rect 455 12761 505 12773
rect 621 12761 671 12773
rect 455 12364 461 12761
rect 499 12364 627 12761
rect 665 12364 671 12761
rect 455 12352 505 12364
rect 621 12352 671 12364
rect 787 12761 837 12773
rect 953 12761 1003 12773
rect 787 12364 793 12761
rect 831 12364 959 12761
rect 997 12364 1003 12761
rect 787 12352 837 12364
rect 953 12352 1003 12364
rect 1119 12761 1169 12773
rect 1285 12761 1335 12773
rect 1119 12364 1125 12761
rect 1163 12364 1291 12761
rect 1329 12364 1335 12761
rect 1119 12352 1169 12364
rect 1285 12352 1335 12364
rect 1451 12761 1501 12773
rect 1617 12761 1667 12773
rect 1451 12364 1457 12761
rect 1495 12364 1623 12761
rect 1661 12364 1667 12761
rect 1451 12352 1501 12364
rect 1617 12352 1667 12364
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
rect 1119 528 1169 540
rect 953 131 959 528
rect 997 131 1125 528
rect 1163 131 1169 528
rect 953 119 1003 131
rect 1119 119 1169 131
rect 1285 528 1335 540
rect 1451 528 1501 540
rect 1285 131 1291 528
rect 1329 131 1457 528
rect 1495 131 1501 528
rect 1285 119 1335 131
rect 1451 119 1501 131
rect 1617 528 1667 540
rect 1617 131 1623 528
rect 1661 131 1667 528
rect 1617 119 1667 131
rect 5 17 1785 23
rect 5 -17 17 17
rect 1773 -17 1785 17
rect 5 -23 1785 -17
<< labels >>
rlabel metal1 134 316 162 344 0 N
port 1 nsew signal bidirectional
rlabel metal1 1628 316 1656 344 0 E
port 2 nsew signal bidirectional
rlabel metal1 34 -14 62 14 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_rb.tcl
<< end >>
