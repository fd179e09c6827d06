magic
tech sky130A
magscale 1 2
timestamp 1797397496
<< checkpaint >>
rect -1137 10334 3591 13251
rect -971 -1129 3425 1788
<< pwell >>
rect -53 -53 2507 12175
<< psubdiff >>
rect -17 12105 79 12139
rect 2375 12105 2471 12139
rect -17 12043 17 12105
rect 2437 12043 2471 12105
rect -17 17 17 79
rect 2437 17 2471 79
rect -17 -17 79 17
rect 2375 -17 2471 17
<< psubdiffcont >>
rect 79 12105 2375 12139
rect -17 79 17 12043
rect 2437 79 2471 12043
rect 79 -17 2375 17
<< xpolycontact >>
rect 113 11577 183 12009
rect 113 113 183 545
rect 279 11577 349 12009
rect 279 113 349 545
rect 445 11577 515 12009
rect 445 113 515 545
rect 611 11577 681 12009
rect 611 113 681 545
rect 777 11577 847 12009
rect 777 113 847 545
rect 943 11577 1013 12009
rect 943 113 1013 545
rect 1109 11577 1179 12009
rect 1109 113 1179 545
rect 1275 11577 1345 12009
rect 1275 113 1345 545
rect 1441 11577 1511 12009
rect 1441 113 1511 545
rect 1607 11577 1677 12009
rect 1607 113 1677 545
rect 1773 11577 1843 12009
rect 1773 113 1843 545
rect 1939 11577 2009 12009
rect 1939 113 2009 545
rect 2105 11577 2175 12009
rect 2105 113 2175 545
rect 2271 11577 2341 12009
rect 2271 113 2341 545
<< ppolyres >>
rect 113 545 183 11577
rect 279 545 349 11577
rect 445 545 515 11577
rect 611 545 681 11577
rect 777 545 847 11577
rect 943 545 1013 11577
rect 1109 545 1179 11577
rect 1275 545 1345 11577
rect 1441 545 1511 11577
rect 1607 545 1677 11577
rect 1773 545 1843 11577
rect 1939 545 2009 11577
rect 2105 545 2175 11577
rect 2271 545 2341 11577
<< locali >>
rect -17 12105 79 12139
rect 2375 12105 2471 12139
rect -17 12043 17 12105
rect 2437 12043 2471 12105
rect -17 -17 17 79
rect 2437 -17 2471 79
<< viali >>
rect 129 11594 167 11991
rect 295 11594 333 11991
rect 461 11594 499 11991
rect 627 11594 665 11991
rect 793 11594 831 11991
rect 959 11594 997 11991
rect 1125 11594 1163 11991
rect 1291 11594 1329 11991
rect 1457 11594 1495 11991
rect 1623 11594 1661 11991
rect 1789 11594 1827 11991
rect 1955 11594 1993 11991
rect 2121 11594 2159 11991
rect 2287 11594 2325 11991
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
rect 1789 131 1827 528
rect 1955 131 1993 528
rect 2121 131 2159 528
rect 2287 131 2325 528
rect 17 -17 79 17
rect 79 -17 2375 17
rect 2375 -17 2437 17
<< metal1 >>
rect 123 11991 173 12003
rect 289 11991 339 12003
rect 123 11594 129 11991
rect 167 11594 295 11991
rect 333 11594 339 11991
rect 123 11582 173 11594
rect 289 11582 339 11594
rect 455 11991 505 12003
rect 621 11991 671 12003
rect 455 11594 461 11991
rect 499 11594 627 11991
rect 665 11594 671 11991
rect 455 11582 505 11594
rect 621 11582 671 11594
rect 787 11991 837 12003
rect 953 11991 1003 12003
rect 787 11594 793 11991
rect 831 11594 959 11991
rect 997 11594 1003 11991
rect 787 11582 837 11594
rect 953 11582 1003 11594
rect 1119 11991 1169 12003
rect 1285 11991 1335 12003
rect 1119 11594 1125 11991
rect 1163 11594 1291 11991
rect 1329 11594 1335 11991
rect 1119 11582 1169 11594
rect 1285 11582 1335 11594
rect 1451 11991 1501 12003
rect 1617 11991 1667 12003
rect 1451 11594 1457 11991
rect 1495 11594 1623 11991
rect 1661 11594 1667 11991
rect 1451 11582 1501 11594
rect 1617 11582 1667 11594
rect 1783 11991 1833 12003
rect 1949 11991 1999 12003
rect 1783 11594 1789 11991
rect 1827 11594 1955 11991
rect 1993 11594 1999 11991
rect 1783 11582 1833 11594
rect 1949 11582 1999 11594
rect 2115 11991 2165 12003
rect 2281 11991 2331 12003
rect 2115 11594 2121 11991
rect 2159 11594 2287 11991
rect 2325 11594 2331 11991
rect 2115 11582 2165 11594
rect 2281 11582 2331 11594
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
rect 1783 528 1833 540
rect 1617 131 1623 528
rect 1661 131 1789 528
rect 1827 131 1833 528
rect 1617 119 1667 131
rect 1783 119 1833 131
rect 1949 528 1999 540
rect 2115 528 2165 540
rect 1949 131 1955 528
rect 1993 131 2121 528
rect 2159 131 2165 528
rect 1949 119 1999 131
rect 2115 119 2165 131
rect 2281 528 2331 540
rect 2281 131 2287 528
rect 2325 131 2331 528
rect 2281 119 2331 131
rect 5 17 2449 23
rect 5 -17 17 17
rect 2437 -17 2449 17
rect 5 -23 2449 -17
<< labels >>
rlabel metal1 134 316 162 344 0 N
port 1 nsew signal bidirectional
rlabel metal1 2292 316 2320 344 0 E
port 2 nsew signal bidirectional
rlabel metal1 34 -14 62 14 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_rbias.tcl
<< end >>
