magic
tech sky130A
magscale 1 2
timestamp 1797397494
<< checkpaint >>
rect -1137 11308 6579 14225
rect -971 -1129 6413 1788
<< pwell >>
rect -53 -53 5495 13149
<< psubdiff >>
rect -17 13079 79 13113
rect 5363 13079 5459 13113
rect -17 13017 17 13079
rect 5425 13017 5459 13079
rect -17 17 17 79
rect 5425 17 5459 79
rect -17 -17 79 17
rect 5363 -17 5459 17
<< psubdiffcont >>
rect 79 13079 5363 13113
rect -17 79 17 13017
rect 5425 79 5459 13017
rect 79 -17 5363 17
<< xpolycontact >>
rect 113 12551 183 12983
rect 113 113 183 545
rect 279 12551 349 12983
rect 279 113 349 545
rect 445 12551 515 12983
rect 445 113 515 545
rect 611 12551 681 12983
rect 611 113 681 545
rect 777 12551 847 12983
rect 777 113 847 545
rect 943 12551 1013 12983
rect 943 113 1013 545
rect 1109 12551 1179 12983
rect 1109 113 1179 545
rect 1275 12551 1345 12983
rect 1275 113 1345 545
rect 1441 12551 1511 12983
rect 1441 113 1511 545
rect 1607 12551 1677 12983
rect 1607 113 1677 545
rect 1773 12551 1843 12983
rect 1773 113 1843 545
rect 1939 12551 2009 12983
rect 1939 113 2009 545
rect 2105 12551 2175 12983
rect 2105 113 2175 545
rect 2271 12551 2341 12983
rect 2271 113 2341 545
rect 2437 12551 2507 12983
rect 2437 113 2507 545
rect 2603 12551 2673 12983
rect 2603 113 2673 545
rect 2769 12551 2839 12983
rect 2769 113 2839 545
rect 2935 12551 3005 12983
rect 2935 113 3005 545
rect 3101 12551 3171 12983
rect 3101 113 3171 545
rect 3267 12551 3337 12983
rect 3267 113 3337 545
rect 3433 12551 3503 12983
rect 3433 113 3503 545
rect 3599 12551 3669 12983
rect 3599 113 3669 545
rect 3765 12551 3835 12983
rect 3765 113 3835 545
rect 3931 12551 4001 12983
rect 3931 113 4001 545
rect 4097 12551 4167 12983
rect 4097 113 4167 545
rect 4263 12551 4333 12983
rect 4263 113 4333 545
rect 4429 12551 4499 12983
rect 4429 113 4499 545
rect 4595 12551 4665 12983
rect 4595 113 4665 545
rect 4761 12551 4831 12983
rect 4761 113 4831 545
rect 4927 12551 4997 12983
rect 4927 113 4997 545
rect 5093 12551 5163 12983
rect 5093 113 5163 545
rect 5259 12551 5329 12983
rect 5259 113 5329 545
<< ppolyres >>
rect 113 545 183 12551
rect 279 545 349 12551
rect 445 545 515 12551
rect 611 545 681 12551
rect 777 545 847 12551
rect 943 545 1013 12551
rect 1109 545 1179 12551
rect 1275 545 1345 12551
rect 1441 545 1511 12551
rect 1607 545 1677 12551
rect 1773 545 1843 12551
rect 1939 545 2009 12551
rect 2105 545 2175 12551
rect 2271 545 2341 12551
rect 2437 545 2507 12551
rect 2603 545 2673 12551
rect 2769 545 2839 12551
rect 2935 545 3005 12551
rect 3101 545 3171 12551
rect 3267 545 3337 12551
rect 3433 545 3503 12551
rect 3599 545 3669 12551
rect 3765 545 3835 12551
rect 3931 545 4001 12551
rect 4097 545 4167 12551
rect 4263 545 4333 12551
rect 4429 545 4499 12551
rect 4595 545 4665 12551
rect 4761 545 4831 12551
rect 4927 545 4997 12551
rect 5093 545 5163 12551
rect 5259 545 5329 12551
<< locali >>
rect -17 13079 79 13113
rect 5363 13079 5459 13113
rect -17 13017 17 13079
rect 5425 13017 5459 13079
rect -17 -17 17 79
rect 5425 -17 5459 79
<< viali >>
rect 129 12568 167 12965
rect 295 12568 333 12965
rect 461 12568 499 12965
rect 627 12568 665 12965
rect 793 12568 831 12965
rect 959 12568 997 12965
rect 1125 12568 1163 12965
rect 1291 12568 1329 12965
rect 1457 12568 1495 12965
rect 1623 12568 1661 12965
rect 1789 12568 1827 12965
rect 1955 12568 1993 12965
rect 2121 12568 2159 12965
rect 2287 12568 2325 12965
rect 2453 12568 2491 12965
rect 2619 12568 2657 12965
rect 2785 12568 2823 12965
rect 2951 12568 2989 12965
rect 3117 12568 3155 12965
rect 3283 12568 3321 12965
rect 3449 12568 3487 12965
rect 3615 12568 3653 12965
rect 3781 12568 3819 12965
rect 3947 12568 3985 12965
rect 4113 12568 4151 12965
rect 4279 12568 4317 12965
rect 4445 12568 4483 12965
rect 4611 12568 4649 12965
rect 4777 12568 4815 12965
rect 4943 12568 4981 12965
rect 5109 12568 5147 12965
rect 5275 12568 5313 12965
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
rect 3117 131 3155 528
rect 3283 131 3321 528
rect 3449 131 3487 528
rect 3615 131 3653 528
rect 3781 131 3819 528
rect 3947 131 3985 528
rect 4113 131 4151 528
rect 4279 131 4317 528
rect 4445 131 4483 528
rect 4611 131 4649 528
rect 4777 131 4815 528
rect 4943 131 4981 528
rect 5109 131 5147 528
rect 5275 131 5313 528
rect 17 -17 79 17
rect 79 -17 5363 17
rect 5363 -17 5425 17
<< metal1 >>
rect 123 12965 173 12977
rect 289 12965 339 12977
rect 123 12568 129 12965
rect 167 12568 295 12965
rect 333 12568 339 12965
rect 123 12556 173 12568
rect 289 12556 339 12568
rect 455 12965 505 12977
rect 621 12965 671 12977
rect 455 12568 461 12965
rect 499 12568 627 12965
rect 665 12568 671 12965
rect 455 12556 505 12568
rect 621 12556 671 12568
rect 787 12965 837 12977
rect 953 12965 1003 12977
rect 787 12568 793 12965
rect 831 12568 959 12965
rect 997 12568 1003 12965
rect 787 12556 837 12568
rect 953 12556 1003 12568
rect 1119 12965 1169 12977
rect 1285 12965 1335 12977
rect 1119 12568 1125 12965
rect 1163 12568 1291 12965
rect 1329 12568 1335 12965
rect 1119 12556 1169 12568
rect 1285 12556 1335 12568
rect 1451 12965 1501 12977
rect 1617 12965 1667 12977
rect 1451 12568 1457 12965
rect 1495 12568 1623 12965
rect 1661 12568 1667 12965
rect 1451 12556 1501 12568
rect 1617 12556 1667 12568
rect 1783 12965 1833 12977
rect 1949 12965 1999 12977
rect 1783 12568 1789 12965
rect 1827 12568 1955 12965
rect 1993 12568 1999 12965
rect 1783 12556 1833 12568
rect 1949 12556 1999 12568
rect 2115 12965 2165 12977
rect 2281 12965 2331 12977
rect 2115 12568 2121 12965
rect 2159 12568 2287 12965
rect 2325 12568 2331 12965
rect 2115 12556 2165 12568
rect 2281 12556 2331 12568
rect 2447 12965 2497 12977
rect 2613 12965 2663 12977
rect 2447 12568 2453 12965
rect 2491 12568 2619 12965
rect 2657 12568 2663 12965
rect 2447 12556 2497 12568
rect 2613 12556 2663 12568
rect 2779 12965 2829 12977
rect 2945 12965 2995 12977
rect 2779 12568 2785 12965
rect 2823 12568 2951 12965
rect 2989 12568 2995 12965
rect 2779 12556 2829 12568
rect 2945 12556 2995 12568
rect 3111 12965 3161 12977
rect 3277 12965 3327 12977
rect 3111 12568 3117 12965
rect 3155 12568 3283 12965
rect 3321 12568 3327 12965
rect 3111 12556 3161 12568
rect 3277 12556 3327 12568
rect 3443 12965 3493 12977
rect 3609 12965 3659 12977
rect 3443 12568 3449 12965
rect 3487 12568 3615 12965
rect 3653 12568 3659 12965
rect 3443 12556 3493 12568
rect 3609 12556 3659 12568
rect 3775 12965 3825 12977
rect 3941 12965 3991 12977
rect 3775 12568 3781 12965
rect 3819 12568 3947 12965
rect 3985 12568 3991 12965
rect 3775 12556 3825 12568
rect 3941 12556 3991 12568
rect 4107 12965 4157 12977
rect 4273 12965 4323 12977
rect 4107 12568 4113 12965
rect 4151 12568 4279 12965
rect 4317 12568 4323 12965
rect 4107 12556 4157 12568
rect 4273 12556 4323 12568
rect 4439 12965 4489 12977
rect 4605 12965 4655 12977
rect 4439 12568 4445 12965
rect 4483 12568 4611 12965
rect 4649 12568 4655 12965
rect 4439 12556 4489 12568
rect 4605 12556 4655 12568
rect 4771 12965 4821 12977
rect 4937 12965 4987 12977
rect 4771 12568 4777 12965
rect 4815 12568 4943 12965
rect 4981 12568 4987 12965
rect 4771 12556 4821 12568
rect 4937 12556 4987 12568
rect 5103 12965 5153 12977
rect 5269 12965 5319 12977
rect 5103 12568 5109 12965
rect 5147 12568 5275 12965
rect 5313 12568 5319 12965
rect 5103 12556 5153 12568
rect 5269 12556 5319 12568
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
rect 3111 528 3161 540
rect 2945 131 2951 528
rect 2989 131 3117 528
rect 3155 131 3161 528
rect 2945 119 2995 131
rect 3111 119 3161 131
rect 3277 528 3327 540
rect 3443 528 3493 540
rect 3277 131 3283 528
rect 3321 131 3449 528
rect 3487 131 3493 528
rect 3277 119 3327 131
rect 3443 119 3493 131
rect 3609 528 3659 540
rect 3775 528 3825 540
rect 3609 131 3615 528
rect 3653 131 3781 528
rect 3819 131 3825 528
rect 3609 119 3659 131
rect 3775 119 3825 131
rect 3941 528 3991 540
rect 4107 528 4157 540
rect 3941 131 3947 528
rect 3985 131 4113 528
rect 4151 131 4157 528
rect 3941 119 3991 131
rect 4107 119 4157 131
rect 4273 528 4323 540
rect 4439 528 4489 540
rect 4273 131 4279 528
rect 4317 131 4445 528
rect 4483 131 4489 528
rect 4273 119 4323 131
rect 4439 119 4489 131
rect 4605 528 4655 540
rect 4771 528 4821 540
rect 4605 131 4611 528
rect 4649 131 4777 528
rect 4815 131 4821 528
rect 4605 119 4655 131
rect 4771 119 4821 131
rect 4937 528 4987 540
rect 5103 528 5153 540
rect 4937 131 4943 528
rect 4981 131 5109 528
rect 5147 131 5153 528
rect 4937 119 4987 131
rect 5103 119 5153 131
rect 5269 528 5319 540
rect 5269 131 5275 528
rect 5313 131 5319 528
rect 5269 119 5319 131
rect 5 17 5437 23
rect 5 -17 17 17
rect 5425 -17 5437 17
rect 5 -23 5437 -17
<< labels >>
rlabel metal1 134 316 162 344 0 N
port 1 nsew signal bidirectional
rlabel metal1 5280 316 5308 344 0 E
port 2 nsew signal bidirectional
rlabel metal1 34 -14 62 14 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_rt.tcl
<< end >>
