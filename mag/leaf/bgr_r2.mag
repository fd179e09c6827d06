magic
tech sky130A
magscale 1 2
timestamp 1797397362
<< checkpaint >>
rect -1024 8648 5404 11228
rect -728 -907 5700 1673
<< pwell >>
rect 0 0 4676 10320
<< psubdiff >>
rect 36 10250 132 10284
rect 4544 10250 4640 10284
rect 36 10188 70 10250
rect 4606 10188 4640 10250
rect 36 70 70 132
rect 4606 70 4640 132
rect 36 36 132 70
rect 4544 36 4640 70
<< psubdiffcont >>
rect 132 10250 4544 10284
rect 36 132 70 10188
rect 4606 132 4640 10188
rect 132 36 4544 70
<< xpolycontact >>
rect 166 9722 366 10154
rect 166 166 366 598
rect 462 9722 662 10154
rect 462 166 662 598
rect 758 9722 958 10154
rect 758 166 958 598
rect 1054 9722 1254 10154
rect 1054 166 1254 598
rect 1350 9722 1550 10154
rect 1350 166 1550 598
rect 1646 9722 1846 10154
rect 1646 166 1846 598
rect 1942 9722 2142 10154
rect 1942 166 2142 598
rect 2238 9722 2438 10154
rect 2238 166 2438 598
rect 2534 9722 2734 10154
rect 2534 166 2734 598
rect 2830 9722 3030 10154
rect 2830 166 3030 598
rect 3126 9722 3326 10154
rect 3126 166 3326 598
rect 3422 9722 3622 10154
rect 3422 166 3622 598
rect 3718 9722 3918 10154
rect 3718 166 3918 598
rect 4014 9722 4214 10154
rect 4014 166 4214 598
rect 4310 9722 4510 10154
rect 4310 166 4510 598
<< ppolyres >>
rect 166 598 366 9722
rect 462 598 662 9722
rect 758 598 958 9722
rect 1054 598 1254 9722
rect 1350 598 1550 9722
rect 1646 598 1846 9722
rect 1942 598 2142 9722
rect 2238 598 2438 9722
rect 2534 598 2734 9722
rect 2830 598 3030 9722
rect 3126 598 3326 9722
rect 3422 598 3622 9722
rect 3718 598 3918 9722
rect 4014 598 4214 9722
rect 4310 598 4510 9722
<< locali >>
rect 36 10250 132 10284
rect 4544 10250 4640 10284
rect 36 10188 70 10250
rect 4606 10188 4640 10250
rect 36 36 70 132
rect 4606 36 4640 132
<< viali >>
rect 182 9739 350 10136
rect 478 9739 646 10136
rect 774 9739 942 10136
rect 1070 9739 1238 10136
rect 1366 9739 1534 10136
rect 1662 9739 1830 10136
rect 1958 9739 2126 10136
rect 2254 9739 2422 10136
rect 2550 9739 2718 10136
rect 2846 9739 3014 10136
rect 3142 9739 3310 10136
rect 3438 9739 3606 10136
rect 3734 9739 3902 10136
rect 4030 9739 4198 10136
rect 4326 9739 4494 10136
rect 182 184 350 581
rect 478 184 646 581
rect 774 184 942 581
rect 1070 184 1238 581
rect 1366 184 1534 581
rect 1662 184 1830 581
rect 1958 184 2126 581
rect 2254 184 2422 581
rect 2550 184 2718 581
rect 2846 184 3014 581
rect 3142 184 3310 581
rect 3438 184 3606 581
rect 3734 184 3902 581
rect 4030 184 4198 581
rect 4326 184 4494 581
rect 70 36 132 70
rect 132 36 4544 70
rect 4544 36 4606 70
<< metal1 >>
rect 176 10136 356 10148
rect 176 9739 182 10136
rect 350 9968 356 10136
rect 472 10136 652 10148
rect 472 9968 478 10136
rect 350 9908 478 9968
rect 350 9739 356 9908
rect 176 9727 356 9739
rect 472 9739 478 9908
rect 646 9739 652 10136
rect 472 9727 652 9739
rect 768 10136 948 10148
rect 768 9739 774 10136
rect 942 9968 948 10136
rect 1064 10136 1244 10148
rect 1064 9968 1070 10136
rect 942 9908 1070 9968
rect 942 9739 948 9908
rect 768 9727 948 9739
rect 1064 9739 1070 9908
rect 1238 9739 1244 10136
rect 1064 9727 1244 9739
rect 1360 10136 1540 10148
rect 1360 9739 1366 10136
rect 1534 9968 1540 10136
rect 1656 10136 1836 10148
rect 1656 9968 1662 10136
rect 1534 9908 1662 9968
rect 1534 9739 1540 9908
rect 1360 9727 1540 9739
rect 1656 9739 1662 9908
rect 1830 9739 1836 10136
rect 1656 9727 1836 9739
rect 1952 10136 2132 10148
rect 1952 9739 1958 10136
rect 2126 9968 2132 10136
rect 2248 10136 2428 10148
rect 2248 9968 2254 10136
rect 2126 9908 2254 9968
rect 2126 9739 2132 9908
rect 1952 9727 2132 9739
rect 2248 9739 2254 9908
rect 2422 9739 2428 10136
rect 2248 9727 2428 9739
rect 2544 10136 2724 10148
rect 2544 9739 2550 10136
rect 2718 9968 2724 10136
rect 2840 10136 3020 10148
rect 2840 9968 2846 10136
rect 2718 9908 2846 9968
rect 2718 9739 2724 9908
rect 2544 9727 2724 9739
rect 2840 9739 2846 9908
rect 3014 9739 3020 10136
rect 2840 9727 3020 9739
rect 3136 10136 3316 10148
rect 3136 9739 3142 10136
rect 3310 9968 3316 10136
rect 3432 10136 3612 10148
rect 3432 9968 3438 10136
rect 3310 9908 3438 9968
rect 3310 9739 3316 9908
rect 3136 9727 3316 9739
rect 3432 9739 3438 9908
rect 3606 9739 3612 10136
rect 3432 9727 3612 9739
rect 3728 10136 3908 10148
rect 3728 9739 3734 10136
rect 3902 9968 3908 10136
rect 4024 10136 4204 10148
rect 4024 9968 4030 10136
rect 3902 9908 4030 9968
rect 3902 9739 3908 9908
rect 3728 9727 3908 9739
rect 4024 9739 4030 9908
rect 4198 9739 4204 10136
rect 4024 9727 4204 9739
rect 4320 10136 4500 10148
rect 4320 9739 4326 10136
rect 4494 9739 4500 10136
rect 4320 9727 4500 9739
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
rect 1064 581 1244 593
rect 1064 184 1070 581
rect 1238 413 1244 581
rect 1360 581 1540 593
rect 1360 413 1366 581
rect 1238 353 1366 413
rect 1238 184 1244 353
rect 1064 172 1244 184
rect 1360 184 1366 353
rect 1534 184 1540 581
rect 1360 172 1540 184
rect 1656 581 1836 593
rect 1656 184 1662 581
rect 1830 413 1836 581
rect 1952 581 2132 593
rect 1952 413 1958 581
rect 1830 353 1958 413
rect 1830 184 1836 353
rect 1656 172 1836 184
rect 1952 184 1958 353
rect 2126 184 2132 581
rect 1952 172 2132 184
rect 2248 581 2428 593
rect 2248 184 2254 581
rect 2422 413 2428 581
rect 2544 581 2724 593
rect 2544 413 2550 581
rect 2422 353 2550 413
rect 2422 184 2428 353
rect 2248 172 2428 184
rect 2544 184 2550 353
rect 2718 184 2724 581
rect 2544 172 2724 184
rect 2840 581 3020 593
rect 2840 184 2846 581
rect 3014 413 3020 581
rect 3136 581 3316 593
rect 3136 413 3142 581
rect 3014 353 3142 413
rect 3014 184 3020 353
rect 2840 172 3020 184
rect 3136 184 3142 353
rect 3310 184 3316 581
rect 3136 172 3316 184
rect 3432 581 3612 593
rect 3432 184 3438 581
rect 3606 413 3612 581
rect 3728 581 3908 593
rect 3728 413 3734 581
rect 3606 353 3734 413
rect 3606 184 3612 353
rect 3432 172 3612 184
rect 3728 184 3734 353
rect 3902 184 3908 581
rect 3728 172 3908 184
rect 4024 581 4204 593
rect 4024 184 4030 581
rect 4198 413 4204 581
rect 4320 581 4500 593
rect 4320 413 4326 581
rect 4198 353 4326 413
rect 4198 184 4204 353
rect 4024 172 4204 184
rect 4320 184 4326 353
rect 4494 184 4500 581
rect 4320 172 4500 184
rect 58 70 4618 76
rect 58 36 70 70
rect 4606 36 4618 70
rect 58 30 4618 36
<< labels >>
rlabel metal1 252 369 280 397 0 N
port 1 nsew signal bidirectional
rlabel metal1 4396 9924 4424 9952 0 P
port 2 nsew signal bidirectional
rlabel metal1 4561 39 4589 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_r2.tcl
<< end >>
