magic
tech sky130A
magscale 1 2
timestamp 1797484172
<< checkpaint >>
rect -1137 11340 4255 14257
rect -971 -1129 4089 1788
<< pwell >>
rect -53 -53 3171 13181
<< psubdiff >>
rect -17 13111 79 13145
rect 3039 13111 3135 13145
rect -17 13049 17 13111
rect 3101 13049 3135 13111
rect -17 17 17 79
rect 3101 17 3135 79
rect -17 -17 79 17
rect 3039 -17 3135 17
<< psubdiffcont >>
rect 79 13111 3039 13145
rect -17 79 17 13049
rect 3101 79 3135 13049
rect 79 -17 3039 17
<< xpolycontact >>
rect 113 12583 183 13015
rect 113 113 183 545
rect 279 12583 349 13015
rect 279 113 349 545
rect 445 12583 515 13015
rect 445 113 515 545
rect 611 12583 681 13015
rect 611 113 681 545
rect 777 12583 847 13015
rect 777 113 847 545
rect 943 12583 1013 13015
rect 943 113 1013 545
rect 1109 12583 1179 13015
rect 1109 113 1179 545
rect 1275 12583 1345 13015
rect 1275 113 1345 545
rect 1441 12583 1511 13015
rect 1441 113 1511 545
rect 1607 12583 1677 13015
rect 1607 113 1677 545
rect 1773 12583 1843 13015
rect 1773 113 1843 545
rect 1939 12583 2009 13015
rect 1939 113 2009 545
rect 2105 12583 2175 13015
rect 2105 113 2175 545
rect 2271 12583 2341 13015
rect 2271 113 2341 545
rect 2437 12583 2507 13015
rect 2437 113 2507 545
rect 2603 12583 2673 13015
rect 2603 113 2673 545
rect 2769 12583 2839 13015
rect 2769 113 2839 545
rect 2935 12583 3005 13015
rect 2935 113 3005 545
<< ppolyres >>
rect 113 545 183 12583
rect 279 545 349 12583
rect 445 545 515 12583
rect 611 545 681 12583
rect 777 545 847 12583
rect 943 545 1013 12583
rect 1109 545 1179 12583
rect 1275 545 1345 12583
rect 1441 545 1511 12583
rect 1607 545 1677 12583
rect 1773 545 1843 12583
rect 1939 545 2009 12583
rect 2105 545 2175 12583
rect 2271 545 2341 12583
rect 2437 545 2507 12583
rect 2603 545 2673 12583
rect 2769 545 2839 12583
rect 2935 545 3005 12583
<< locali >>
rect -17 13111 79 13145
rect 3039 13111 3135 13145
rect -17 13049 17 13111
rect 3101 13049 3135 13111
rect -17 -17 17 79
rect 3101 -17 3135 79
<< viali >>
rect 129 12600 167 12997
rect 295 12600 333 12997
rect 461 12600 499 12997
rect 627 12600 665 12997
rect 793 12600 831 12997
rect 959 12600 997 12997
rect 1125 12600 1163 12997
rect 1291 12600 1329 12997
rect 1457 12600 1495 12997
rect 1623 12600 1661 12997
rect 1789 12600 1827 12997
rect 1955 12600 1993 12997
rect 2121 12600 2159 12997
rect 2287 12600 2325 12997
rect 2453 12600 2491 12997
rect 2619 12600 2657 12997
rect 2785 12600 2823 12997
rect 2951 12600 2989 12997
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
rect 2453 131 2491 528
rect 2619 131 2657 528
rect 2785 131 2823 528
rect 2951 131 2989 528
rect 17 -17 79 17
rect 79 -17 3039 17
rect 3039 -17 3101 17
<< metal1 >>
rect 123 12997 173 13009
rect 289 12997 339 13009
rect 123 12600 129 12997
rect 167 12600 295 12997
rect 333 12600 339 12997
rect 123 12588 173 12600
rect 289 12588 339 12600
rect 455 12997 505 13009
rect 621 12997 671 13009
rect 455 12600 461 12997
rect 499 12600 627 12997
rect 665 12600 671 12997
rect 455 12588 505 12600
rect 621 12588 671 12600
rect 787 12997 837 13009
rect 953 12997 1003 13009
rect 787 12600 793 12997
rect 831 12600 959 12997
rect 997 12600 1003 12997
rect 787 12588 837 12600
rect 953 12588 1003 12600
rect 1119 12997 1169 13009
rect 1285 12997 1335 13009
rect 1119 12600 1125 12997
rect 1163 12600 1291 12997
rect 1329 12600 1335 12997
rect 1119 12588 1169 12600
rect 1285 12588 1335 12600
rect 1451 12997 1501 13009
rect 1617 12997 1667 13009
rect 1451 12600 1457 12997
rect 1495 12600 1623 12997
rect 1661 12600 1667 12997
rect 1451 12588 1501 12600
rect 1617 12588 1667 12600
rect 1783 12997 1833 13009
rect 1949 12997 1999 13009
rect 1783 12600 1789 12997
rect 1827 12600 1955 12997
rect 1993 12600 1999 12997
rect 1783 12588 1833 12600
rect 1949 12588 1999 12600
rect 2115 12997 2165 13009
rect 2281 12997 2331 13009
rect 2115 12600 2121 12997
rect 2159 12600 2287 12997
rect 2325 12600 2331 12997
rect 2115 12588 2165 12600
rect 2281 12588 2331 12600
rect 2447 12997 2497 13009
rect 2613 12997 2663 13009
rect 2447 12600 2453 12997
rect 2491 12600 2619 12997
rect 2657 12600 2663 12997
rect 2447 12588 2497 12600
rect 2613 12588 2663 12600
rect 2779 12997 2829 13009
rect 2945 12997 2995 13009
rect 2779 12600 2785 12997
rect 2823 12600 2951 12997
rect 2989 12600 2995 12997
rect 2779 12588 2829 12600
rect 2945 12588 2995 12600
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
rect 2447 528 2497 540
rect 2281 131 2287 528
rect 2325 131 2453 528
rect 2491 131 2497 528
rect 2281 119 2331 131
rect 2447 119 2497 131
rect 2613 528 2663 540
rect 2779 528 2829 540
rect 2613 131 2619 528
rect 2657 131 2785 528
rect 2823 131 2829 528
rect 2613 119 2663 131
rect 2779 119 2829 131
rect 2945 528 2995 540
rect 2945 131 2951 528
rect 2989 131 2995 528
rect 2945 119 2995 131
rect 5 17 3113 23
rect 5 -17 17 17
rect 3101 -17 3113 17
rect 5 -23 3113 -17
<< labels >>
rlabel metal1 134 316 162 344 0 N
port 1 nsew signal bidirectional
rlabel metal1 2956 316 2984 344 0 E
port 2 nsew signal bidirectional
rlabel metal1 34 -14 62 14 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_rss.tcl
<< end >>
