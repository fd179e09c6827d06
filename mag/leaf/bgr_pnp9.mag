magic
tech sky130A
magscale 1 2
timestamp 1797397648
<< checkpaint >>
rect -1260 -1260 3544 3544
<< pwell >>
rect 0 2131 2284 2284
rect 0 1641 153 2131
rect 643 1641 897 2131
rect 1387 1641 1641 2131
rect 2131 1641 2284 2131
rect 0 1387 2284 1641
rect 0 897 153 1387
rect 643 897 897 1387
rect 1387 897 1641 1387
rect 2131 897 2284 1387
rect 0 643 2284 897
rect 0 153 153 643
rect 643 153 897 643
rect 1387 153 1641 643
rect 2131 153 2284 643
rect 0 0 2284 153
<< nbase >>
rect 153 1641 643 2131
rect 897 1641 1387 2131
rect 1641 1641 2131 2131
rect 153 897 643 1387
rect 897 897 1387 1387
rect 1641 897 2131 1387
rect 153 153 643 643
rect 897 153 1387 643
rect 1641 153 2131 643
<< pdiff >>
rect 330 1937 466 1954
rect 330 1835 347 1937
rect 449 1835 466 1937
rect 330 1818 466 1835
rect 1074 1937 1210 1954
rect 1074 1835 1091 1937
rect 1193 1835 1210 1937
rect 1074 1818 1210 1835
rect 1818 1937 1954 1954
rect 1818 1835 1835 1937
rect 1937 1835 1954 1937
rect 1818 1818 1954 1835
rect 330 1193 466 1210
rect 330 1091 347 1193
rect 449 1091 466 1193
rect 330 1074 466 1091
rect 1074 1193 1210 1210
rect 1074 1091 1091 1193
rect 1193 1091 1210 1193
rect 1074 1074 1210 1091
rect 1818 1193 1954 1210
rect 1818 1091 1835 1193
rect 1937 1091 1954 1193
rect 1818 1074 1954 1091
rect 330 449 466 466
rect 330 347 347 449
rect 449 347 466 449
rect 330 330 466 347
rect 1074 449 1210 466
rect 1074 347 1091 449
rect 1193 347 1210 449
rect 1074 330 1210 347
rect 1818 449 1954 466
rect 1818 347 1835 449
rect 1937 347 1954 449
rect 1818 330 1954 347
<< pdiffc >>
rect 347 1835 449 1937
rect 1091 1835 1193 1937
rect 1835 1835 1937 1937
rect 347 1091 449 1193
rect 1091 1091 1193 1193
rect 1835 1091 1937 1193
rect 347 347 449 449
rect 1091 347 1193 449
rect 1835 347 1937 449
<< psubdiff >>
rect 26 2224 2258 2258
rect 26 2190 60 2224
rect 94 2190 128 2224
rect 162 2190 196 2224
rect 230 2190 264 2224
rect 298 2190 498 2224
rect 532 2190 566 2224
rect 600 2190 634 2224
rect 668 2190 702 2224
rect 736 2190 804 2224
rect 838 2190 872 2224
rect 906 2190 940 2224
rect 974 2190 1008 2224
rect 1042 2190 1242 2224
rect 1276 2190 1310 2224
rect 1344 2190 1378 2224
rect 1412 2190 1446 2224
rect 1480 2190 1548 2224
rect 1582 2190 1616 2224
rect 1650 2190 1684 2224
rect 1718 2190 1752 2224
rect 1786 2190 1986 2224
rect 2020 2190 2054 2224
rect 2088 2190 2122 2224
rect 2156 2190 2190 2224
rect 2224 2190 2258 2224
rect 26 2157 2258 2190
rect 26 2156 127 2157
rect 26 2122 60 2156
rect 94 2122 127 2156
rect 26 2088 127 2122
rect 669 2156 871 2157
rect 669 2122 702 2156
rect 736 2122 804 2156
rect 838 2122 871 2156
rect 26 2054 60 2088
rect 94 2054 127 2088
rect 26 2020 127 2054
rect 26 1986 60 2020
rect 94 1986 127 2020
rect 26 1786 127 1986
rect 26 1752 60 1786
rect 94 1752 127 1786
rect 26 1718 127 1752
rect 26 1684 60 1718
rect 94 1684 127 1718
rect 26 1650 127 1684
rect 669 2088 871 2122
rect 1413 2156 1615 2157
rect 1413 2122 1446 2156
rect 1480 2122 1548 2156
rect 1582 2122 1615 2156
rect 669 2054 702 2088
rect 736 2054 804 2088
rect 838 2054 871 2088
rect 669 2020 871 2054
rect 669 1986 702 2020
rect 736 1986 804 2020
rect 838 1986 871 2020
rect 669 1786 871 1986
rect 669 1752 702 1786
rect 736 1752 804 1786
rect 838 1752 871 1786
rect 669 1718 871 1752
rect 669 1684 702 1718
rect 736 1684 804 1718
rect 838 1684 871 1718
rect 26 1616 60 1650
rect 94 1616 127 1650
rect 26 1615 127 1616
rect 669 1650 871 1684
rect 1413 2088 1615 2122
rect 2157 2156 2258 2157
rect 2157 2122 2190 2156
rect 2224 2122 2258 2156
rect 1413 2054 1446 2088
rect 1480 2054 1548 2088
rect 1582 2054 1615 2088
rect 1413 2020 1615 2054
rect 1413 1986 1446 2020
rect 1480 1986 1548 2020
rect 1582 1986 1615 2020
rect 1413 1786 1615 1986
rect 1413 1752 1446 1786
rect 1480 1752 1548 1786
rect 1582 1752 1615 1786
rect 1413 1718 1615 1752
rect 1413 1684 1446 1718
rect 1480 1684 1548 1718
rect 1582 1684 1615 1718
rect 669 1616 702 1650
rect 736 1616 804 1650
rect 838 1616 871 1650
rect 669 1615 871 1616
rect 1413 1650 1615 1684
rect 2157 2088 2258 2122
rect 2157 2054 2190 2088
rect 2224 2054 2258 2088
rect 2157 2020 2258 2054
rect 2157 1986 2190 2020
rect 2224 1986 2258 2020
rect 2157 1786 2258 1986
rect 2157 1752 2190 1786
rect 2224 1752 2258 1786
rect 2157 1718 2258 1752
rect 2157 1684 2190 1718
rect 2224 1684 2258 1718
rect 1413 1616 1446 1650
rect 1480 1616 1548 1650
rect 1582 1616 1615 1650
rect 1413 1615 1615 1616
rect 2157 1650 2258 1684
rect 2157 1616 2190 1650
rect 2224 1616 2258 1650
rect 2157 1615 2258 1616
rect 26 1582 2258 1615
rect 26 1548 60 1582
rect 94 1548 128 1582
rect 162 1548 196 1582
rect 230 1548 264 1582
rect 298 1548 498 1582
rect 532 1548 566 1582
rect 600 1548 634 1582
rect 668 1548 702 1582
rect 736 1548 804 1582
rect 838 1548 872 1582
rect 906 1548 940 1582
rect 974 1548 1008 1582
rect 1042 1548 1242 1582
rect 1276 1548 1310 1582
rect 1344 1548 1378 1582
rect 1412 1548 1446 1582
rect 1480 1548 1548 1582
rect 1582 1548 1616 1582
rect 1650 1548 1684 1582
rect 1718 1548 1752 1582
rect 1786 1548 1986 1582
rect 2020 1548 2054 1582
rect 2088 1548 2122 1582
rect 2156 1548 2190 1582
rect 2224 1548 2258 1582
rect 26 1480 2258 1548
rect 26 1446 60 1480
rect 94 1446 128 1480
rect 162 1446 196 1480
rect 230 1446 264 1480
rect 298 1446 498 1480
rect 532 1446 566 1480
rect 600 1446 634 1480
rect 668 1446 702 1480
rect 736 1446 804 1480
rect 838 1446 872 1480
rect 906 1446 940 1480
rect 974 1446 1008 1480
rect 1042 1446 1242 1480
rect 1276 1446 1310 1480
rect 1344 1446 1378 1480
rect 1412 1446 1446 1480
rect 1480 1446 1548 1480
rect 1582 1446 1616 1480
rect 1650 1446 1684 1480
rect 1718 1446 1752 1480
rect 1786 1446 1986 1480
rect 2020 1446 2054 1480
rect 2088 1446 2122 1480
rect 2156 1446 2190 1480
rect 2224 1446 2258 1480
rect 26 1413 2258 1446
rect 26 1412 127 1413
rect 26 1378 60 1412
rect 94 1378 127 1412
rect 26 1344 127 1378
rect 669 1412 871 1413
rect 669 1378 702 1412
rect 736 1378 804 1412
rect 838 1378 871 1412
rect 26 1310 60 1344
rect 94 1310 127 1344
rect 26 1276 127 1310
rect 26 1242 60 1276
rect 94 1242 127 1276
rect 26 1042 127 1242
rect 26 1008 60 1042
rect 94 1008 127 1042
rect 26 974 127 1008
rect 26 940 60 974
rect 94 940 127 974
rect 26 906 127 940
rect 669 1344 871 1378
rect 1413 1412 1615 1413
rect 1413 1378 1446 1412
rect 1480 1378 1548 1412
rect 1582 1378 1615 1412
rect 669 1310 702 1344
rect 736 1310 804 1344
rect 838 1310 871 1344
rect 669 1276 871 1310
rect 669 1242 702 1276
rect 736 1242 804 1276
rect 838 1242 871 1276
rect 669 1042 871 1242
rect 669 1008 702 1042
rect 736 1008 804 1042
rect 838 1008 871 1042
rect 669 974 871 1008
rect 669 940 702 974
rect 736 940 804 974
rect 838 940 871 974
rect 26 872 60 906
rect 94 872 127 906
rect 26 871 127 872
rect 669 906 871 940
rect 1413 1344 1615 1378
rect 2157 1412 2258 1413
rect 2157 1378 2190 1412
rect 2224 1378 2258 1412
rect 1413 1310 1446 1344
rect 1480 1310 1548 1344
rect 1582 1310 1615 1344
rect 1413 1276 1615 1310
rect 1413 1242 1446 1276
rect 1480 1242 1548 1276
rect 1582 1242 1615 1276
rect 1413 1042 1615 1242
rect 1413 1008 1446 1042
rect 1480 1008 1548 1042
rect 1582 1008 1615 1042
rect 1413 974 1615 1008
rect 1413 940 1446 974
rect 1480 940 1548 974
rect 1582 940 1615 974
rect 669 872 702 906
rect 736 872 804 906
rect 838 872 871 906
rect 669 871 871 872
rect 1413 906 1615 940
rect 2157 1344 2258 1378
rect 2157 1310 2190 1344
rect 2224 1310 2258 1344
rect 2157 1276 2258 1310
rect 2157 1242 2190 1276
rect 2224 1242 2258 1276
rect 2157 1042 2258 1242
rect 2157 1008 2190 1042
rect 2224 1008 2258 1042
rect 2157 974 2258 1008
rect 2157 940 2190 974
rect 2224 940 2258 974
rect 1413 872 1446 906
rect 1480 872 1548 906
rect 1582 872 1615 906
rect 1413 871 1615 872
rect 2157 906 2258 940
rect 2157 872 2190 906
rect 2224 872 2258 906
rect 2157 871 2258 872
rect 26 838 2258 871
rect 26 804 60 838
rect 94 804 128 838
rect 162 804 196 838
rect 230 804 264 838
rect 298 804 498 838
rect 532 804 566 838
rect 600 804 634 838
rect 668 804 702 838
rect 736 804 804 838
rect 838 804 872 838
rect 906 804 940 838
rect 974 804 1008 838
rect 1042 804 1242 838
rect 1276 804 1310 838
rect 1344 804 1378 838
rect 1412 804 1446 838
rect 1480 804 1548 838
rect 1582 804 1616 838
rect 1650 804 1684 838
rect 1718 804 1752 838
rect 1786 804 1986 838
rect 2020 804 2054 838
rect 2088 804 2122 838
rect 2156 804 2190 838
rect 2224 804 2258 838
rect 26 736 2258 804
rect 26 702 60 736
rect 94 702 128 736
rect 162 702 196 736
rect 230 702 264 736
rect 298 702 498 736
rect 532 702 566 736
rect 600 702 634 736
rect 668 702 702 736
rect 736 702 804 736
rect 838 702 872 736
rect 906 702 940 736
rect 974 702 1008 736
rect 1042 702 1242 736
rect 1276 702 1310 736
rect 1344 702 1378 736
rect 1412 702 1446 736
rect 1480 702 1548 736
rect 1582 702 1616 736
rect 1650 702 1684 736
rect 1718 702 1752 736
rect 1786 702 1986 736
rect 2020 702 2054 736
rect 2088 702 2122 736
rect 2156 702 2190 736
rect 2224 702 2258 736
rect 26 669 2258 702
rect 26 668 127 669
rect 26 634 60 668
rect 94 634 127 668
rect 26 600 127 634
rect 669 668 871 669
rect 669 634 702 668
rect 736 634 804 668
rect 838 634 871 668
rect 26 566 60 600
rect 94 566 127 600
rect 26 532 127 566
rect 26 498 60 532
rect 94 498 127 532
rect 26 298 127 498
rect 26 264 60 298
rect 94 264 127 298
rect 26 230 127 264
rect 26 196 60 230
rect 94 196 127 230
rect 26 162 127 196
rect 669 600 871 634
rect 1413 668 1615 669
rect 1413 634 1446 668
rect 1480 634 1548 668
rect 1582 634 1615 668
rect 669 566 702 600
rect 736 566 804 600
rect 838 566 871 600
rect 669 532 871 566
rect 669 498 702 532
rect 736 498 804 532
rect 838 498 871 532
rect 669 298 871 498
rect 669 264 702 298
rect 736 264 804 298
rect 838 264 871 298
rect 669 230 871 264
rect 669 196 702 230
rect 736 196 804 230
rect 838 196 871 230
rect 26 128 60 162
rect 94 128 127 162
rect 26 127 127 128
rect 669 162 871 196
rect 1413 600 1615 634
rect 2157 668 2258 669
rect 2157 634 2190 668
rect 2224 634 2258 668
rect 1413 566 1446 600
rect 1480 566 1548 600
rect 1582 566 1615 600
rect 1413 532 1615 566
rect 1413 498 1446 532
rect 1480 498 1548 532
rect 1582 498 1615 532
rect 1413 298 1615 498
rect 1413 264 1446 298
rect 1480 264 1548 298
rect 1582 264 1615 298
rect 1413 230 1615 264
rect 1413 196 1446 230
rect 1480 196 1548 230
rect 1582 196 1615 230
rect 669 128 702 162
rect 736 128 804 162
rect 838 128 871 162
rect 669 127 871 128
rect 1413 162 1615 196
rect 2157 600 2258 634
rect 2157 566 2190 600
rect 2224 566 2258 600
rect 2157 532 2258 566
rect 2157 498 2190 532
rect 2224 498 2258 532
rect 2157 298 2258 498
rect 2157 264 2190 298
rect 2224 264 2258 298
rect 2157 230 2258 264
rect 2157 196 2190 230
rect 2224 196 2258 230
rect 1413 128 1446 162
rect 1480 128 1548 162
rect 1582 128 1615 162
rect 1413 127 1615 128
rect 2157 162 2258 196
rect 2157 128 2190 162
rect 2224 128 2258 162
rect 2157 127 2258 128
rect 26 94 2258 127
rect 26 60 60 94
rect 94 60 128 94
rect 162 60 196 94
rect 230 60 264 94
rect 298 60 498 94
rect 532 60 566 94
rect 600 60 634 94
rect 668 60 702 94
rect 736 60 804 94
rect 838 60 872 94
rect 906 60 940 94
rect 974 60 1008 94
rect 1042 60 1242 94
rect 1276 60 1310 94
rect 1344 60 1378 94
rect 1412 60 1446 94
rect 1480 60 1548 94
rect 1582 60 1616 94
rect 1650 60 1684 94
rect 1718 60 1752 94
rect 1786 60 1986 94
rect 2020 60 2054 94
rect 2088 60 2122 94
rect 2156 60 2190 94
rect 2224 60 2258 94
rect 26 26 2258 60
<< nsubdiff >>
rect 189 2071 607 2095
rect 189 2037 213 2071
rect 247 2037 281 2071
rect 315 2037 481 2071
rect 515 2037 549 2071
rect 583 2037 607 2071
rect 189 2023 607 2037
rect 189 2003 261 2023
rect 189 1969 213 2003
rect 247 1969 261 2003
rect 189 1803 261 1969
rect 535 2003 607 2023
rect 535 1969 549 2003
rect 583 1969 607 2003
rect 189 1769 213 1803
rect 247 1769 261 1803
rect 189 1749 261 1769
rect 535 1803 607 1969
rect 535 1769 549 1803
rect 583 1769 607 1803
rect 535 1749 607 1769
rect 189 1735 607 1749
rect 189 1701 213 1735
rect 247 1701 281 1735
rect 315 1701 481 1735
rect 515 1701 549 1735
rect 583 1701 607 1735
rect 189 1677 607 1701
rect 933 2071 1351 2095
rect 933 2037 957 2071
rect 991 2037 1025 2071
rect 1059 2037 1225 2071
rect 1259 2037 1293 2071
rect 1327 2037 1351 2071
rect 933 2023 1351 2037
rect 933 2003 1005 2023
rect 933 1969 957 2003
rect 991 1969 1005 2003
rect 933 1803 1005 1969
rect 1279 2003 1351 2023
rect 1279 1969 1293 2003
rect 1327 1969 1351 2003
rect 933 1769 957 1803
rect 991 1769 1005 1803
rect 933 1749 1005 1769
rect 1279 1803 1351 1969
rect 1279 1769 1293 1803
rect 1327 1769 1351 1803
rect 1279 1749 1351 1769
rect 933 1735 1351 1749
rect 933 1701 957 1735
rect 991 1701 1025 1735
rect 1059 1701 1225 1735
rect 1259 1701 1293 1735
rect 1327 1701 1351 1735
rect 933 1677 1351 1701
rect 1677 2071 2095 2095
rect 1677 2037 1701 2071
rect 1735 2037 1769 2071
rect 1803 2037 1969 2071
rect 2003 2037 2037 2071
rect 2071 2037 2095 2071
rect 1677 2023 2095 2037
rect 1677 2003 1749 2023
rect 1677 1969 1701 2003
rect 1735 1969 1749 2003
rect 1677 1803 1749 1969
rect 2023 2003 2095 2023
rect 2023 1969 2037 2003
rect 2071 1969 2095 2003
rect 1677 1769 1701 1803
rect 1735 1769 1749 1803
rect 1677 1749 1749 1769
rect 2023 1803 2095 1969
rect 2023 1769 2037 1803
rect 2071 1769 2095 1803
rect 2023 1749 2095 1769
rect 1677 1735 2095 1749
rect 1677 1701 1701 1735
rect 1735 1701 1769 1735
rect 1803 1701 1969 1735
rect 2003 1701 2037 1735
rect 2071 1701 2095 1735
rect 1677 1677 2095 1701
rect 189 1327 607 1351
rect 189 1293 213 1327
rect 247 1293 281 1327
rect 315 1293 481 1327
rect 515 1293 549 1327
rect 583 1293 607 1327
rect 189 1279 607 1293
rect 189 1259 261 1279
rect 189 1225 213 1259
rect 247 1225 261 1259
rect 189 1059 261 1225
rect 535 1259 607 1279
rect 535 1225 549 1259
rect 583 1225 607 1259
rect 189 1025 213 1059
rect 247 1025 261 1059
rect 189 1005 261 1025
rect 535 1059 607 1225
rect 535 1025 549 1059
rect 583 1025 607 1059
rect 535 1005 607 1025
rect 189 991 607 1005
rect 189 957 213 991
rect 247 957 281 991
rect 315 957 481 991
rect 515 957 549 991
rect 583 957 607 991
rect 189 933 607 957
rect 933 1327 1351 1351
rect 933 1293 957 1327
rect 991 1293 1025 1327
rect 1059 1293 1225 1327
rect 1259 1293 1293 1327
rect 1327 1293 1351 1327
rect 933 1279 1351 1293
rect 933 1259 1005 1279
rect 933 1225 957 1259
rect 991 1225 1005 1259
rect 933 1059 1005 1225
rect 1279 1259 1351 1279
rect 1279 1225 1293 1259
rect 1327 1225 1351 1259
rect 933 1025 957 1059
rect 991 1025 1005 1059
rect 933 1005 1005 1025
rect 1279 1059 1351 1225
rect 1279 1025 1293 1059
rect 1327 1025 1351 1059
rect 1279 1005 1351 1025
rect 933 991 1351 1005
rect 933 957 957 991
rect 991 957 1025 991
rect 1059 957 1225 991
rect 1259 957 1293 991
rect 1327 957 1351 991
rect 933 933 1351 957
rect 1677 1327 2095 1351
rect 1677 1293 1701 1327
rect 1735 1293 1769 1327
rect 1803 1293 1969 1327
rect 2003 1293 2037 1327
rect 2071 1293 2095 1327
rect 1677 1279 2095 1293
rect 1677 1259 1749 1279
rect 1677 1225 1701 1259
rect 1735 1225 1749 1259
rect 1677 1059 1749 1225
rect 2023 1259 2095 1279
rect 2023 1225 2037 1259
rect 2071 1225 2095 1259
rect 1677 1025 1701 1059
rect 1735 1025 1749 1059
rect 1677 1005 1749 1025
rect 2023 1059 2095 1225
rect 2023 1025 2037 1059
rect 2071 1025 2095 1059
rect 2023 1005 2095 1025
rect 1677 991 2095 1005
rect 1677 957 1701 991
rect 1735 957 1769 991
rect 1803 957 1969 991
rect 2003 957 2037 991
rect 2071 957 2095 991
rect 1677 933 2095 957
rect 189 583 607 607
rect 189 549 213 583
rect 247 549 281 583
rect 315 549 481 583
rect 515 549 549 583
rect 583 549 607 583
rect 189 535 607 549
rect 189 515 261 535
rect 189 481 213 515
rect 247 481 261 515
rect 189 315 261 481
rect 535 515 607 535
rect 535 481 549 515
rect 583 481 607 515
rect 189 281 213 315
rect 247 281 261 315
rect 189 261 261 281
rect 535 315 607 481
rect 535 281 549 315
rect 583 281 607 315
rect 535 261 607 281
rect 189 247 607 261
rect 189 213 213 247
rect 247 213 281 247
rect 315 213 481 247
rect 515 213 549 247
rect 583 213 607 247
rect 189 189 607 213
rect 933 583 1351 607
rect 933 549 957 583
rect 991 549 1025 583
rect 1059 549 1225 583
rect 1259 549 1293 583
rect 1327 549 1351 583
rect 933 535 1351 549
rect 933 515 1005 535
rect 933 481 957 515
rect 991 481 1005 515
rect 933 315 1005 481
rect 1279 515 1351 535
rect 1279 481 1293 515
rect 1327 481 1351 515
rect 933 281 957 315
rect 991 281 1005 315
rect 933 261 1005 281
rect 1279 315 1351 481
rect 1279 281 1293 315
rect 1327 281 1351 315
rect 1279 261 1351 281
rect 933 247 1351 261
rect 933 213 957 247
rect 991 213 1025 247
rect 1059 213 1225 247
rect 1259 213 1293 247
rect 1327 213 1351 247
rect 933 189 1351 213
rect 1677 583 2095 607
rect 1677 549 1701 583
rect 1735 549 1769 583
rect 1803 549 1969 583
rect 2003 549 2037 583
rect 2071 549 2095 583
rect 1677 535 2095 549
rect 1677 515 1749 535
rect 1677 481 1701 515
rect 1735 481 1749 515
rect 1677 315 1749 481
rect 2023 515 2095 535
rect 2023 481 2037 515
rect 2071 481 2095 515
rect 1677 281 1701 315
rect 1735 281 1749 315
rect 1677 261 1749 281
rect 2023 315 2095 481
rect 2023 281 2037 315
rect 2071 281 2095 315
rect 2023 261 2095 281
rect 1677 247 2095 261
rect 1677 213 1701 247
rect 1735 213 1769 247
rect 1803 213 1969 247
rect 2003 213 2037 247
rect 2071 213 2095 247
rect 1677 189 2095 213
<< psubdiffcont >>
rect 60 2190 94 2224
rect 128 2190 162 2224
rect 196 2190 230 2224
rect 264 2190 298 2224
rect 498 2190 532 2224
rect 566 2190 600 2224
rect 634 2190 668 2224
rect 702 2190 736 2224
rect 804 2190 838 2224
rect 872 2190 906 2224
rect 940 2190 974 2224
rect 1008 2190 1042 2224
rect 1242 2190 1276 2224
rect 1310 2190 1344 2224
rect 1378 2190 1412 2224
rect 1446 2190 1480 2224
rect 1548 2190 1582 2224
rect 1616 2190 1650 2224
rect 1684 2190 1718 2224
rect 1752 2190 1786 2224
rect 1986 2190 2020 2224
rect 2054 2190 2088 2224
rect 2122 2190 2156 2224
rect 2190 2190 2224 2224
rect 60 2122 94 2156
rect 702 2122 736 2156
rect 804 2122 838 2156
rect 60 2054 94 2088
rect 60 1986 94 2020
rect 60 1752 94 1786
rect 60 1684 94 1718
rect 1446 2122 1480 2156
rect 1548 2122 1582 2156
rect 702 2054 736 2088
rect 804 2054 838 2088
rect 702 1986 736 2020
rect 804 1986 838 2020
rect 702 1752 736 1786
rect 804 1752 838 1786
rect 702 1684 736 1718
rect 804 1684 838 1718
rect 60 1616 94 1650
rect 2190 2122 2224 2156
rect 1446 2054 1480 2088
rect 1548 2054 1582 2088
rect 1446 1986 1480 2020
rect 1548 1986 1582 2020
rect 1446 1752 1480 1786
rect 1548 1752 1582 1786
rect 1446 1684 1480 1718
rect 1548 1684 1582 1718
rect 702 1616 736 1650
rect 804 1616 838 1650
rect 2190 2054 2224 2088
rect 2190 1986 2224 2020
rect 2190 1752 2224 1786
rect 2190 1684 2224 1718
rect 1446 1616 1480 1650
rect 1548 1616 1582 1650
rect 2190 1616 2224 1650
rect 60 1548 94 1582
rect 128 1548 162 1582
rect 196 1548 230 1582
rect 264 1548 298 1582
rect 498 1548 532 1582
rect 566 1548 600 1582
rect 634 1548 668 1582
rect 702 1548 736 1582
rect 804 1548 838 1582
rect 872 1548 906 1582
rect 940 1548 974 1582
rect 1008 1548 1042 1582
rect 1242 1548 1276 1582
rect 1310 1548 1344 1582
rect 1378 1548 1412 1582
rect 1446 1548 1480 1582
rect 1548 1548 1582 1582
rect 1616 1548 1650 1582
rect 1684 1548 1718 1582
rect 1752 1548 1786 1582
rect 1986 1548 2020 1582
rect 2054 1548 2088 1582
rect 2122 1548 2156 1582
rect 2190 1548 2224 1582
rect 60 1446 94 1480
rect 128 1446 162 1480
rect 196 1446 230 1480
rect 264 1446 298 1480
rect 498 1446 532 1480
rect 566 1446 600 1480
rect 634 1446 668 1480
rect 702 1446 736 1480
rect 804 1446 838 1480
rect 872 1446 906 1480
rect 940 1446 974 1480
rect 1008 1446 1042 1480
rect 1242 1446 1276 1480
rect 1310 1446 1344 1480
rect 1378 1446 1412 1480
rect 1446 1446 1480 1480
rect 1548 1446 1582 1480
rect 1616 1446 1650 1480
rect 1684 1446 1718 1480
rect 1752 1446 1786 1480
rect 1986 1446 2020 1480
rect 2054 1446 2088 1480
rect 2122 1446 2156 1480
rect 2190 1446 2224 1480
rect 60 1378 94 1412
rect 702 1378 736 1412
rect 804 1378 838 1412
rect 60 1310 94 1344
rect 60 1242 94 1276
rect 60 1008 94 1042
rect 60 940 94 974
rect 1446 1378 1480 1412
rect 1548 1378 1582 1412
rect 702 1310 736 1344
rect 804 1310 838 1344
rect 702 1242 736 1276
rect 804 1242 838 1276
rect 702 1008 736 1042
rect 804 1008 838 1042
rect 702 940 736 974
rect 804 940 838 974
rect 60 872 94 906
rect 2190 1378 2224 1412
rect 1446 1310 1480 1344
rect 1548 1310 1582 1344
rect 1446 1242 1480 1276
rect 1548 1242 1582 1276
rect 1446 1008 1480 1042
rect 1548 1008 1582 1042
rect 1446 940 1480 974
rect 1548 940 1582 974
rect 702 872 736 906
rect 804 872 838 906
rect 2190 1310 2224 1344
rect 2190 1242 2224 1276
rect 2190 1008 2224 1042
rect 2190 940 2224 974
rect 1446 872 1480 906
rect 1548 872 1582 906
rect 2190 872 2224 906
rect 60 804 94 838
rect 128 804 162 838
rect 196 804 230 838
rect 264 804 298 838
rect 498 804 532 838
rect 566 804 600 838
rect 634 804 668 838
rect 702 804 736 838
rect 804 804 838 838
rect 872 804 906 838
rect 940 804 974 838
rect 1008 804 1042 838
rect 1242 804 1276 838
rect 1310 804 1344 838
rect 1378 804 1412 838
rect 1446 804 1480 838
rect 1548 804 1582 838
rect 1616 804 1650 838
rect 1684 804 1718 838
rect 1752 804 1786 838
rect 1986 804 2020 838
rect 2054 804 2088 838
rect 2122 804 2156 838
rect 2190 804 2224 838
rect 60 702 94 736
rect 128 702 162 736
rect 196 702 230 736
rect 264 702 298 736
rect 498 702 532 736
rect 566 702 600 736
rect 634 702 668 736
rect 702 702 736 736
rect 804 702 838 736
rect 872 702 906 736
rect 940 702 974 736
rect 1008 702 1042 736
rect 1242 702 1276 736
rect 1310 702 1344 736
rect 1378 702 1412 736
rect 1446 702 1480 736
rect 1548 702 1582 736
rect 1616 702 1650 736
rect 1684 702 1718 736
rect 1752 702 1786 736
rect 1986 702 2020 736
rect 2054 702 2088 736
rect 2122 702 2156 736
rect 2190 702 2224 736
rect 60 634 94 668
rect 702 634 736 668
rect 804 634 838 668
rect 60 566 94 600
rect 60 498 94 532
rect 60 264 94 298
rect 60 196 94 230
rect 1446 634 1480 668
rect 1548 634 1582 668
rect 702 566 736 600
rect 804 566 838 600
rect 702 498 736 532
rect 804 498 838 532
rect 702 264 736 298
rect 804 264 838 298
rect 702 196 736 230
rect 804 196 838 230
rect 60 128 94 162
rect 2190 634 2224 668
rect 1446 566 1480 600
rect 1548 566 1582 600
rect 1446 498 1480 532
rect 1548 498 1582 532
rect 1446 264 1480 298
rect 1548 264 1582 298
rect 1446 196 1480 230
rect 1548 196 1582 230
rect 702 128 736 162
rect 804 128 838 162
rect 2190 566 2224 600
rect 2190 498 2224 532
rect 2190 264 2224 298
rect 2190 196 2224 230
rect 1446 128 1480 162
rect 1548 128 1582 162
rect 2190 128 2224 162
rect 60 60 94 94
rect 128 60 162 94
rect 196 60 230 94
rect 264 60 298 94
rect 498 60 532 94
rect 566 60 600 94
rect 634 60 668 94
rect 702 60 736 94
rect 804 60 838 94
rect 872 60 906 94
rect 940 60 974 94
rect 1008 60 1042 94
rect 1242 60 1276 94
rect 1310 60 1344 94
rect 1378 60 1412 94
rect 1446 60 1480 94
rect 1548 60 1582 94
rect 1616 60 1650 94
rect 1684 60 1718 94
rect 1752 60 1786 94
rect 1986 60 2020 94
rect 2054 60 2088 94
rect 2122 60 2156 94
rect 2190 60 2224 94
<< nsubdiffcont >>
rect 213 2037 247 2071
rect 281 2037 315 2071
rect 481 2037 515 2071
rect 549 2037 583 2071
rect 213 1969 247 2003
rect 549 1969 583 2003
rect 213 1769 247 1803
rect 549 1769 583 1803
rect 213 1701 247 1735
rect 281 1701 315 1735
rect 481 1701 515 1735
rect 549 1701 583 1735
rect 957 2037 991 2071
rect 1025 2037 1059 2071
rect 1225 2037 1259 2071
rect 1293 2037 1327 2071
rect 957 1969 991 2003
rect 1293 1969 1327 2003
rect 957 1769 991 1803
rect 1293 1769 1327 1803
rect 957 1701 991 1735
rect 1025 1701 1059 1735
rect 1225 1701 1259 1735
rect 1293 1701 1327 1735
rect 1701 2037 1735 2071
rect 1769 2037 1803 2071
rect 1969 2037 2003 2071
rect 2037 2037 2071 2071
rect 1701 1969 1735 2003
rect 2037 1969 2071 2003
rect 1701 1769 1735 1803
rect 2037 1769 2071 1803
rect 1701 1701 1735 1735
rect 1769 1701 1803 1735
rect 1969 1701 2003 1735
rect 2037 1701 2071 1735
rect 213 1293 247 1327
rect 281 1293 315 1327
rect 481 1293 515 1327
rect 549 1293 583 1327
rect 213 1225 247 1259
rect 549 1225 583 1259
rect 213 1025 247 1059
rect 549 1025 583 1059
rect 213 957 247 991
rect 281 957 315 991
rect 481 957 515 991
rect 549 957 583 991
rect 957 1293 991 1327
rect 1025 1293 1059 1327
rect 1225 1293 1259 1327
rect 1293 1293 1327 1327
rect 957 1225 991 1259
rect 1293 1225 1327 1259
rect 957 1025 991 1059
rect 1293 1025 1327 1059
rect 957 957 991 991
rect 1025 957 1059 991
rect 1225 957 1259 991
rect 1293 957 1327 991
rect 1701 1293 1735 1327
rect 1769 1293 1803 1327
rect 1969 1293 2003 1327
rect 2037 1293 2071 1327
rect 1701 1225 1735 1259
rect 2037 1225 2071 1259
rect 1701 1025 1735 1059
rect 2037 1025 2071 1059
rect 1701 957 1735 991
rect 1769 957 1803 991
rect 1969 957 2003 991
rect 2037 957 2071 991
rect 213 549 247 583
rect 281 549 315 583
rect 481 549 515 583
rect 549 549 583 583
rect 213 481 247 515
rect 549 481 583 515
rect 213 281 247 315
rect 549 281 583 315
rect 213 213 247 247
rect 281 213 315 247
rect 481 213 515 247
rect 549 213 583 247
rect 957 549 991 583
rect 1025 549 1059 583
rect 1225 549 1259 583
rect 1293 549 1327 583
rect 957 481 991 515
rect 1293 481 1327 515
rect 957 281 991 315
rect 1293 281 1327 315
rect 957 213 991 247
rect 1025 213 1059 247
rect 1225 213 1259 247
rect 1293 213 1327 247
rect 1701 549 1735 583
rect 1769 549 1803 583
rect 1969 549 2003 583
rect 2037 549 2071 583
rect 1701 481 1735 515
rect 2037 481 2071 515
rect 1701 281 1735 315
rect 2037 281 2071 315
rect 1701 213 1735 247
rect 1769 213 1803 247
rect 1969 213 2003 247
rect 2037 213 2071 247
<< locali >>
rect 26 2224 2258 2258
rect 26 2190 60 2224
rect 94 2190 128 2224
rect 162 2190 196 2224
rect 230 2190 264 2224
rect 298 2190 498 2224
rect 532 2190 566 2224
rect 600 2190 634 2224
rect 668 2190 702 2224
rect 736 2190 804 2224
rect 838 2190 872 2224
rect 906 2190 940 2224
rect 974 2190 1008 2224
rect 1042 2190 1242 2224
rect 1276 2190 1310 2224
rect 1344 2190 1378 2224
rect 1412 2190 1446 2224
rect 1480 2190 1548 2224
rect 1582 2190 1616 2224
rect 1650 2190 1684 2224
rect 1718 2190 1752 2224
rect 1786 2190 1986 2224
rect 2020 2190 2054 2224
rect 2088 2190 2122 2224
rect 2156 2190 2190 2224
rect 2224 2190 2258 2224
rect 26 2157 2258 2190
rect 26 2156 127 2157
rect 26 2122 60 2156
rect 94 2122 127 2156
rect 26 2088 127 2122
rect 669 2156 871 2157
rect 669 2122 702 2156
rect 736 2122 804 2156
rect 838 2122 871 2156
rect 26 2054 60 2088
rect 94 2054 127 2088
rect 26 2020 127 2054
rect 26 1986 60 2020
rect 94 1986 127 2020
rect 26 1916 127 1986
rect 189 2071 607 2095
rect 189 2037 213 2071
rect 247 2037 281 2071
rect 315 2037 481 2071
rect 515 2037 549 2071
rect 583 2037 607 2071
rect 189 2023 607 2037
rect 189 2003 261 2023
rect 189 1969 213 2003
rect 247 1969 261 2003
rect 189 1916 261 1969
rect 535 2003 607 2023
rect 535 1969 549 2003
rect 583 1969 607 2003
rect 26 1856 261 1916
rect 26 1786 127 1856
rect 26 1752 60 1786
rect 94 1752 127 1786
rect 26 1718 127 1752
rect 26 1684 60 1718
rect 94 1684 127 1718
rect 26 1650 127 1684
rect 189 1803 261 1856
rect 319 1951 477 1965
rect 319 1917 333 1951
rect 367 1937 429 1951
rect 463 1917 477 1951
rect 319 1855 347 1917
rect 449 1855 477 1917
rect 319 1821 333 1855
rect 367 1821 429 1835
rect 463 1821 477 1855
rect 319 1807 477 1821
rect 189 1769 213 1803
rect 247 1769 261 1803
rect 189 1749 261 1769
rect 535 1803 607 1969
rect 535 1769 549 1803
rect 583 1769 607 1803
rect 535 1749 607 1769
rect 189 1735 607 1749
rect 189 1701 213 1735
rect 247 1701 281 1735
rect 315 1701 481 1735
rect 515 1701 549 1735
rect 583 1701 607 1735
rect 189 1677 607 1701
rect 669 2088 871 2122
rect 1413 2156 1615 2157
rect 1413 2122 1446 2156
rect 1480 2122 1548 2156
rect 1582 2122 1615 2156
rect 669 2054 702 2088
rect 736 2054 804 2088
rect 838 2054 871 2088
rect 669 2020 871 2054
rect 669 1986 702 2020
rect 736 1986 804 2020
rect 838 1986 871 2020
rect 669 1916 871 1986
rect 933 2071 1351 2095
rect 933 2037 957 2071
rect 991 2037 1025 2071
rect 1059 2037 1225 2071
rect 1259 2037 1293 2071
rect 1327 2037 1351 2071
rect 933 2023 1351 2037
rect 933 2003 1005 2023
rect 933 1969 957 2003
rect 991 1969 1005 2003
rect 933 1916 1005 1969
rect 1279 2003 1351 2023
rect 1279 1969 1293 2003
rect 1327 1969 1351 2003
rect 669 1856 1005 1916
rect 669 1786 871 1856
rect 669 1752 702 1786
rect 736 1752 804 1786
rect 838 1752 871 1786
rect 669 1718 871 1752
rect 669 1684 702 1718
rect 736 1684 804 1718
rect 838 1684 871 1718
rect 26 1616 60 1650
rect 94 1616 127 1650
rect 26 1615 127 1616
rect 669 1650 871 1684
rect 933 1803 1005 1856
rect 1063 1951 1221 1965
rect 1063 1917 1077 1951
rect 1111 1937 1173 1951
rect 1207 1917 1221 1951
rect 1063 1855 1091 1917
rect 1193 1855 1221 1917
rect 1063 1821 1077 1855
rect 1111 1821 1173 1835
rect 1207 1821 1221 1855
rect 1063 1807 1221 1821
rect 933 1769 957 1803
rect 991 1769 1005 1803
rect 933 1749 1005 1769
rect 1279 1803 1351 1969
rect 1279 1769 1293 1803
rect 1327 1769 1351 1803
rect 1279 1749 1351 1769
rect 933 1735 1351 1749
rect 933 1701 957 1735
rect 991 1701 1025 1735
rect 1059 1701 1225 1735
rect 1259 1701 1293 1735
rect 1327 1701 1351 1735
rect 933 1677 1351 1701
rect 1413 2088 1615 2122
rect 2157 2156 2258 2157
rect 2157 2122 2190 2156
rect 2224 2122 2258 2156
rect 1413 2054 1446 2088
rect 1480 2054 1548 2088
rect 1582 2054 1615 2088
rect 1413 2020 1615 2054
rect 1413 1986 1446 2020
rect 1480 1986 1548 2020
rect 1582 1986 1615 2020
rect 1413 1916 1615 1986
rect 1677 2071 2095 2095
rect 1677 2037 1701 2071
rect 1735 2037 1769 2071
rect 1803 2037 1969 2071
rect 2003 2037 2037 2071
rect 2071 2037 2095 2071
rect 1677 2023 2095 2037
rect 1677 2003 1749 2023
rect 1677 1969 1701 2003
rect 1735 1969 1749 2003
rect 1677 1916 1749 1969
rect 2023 2003 2095 2023
rect 2023 1969 2037 2003
rect 2071 1969 2095 2003
rect 1413 1856 1749 1916
rect 1413 1786 1615 1856
rect 1413 1752 1446 1786
rect 1480 1752 1548 1786
rect 1582 1752 1615 1786
rect 1413 1718 1615 1752
rect 1413 1684 1446 1718
rect 1480 1684 1548 1718
rect 1582 1684 1615 1718
rect 669 1616 702 1650
rect 736 1616 804 1650
rect 838 1616 871 1650
rect 669 1615 871 1616
rect 1413 1650 1615 1684
rect 1677 1803 1749 1856
rect 1807 1951 1965 1965
rect 1807 1917 1821 1951
rect 1855 1937 1917 1951
rect 1951 1917 1965 1951
rect 1807 1855 1835 1917
rect 1937 1855 1965 1917
rect 1807 1821 1821 1855
rect 1855 1821 1917 1835
rect 1951 1821 1965 1855
rect 1807 1807 1965 1821
rect 1677 1769 1701 1803
rect 1735 1769 1749 1803
rect 1677 1749 1749 1769
rect 2023 1803 2095 1969
rect 2023 1769 2037 1803
rect 2071 1769 2095 1803
rect 2023 1749 2095 1769
rect 1677 1735 2095 1749
rect 1677 1701 1701 1735
rect 1735 1701 1769 1735
rect 1803 1701 1969 1735
rect 2003 1701 2037 1735
rect 2071 1701 2095 1735
rect 1677 1677 2095 1701
rect 2157 2088 2258 2122
rect 2157 2054 2190 2088
rect 2224 2054 2258 2088
rect 2157 2020 2258 2054
rect 2157 1986 2190 2020
rect 2224 1986 2258 2020
rect 2157 1786 2258 1986
rect 2157 1752 2190 1786
rect 2224 1752 2258 1786
rect 2157 1718 2258 1752
rect 2157 1684 2190 1718
rect 2224 1684 2258 1718
rect 1413 1616 1446 1650
rect 1480 1616 1548 1650
rect 1582 1616 1615 1650
rect 1413 1615 1615 1616
rect 2157 1650 2258 1684
rect 2157 1616 2190 1650
rect 2224 1616 2258 1650
rect 2157 1615 2258 1616
rect 26 1582 2258 1615
rect 26 1548 60 1582
rect 94 1548 128 1582
rect 162 1548 196 1582
rect 230 1548 264 1582
rect 298 1548 498 1582
rect 532 1548 566 1582
rect 600 1548 634 1582
rect 668 1548 702 1582
rect 736 1548 804 1582
rect 838 1548 872 1582
rect 906 1548 940 1582
rect 974 1548 1008 1582
rect 1042 1548 1242 1582
rect 1276 1548 1310 1582
rect 1344 1548 1378 1582
rect 1412 1548 1446 1582
rect 1480 1548 1548 1582
rect 1582 1548 1616 1582
rect 1650 1548 1684 1582
rect 1718 1548 1752 1582
rect 1786 1548 1986 1582
rect 2020 1548 2054 1582
rect 2088 1548 2122 1582
rect 2156 1548 2190 1582
rect 2224 1548 2258 1582
rect 26 1480 2258 1548
rect 26 1446 60 1480
rect 94 1446 128 1480
rect 162 1446 196 1480
rect 230 1446 264 1480
rect 298 1446 498 1480
rect 532 1446 566 1480
rect 600 1446 634 1480
rect 668 1446 702 1480
rect 736 1446 804 1480
rect 838 1446 872 1480
rect 906 1446 940 1480
rect 974 1446 1008 1480
rect 1042 1446 1242 1480
rect 1276 1446 1310 1480
rect 1344 1446 1378 1480
rect 1412 1446 1446 1480
rect 1480 1446 1548 1480
rect 1582 1446 1616 1480
rect 1650 1446 1684 1480
rect 1718 1446 1752 1480
rect 1786 1446 1986 1480
rect 2020 1446 2054 1480
rect 2088 1446 2122 1480
rect 2156 1446 2190 1480
rect 2224 1446 2258 1480
rect 26 1413 2258 1446
rect 26 1412 127 1413
rect 26 1378 60 1412
rect 94 1378 127 1412
rect 26 1344 127 1378
rect 669 1412 871 1413
rect 669 1378 702 1412
rect 736 1378 804 1412
rect 838 1378 871 1412
rect 26 1310 60 1344
rect 94 1310 127 1344
rect 26 1276 127 1310
rect 26 1242 60 1276
rect 94 1242 127 1276
rect 26 1172 127 1242
rect 189 1327 607 1351
rect 189 1293 213 1327
rect 247 1293 281 1327
rect 315 1293 481 1327
rect 515 1293 549 1327
rect 583 1293 607 1327
rect 189 1279 607 1293
rect 189 1259 261 1279
rect 189 1225 213 1259
rect 247 1225 261 1259
rect 189 1172 261 1225
rect 535 1259 607 1279
rect 535 1225 549 1259
rect 583 1225 607 1259
rect 26 1112 261 1172
rect 26 1042 127 1112
rect 26 1008 60 1042
rect 94 1008 127 1042
rect 26 974 127 1008
rect 26 940 60 974
rect 94 940 127 974
rect 26 906 127 940
rect 189 1059 261 1112
rect 319 1207 477 1221
rect 319 1173 333 1207
rect 367 1193 429 1207
rect 463 1173 477 1207
rect 319 1111 347 1173
rect 449 1111 477 1173
rect 319 1077 333 1111
rect 367 1077 429 1091
rect 463 1077 477 1111
rect 319 1063 477 1077
rect 189 1025 213 1059
rect 247 1025 261 1059
rect 189 1005 261 1025
rect 535 1059 607 1225
rect 535 1025 549 1059
rect 583 1025 607 1059
rect 535 1005 607 1025
rect 189 991 607 1005
rect 189 957 213 991
rect 247 957 281 991
rect 315 957 481 991
rect 515 957 549 991
rect 583 957 607 991
rect 189 933 607 957
rect 669 1344 871 1378
rect 1413 1412 1615 1413
rect 1413 1378 1446 1412
rect 1480 1378 1548 1412
rect 1582 1378 1615 1412
rect 669 1310 702 1344
rect 736 1310 804 1344
rect 838 1310 871 1344
rect 669 1276 871 1310
rect 669 1242 702 1276
rect 736 1242 804 1276
rect 838 1242 871 1276
rect 669 1172 871 1242
rect 933 1327 1351 1351
rect 933 1293 957 1327
rect 991 1293 1025 1327
rect 1059 1293 1225 1327
rect 1259 1293 1293 1327
rect 1327 1293 1351 1327
rect 933 1279 1351 1293
rect 933 1259 1005 1279
rect 933 1225 957 1259
rect 991 1225 1005 1259
rect 933 1172 1005 1225
rect 1279 1259 1351 1279
rect 1279 1225 1293 1259
rect 1327 1225 1351 1259
rect 669 1112 1005 1172
rect 669 1042 871 1112
rect 669 1008 702 1042
rect 736 1008 804 1042
rect 838 1008 871 1042
rect 669 974 871 1008
rect 669 940 702 974
rect 736 940 804 974
rect 838 940 871 974
rect 26 872 60 906
rect 94 872 127 906
rect 26 871 127 872
rect 669 906 871 940
rect 933 1059 1005 1112
rect 1063 1207 1221 1221
rect 1063 1173 1077 1207
rect 1111 1193 1173 1207
rect 1207 1173 1221 1207
rect 1063 1111 1091 1173
rect 1193 1111 1221 1173
rect 1063 1077 1077 1111
rect 1111 1077 1173 1091
rect 1207 1077 1221 1111
rect 1063 1063 1221 1077
rect 933 1025 957 1059
rect 991 1025 1005 1059
rect 933 1005 1005 1025
rect 1279 1059 1351 1225
rect 1279 1025 1293 1059
rect 1327 1025 1351 1059
rect 1279 1005 1351 1025
rect 933 991 1351 1005
rect 933 957 957 991
rect 991 957 1025 991
rect 1059 957 1225 991
rect 1259 957 1293 991
rect 1327 957 1351 991
rect 933 933 1351 957
rect 1413 1344 1615 1378
rect 2157 1412 2258 1413
rect 2157 1378 2190 1412
rect 2224 1378 2258 1412
rect 1413 1310 1446 1344
rect 1480 1310 1548 1344
rect 1582 1310 1615 1344
rect 1413 1276 1615 1310
rect 1413 1242 1446 1276
rect 1480 1242 1548 1276
rect 1582 1242 1615 1276
rect 1413 1172 1615 1242
rect 1677 1327 2095 1351
rect 1677 1293 1701 1327
rect 1735 1293 1769 1327
rect 1803 1293 1969 1327
rect 2003 1293 2037 1327
rect 2071 1293 2095 1327
rect 1677 1279 2095 1293
rect 1677 1259 1749 1279
rect 1677 1225 1701 1259
rect 1735 1225 1749 1259
rect 1677 1172 1749 1225
rect 2023 1259 2095 1279
rect 2023 1225 2037 1259
rect 2071 1225 2095 1259
rect 1413 1112 1749 1172
rect 1413 1042 1615 1112
rect 1413 1008 1446 1042
rect 1480 1008 1548 1042
rect 1582 1008 1615 1042
rect 1413 974 1615 1008
rect 1413 940 1446 974
rect 1480 940 1548 974
rect 1582 940 1615 974
rect 669 872 702 906
rect 736 872 804 906
rect 838 872 871 906
rect 669 871 871 872
rect 1413 906 1615 940
rect 1677 1059 1749 1112
rect 1807 1207 1965 1221
rect 1807 1173 1821 1207
rect 1855 1193 1917 1207
rect 1951 1173 1965 1207
rect 1807 1111 1835 1173
rect 1937 1111 1965 1173
rect 1807 1077 1821 1111
rect 1855 1077 1917 1091
rect 1951 1077 1965 1111
rect 1807 1063 1965 1077
rect 1677 1025 1701 1059
rect 1735 1025 1749 1059
rect 1677 1005 1749 1025
rect 2023 1059 2095 1225
rect 2023 1025 2037 1059
rect 2071 1025 2095 1059
rect 2023 1005 2095 1025
rect 1677 991 2095 1005
rect 1677 957 1701 991
rect 1735 957 1769 991
rect 1803 957 1969 991
rect 2003 957 2037 991
rect 2071 957 2095 991
rect 1677 933 2095 957
rect 2157 1344 2258 1378
rect 2157 1310 2190 1344
rect 2224 1310 2258 1344
rect 2157 1276 2258 1310
rect 2157 1242 2190 1276
rect 2224 1242 2258 1276
rect 2157 1042 2258 1242
rect 2157 1008 2190 1042
rect 2224 1008 2258 1042
rect 2157 974 2258 1008
rect 2157 940 2190 974
rect 2224 940 2258 974
rect 1413 872 1446 906
rect 1480 872 1548 906
rect 1582 872 1615 906
rect 1413 871 1615 872
rect 2157 906 2258 940
rect 2157 872 2190 906
rect 2224 872 2258 906
rect 2157 871 2258 872
rect 26 838 2258 871
rect 26 804 60 838
rect 94 804 128 838
rect 162 804 196 838
rect 230 804 264 838
rect 298 804 498 838
rect 532 804 566 838
rect 600 804 634 838
rect 668 804 702 838
rect 736 804 804 838
rect 838 804 872 838
rect 906 804 940 838
rect 974 804 1008 838
rect 1042 804 1242 838
rect 1276 804 1310 838
rect 1344 804 1378 838
rect 1412 804 1446 838
rect 1480 804 1548 838
rect 1582 804 1616 838
rect 1650 804 1684 838
rect 1718 804 1752 838
rect 1786 804 1986 838
rect 2020 804 2054 838
rect 2088 804 2122 838
rect 2156 804 2190 838
rect 2224 804 2258 838
rect 26 736 2258 804
rect 26 702 60 736
rect 94 702 128 736
rect 162 702 196 736
rect 230 702 264 736
rect 298 702 498 736
rect 532 702 566 736
rect 600 702 634 736
rect 668 702 702 736
rect 736 702 804 736
rect 838 702 872 736
rect 906 702 940 736
rect 974 702 1008 736
rect 1042 702 1242 736
rect 1276 702 1310 736
rect 1344 702 1378 736
rect 1412 702 1446 736
rect 1480 702 1548 736
rect 1582 702 1616 736
rect 1650 702 1684 736
rect 1718 702 1752 736
rect 1786 702 1986 736
rect 2020 702 2054 736
rect 2088 702 2122 736
rect 2156 702 2190 736
rect 2224 702 2258 736
rect 26 669 2258 702
rect 26 668 127 669
rect 26 634 60 668
rect 94 634 127 668
rect 26 600 127 634
rect 669 668 871 669
rect 669 634 702 668
rect 736 634 804 668
rect 838 634 871 668
rect 26 566 60 600
rect 94 566 127 600
rect 26 532 127 566
rect 26 498 60 532
rect 94 498 127 532
rect 26 428 127 498
rect 189 583 607 607
rect 189 549 213 583
rect 247 549 281 583
rect 315 549 481 583
rect 515 549 549 583
rect 583 549 607 583
rect 189 535 607 549
rect 189 515 261 535
rect 189 481 213 515
rect 247 481 261 515
rect 189 428 261 481
rect 535 515 607 535
rect 535 481 549 515
rect 583 481 607 515
rect 26 368 261 428
rect 26 298 127 368
rect 26 264 60 298
rect 94 264 127 298
rect 26 230 127 264
rect 26 196 60 230
rect 94 196 127 230
rect 26 162 127 196
rect 189 315 261 368
rect 319 463 477 477
rect 319 429 333 463
rect 367 449 429 463
rect 463 429 477 463
rect 319 367 347 429
rect 449 367 477 429
rect 319 333 333 367
rect 367 333 429 347
rect 463 333 477 367
rect 319 319 477 333
rect 189 281 213 315
rect 247 281 261 315
rect 189 261 261 281
rect 535 315 607 481
rect 535 281 549 315
rect 583 281 607 315
rect 535 261 607 281
rect 189 247 607 261
rect 189 213 213 247
rect 247 213 281 247
rect 315 213 481 247
rect 515 213 549 247
rect 583 213 607 247
rect 189 189 607 213
rect 669 600 871 634
rect 1413 668 1615 669
rect 1413 634 1446 668
rect 1480 634 1548 668
rect 1582 634 1615 668
rect 669 566 702 600
rect 736 566 804 600
rect 838 566 871 600
rect 669 532 871 566
rect 669 498 702 532
rect 736 498 804 532
rect 838 498 871 532
rect 669 428 871 498
rect 933 583 1351 607
rect 933 549 957 583
rect 991 549 1025 583
rect 1059 549 1225 583
rect 1259 549 1293 583
rect 1327 549 1351 583
rect 933 535 1351 549
rect 933 515 1005 535
rect 933 481 957 515
rect 991 481 1005 515
rect 933 428 1005 481
rect 1279 515 1351 535
rect 1279 481 1293 515
rect 1327 481 1351 515
rect 669 368 1005 428
rect 669 298 871 368
rect 669 264 702 298
rect 736 264 804 298
rect 838 264 871 298
rect 669 230 871 264
rect 669 196 702 230
rect 736 196 804 230
rect 838 196 871 230
rect 26 128 60 162
rect 94 128 127 162
rect 26 127 127 128
rect 669 162 871 196
rect 933 315 1005 368
rect 1063 463 1221 477
rect 1063 429 1077 463
rect 1111 449 1173 463
rect 1207 429 1221 463
rect 1063 367 1091 429
rect 1193 367 1221 429
rect 1063 333 1077 367
rect 1111 333 1173 347
rect 1207 333 1221 367
rect 1063 319 1221 333
rect 933 281 957 315
rect 991 281 1005 315
rect 933 261 1005 281
rect 1279 315 1351 481
rect 1279 281 1293 315
rect 1327 281 1351 315
rect 1279 261 1351 281
rect 933 247 1351 261
rect 933 213 957 247
rect 991 213 1025 247
rect 1059 213 1225 247
rect 1259 213 1293 247
rect 1327 213 1351 247
rect 933 189 1351 213
rect 1413 600 1615 634
rect 2157 668 2258 669
rect 2157 634 2190 668
rect 2224 634 2258 668
rect 1413 566 1446 600
rect 1480 566 1548 600
rect 1582 566 1615 600
rect 1413 532 1615 566
rect 1413 498 1446 532
rect 1480 498 1548 532
rect 1582 498 1615 532
rect 1413 428 1615 498
rect 1677 583 2095 607
rect 1677 549 1701 583
rect 1735 549 1769 583
rect 1803 549 1969 583
rect 2003 549 2037 583
rect 2071 549 2095 583
rect 1677 535 2095 549
rect 1677 515 1749 535
rect 1677 481 1701 515
rect 1735 481 1749 515
rect 1677 428 1749 481
rect 2023 515 2095 535
rect 2023 481 2037 515
rect 2071 481 2095 515
rect 1413 368 1749 428
rect 1413 298 1615 368
rect 1413 264 1446 298
rect 1480 264 1548 298
rect 1582 264 1615 298
rect 1413 230 1615 264
rect 1413 196 1446 230
rect 1480 196 1548 230
rect 1582 196 1615 230
rect 669 128 702 162
rect 736 128 804 162
rect 838 128 871 162
rect 669 127 871 128
rect 1413 162 1615 196
rect 1677 315 1749 368
rect 1807 463 1965 477
rect 1807 429 1821 463
rect 1855 449 1917 463
rect 1951 429 1965 463
rect 1807 367 1835 429
rect 1937 367 1965 429
rect 1807 333 1821 367
rect 1855 333 1917 347
rect 1951 333 1965 367
rect 1807 319 1965 333
rect 1677 281 1701 315
rect 1735 281 1749 315
rect 1677 261 1749 281
rect 2023 315 2095 481
rect 2023 281 2037 315
rect 2071 281 2095 315
rect 2023 261 2095 281
rect 1677 247 2095 261
rect 1677 213 1701 247
rect 1735 213 1769 247
rect 1803 213 1969 247
rect 2003 213 2037 247
rect 2071 213 2095 247
rect 1677 189 2095 213
rect 2157 600 2258 634
rect 2157 566 2190 600
rect 2224 566 2258 600
rect 2157 532 2258 566
rect 2157 498 2190 532
rect 2224 498 2258 532
rect 2157 298 2258 498
rect 2157 264 2190 298
rect 2224 264 2258 298
rect 2157 230 2258 264
rect 2157 196 2190 230
rect 2224 196 2258 230
rect 1413 128 1446 162
rect 1480 128 1548 162
rect 1582 128 1615 162
rect 1413 127 1615 128
rect 2157 162 2258 196
rect 2157 128 2190 162
rect 2224 128 2258 162
rect 2157 127 2258 128
rect 26 94 2258 127
rect 26 60 60 94
rect 94 60 128 94
rect 162 60 196 94
rect 230 60 264 94
rect 298 60 498 94
rect 532 60 566 94
rect 600 60 634 94
rect 668 60 702 94
rect 736 60 804 94
rect 838 60 872 94
rect 906 60 940 94
rect 974 60 1008 94
rect 1042 60 1242 94
rect 1276 60 1310 94
rect 1344 60 1378 94
rect 1412 60 1446 94
rect 1480 60 1548 94
rect 1582 60 1616 94
rect 1650 60 1684 94
rect 1718 60 1752 94
rect 1786 60 1986 94
rect 2020 60 2054 94
rect 2088 60 2122 94
rect 2156 60 2190 94
rect 2224 60 2258 94
rect 26 26 2258 60
<< viali >>
rect 333 1937 367 1951
rect 429 1937 463 1951
rect 333 1917 347 1937
rect 347 1917 367 1937
rect 429 1917 449 1937
rect 449 1917 463 1937
rect 333 1835 347 1855
rect 347 1835 367 1855
rect 429 1835 449 1855
rect 449 1835 463 1855
rect 333 1821 367 1835
rect 429 1821 463 1835
rect 1077 1937 1111 1951
rect 1173 1937 1207 1951
rect 1077 1917 1091 1937
rect 1091 1917 1111 1937
rect 1173 1917 1193 1937
rect 1193 1917 1207 1937
rect 1077 1835 1091 1855
rect 1091 1835 1111 1855
rect 1173 1835 1193 1855
rect 1193 1835 1207 1855
rect 1077 1821 1111 1835
rect 1173 1821 1207 1835
rect 1821 1937 1855 1951
rect 1917 1937 1951 1951
rect 1821 1917 1835 1937
rect 1835 1917 1855 1937
rect 1917 1917 1937 1937
rect 1937 1917 1951 1937
rect 1821 1835 1835 1855
rect 1835 1835 1855 1855
rect 1917 1835 1937 1855
rect 1937 1835 1951 1855
rect 1821 1821 1855 1835
rect 1917 1821 1951 1835
rect 333 1193 367 1207
rect 429 1193 463 1207
rect 333 1173 347 1193
rect 347 1173 367 1193
rect 429 1173 449 1193
rect 449 1173 463 1193
rect 333 1091 347 1111
rect 347 1091 367 1111
rect 429 1091 449 1111
rect 449 1091 463 1111
rect 333 1077 367 1091
rect 429 1077 463 1091
rect 1077 1193 1111 1207
rect 1173 1193 1207 1207
rect 1077 1173 1091 1193
rect 1091 1173 1111 1193
rect 1173 1173 1193 1193
rect 1193 1173 1207 1193
rect 1077 1091 1091 1111
rect 1091 1091 1111 1111
rect 1173 1091 1193 1111
rect 1193 1091 1207 1111
rect 1077 1077 1111 1091
rect 1173 1077 1207 1091
rect 1821 1193 1855 1207
rect 1917 1193 1951 1207
rect 1821 1173 1835 1193
rect 1835 1173 1855 1193
rect 1917 1173 1937 1193
rect 1937 1173 1951 1193
rect 1821 1091 1835 1111
rect 1835 1091 1855 1111
rect 1917 1091 1937 1111
rect 1937 1091 1951 1111
rect 1821 1077 1855 1091
rect 1917 1077 1951 1091
rect 333 449 367 463
rect 429 449 463 463
rect 333 429 347 449
rect 347 429 367 449
rect 429 429 449 449
rect 449 429 463 449
rect 333 347 347 367
rect 347 347 367 367
rect 429 347 449 367
rect 449 347 463 367
rect 333 333 367 347
rect 429 333 463 347
rect 1077 449 1111 463
rect 1173 449 1207 463
rect 1077 429 1091 449
rect 1091 429 1111 449
rect 1173 429 1193 449
rect 1193 429 1207 449
rect 1077 347 1091 367
rect 1091 347 1111 367
rect 1173 347 1193 367
rect 1193 347 1207 367
rect 1077 333 1111 347
rect 1173 333 1207 347
rect 1821 449 1855 463
rect 1917 449 1951 463
rect 1821 429 1835 449
rect 1835 429 1855 449
rect 1917 429 1937 449
rect 1937 429 1951 449
rect 1821 347 1835 367
rect 1835 347 1855 367
rect 1917 347 1937 367
rect 1937 347 1951 367
rect 1821 333 1855 347
rect 1917 333 1951 347
rect 60 60 94 94
<< metal1 >>
rect 315 1951 481 1969
rect 315 1917 333 1951
rect 367 1917 429 1951
rect 463 1917 481 1951
rect 315 1916 481 1917
rect 1059 1951 1225 1969
rect 1059 1917 1077 1951
rect 1111 1917 1173 1951
rect 1207 1917 1225 1951
rect 1059 1916 1225 1917
rect 1803 1951 1969 1969
rect 1803 1917 1821 1951
rect 1855 1917 1917 1951
rect 1951 1917 1969 1951
rect 1803 1916 1969 1917
rect 315 1856 1969 1916
rect 315 1855 481 1856
rect 315 1821 333 1855
rect 367 1821 429 1855
rect 463 1821 481 1855
rect 315 1803 481 1821
rect 1059 1855 1225 1856
rect 1059 1821 1077 1855
rect 1111 1821 1173 1855
rect 1207 1821 1225 1855
rect 1059 1803 1225 1821
rect 1803 1855 1969 1856
rect 1803 1821 1821 1855
rect 1855 1821 1917 1855
rect 1951 1821 1969 1855
rect 1803 1803 1969 1821
rect 368 1225 428 1803
rect 1856 1225 1916 1803
rect 315 1207 481 1225
rect 315 1173 333 1207
rect 367 1173 429 1207
rect 463 1173 481 1207
rect 315 1111 481 1173
rect 315 1077 333 1111
rect 367 1077 429 1111
rect 463 1077 481 1111
rect 315 1059 481 1077
rect 1059 1207 1225 1225
rect 1059 1173 1077 1207
rect 1111 1173 1173 1207
rect 1207 1173 1225 1207
rect 1059 1172 1225 1173
rect 1803 1207 1969 1225
rect 1803 1173 1821 1207
rect 1855 1173 1917 1207
rect 1951 1173 1969 1207
rect 1059 1112 1544 1172
rect 1059 1111 1225 1112
rect 1059 1077 1077 1111
rect 1111 1077 1173 1111
rect 1207 1077 1225 1111
rect 1059 1059 1225 1077
rect 368 481 428 1059
rect 315 463 481 481
rect 315 429 333 463
rect 367 429 429 463
rect 463 429 481 463
rect 315 428 481 429
rect 1059 463 1225 481
rect 1059 429 1077 463
rect 1111 429 1173 463
rect 1207 429 1225 463
rect 1059 428 1225 429
rect 315 368 1225 428
rect 1484 368 1544 1112
rect 1803 1111 1969 1173
rect 1803 1077 1821 1111
rect 1855 1077 1917 1111
rect 1951 1077 1969 1111
rect 1803 1059 1969 1077
rect 1856 481 1916 1059
rect 1803 463 1969 481
rect 1803 429 1821 463
rect 1855 429 1917 463
rect 1951 429 1969 463
rect 315 367 481 368
rect 315 333 333 367
rect 367 333 429 367
rect 463 333 481 367
rect 315 315 481 333
rect 1059 367 1225 368
rect 1059 333 1077 367
rect 1111 333 1173 367
rect 1207 333 1225 367
rect 1059 315 1225 333
rect 1803 367 1969 429
rect 1803 333 1821 367
rect 1855 333 1917 367
rect 1951 333 1969 367
rect 1803 315 1969 333
rect 48 94 106 106
rect 48 60 60 94
rect 94 60 106 94
rect 48 48 106 60
<< labels >>
rlabel metal1 1500 384 1528 412 0 E1
port 1 nsew signal bidirectional
rlabel metal1 1128 384 1156 412 0 E2
port 2 nsew signal bidirectional
rlabel metal1 63 63 91 91 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_pnp9.tcl
<< end >>
