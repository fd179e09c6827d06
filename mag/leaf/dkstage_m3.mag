magic
tech sky130A
magscale 1 2
timestamp 1797387849
<< dnwell >>
rect 530 1580 3150 5000
<< nwell >>
rect 450 4794 3230 5080
rect 450 1786 736 4794
rect 2944 1786 3230 4794
rect 450 1500 3230 1786
<< pwell >>
rect 886 2032 1442 4548
rect 1562 2032 2118 4548
rect 2238 2032 2794 4548
<< mvnmos >>
rect 1114 2290 1214 4290
rect 1790 2290 1890 4290
rect 2466 2290 2566 4290
<< mvndiff >>
rect 1056 4278 1114 4290
rect 1056 2302 1068 4278
rect 1102 2302 1114 4278
rect 1056 2290 1114 2302
rect 1214 4278 1272 4290
rect 1214 2302 1226 4278
rect 1260 2302 1272 4278
rect 1214 2290 1272 2302
rect 1732 4278 1790 4290
rect 1732 2302 1744 4278
rect 1778 2302 1790 4278
rect 1732 2290 1790 2302
rect 1890 4278 1948 4290
rect 1890 2302 1902 4278
rect 1936 2302 1948 4278
rect 1890 2290 1948 2302
rect 2408 4278 2466 4290
rect 2408 2302 2420 4278
rect 2454 2302 2466 4278
rect 2408 2290 2466 2302
rect 2566 4278 2624 4290
rect 2566 2302 2578 4278
rect 2612 2302 2624 4278
rect 2566 2290 2624 2302
<< mvndiffc >>
rect 1068 2302 1102 4278
rect 1226 2302 1260 4278
rect 1744 2302 1778 4278
rect 1902 2302 1936 4278
rect 2420 2302 2454 4278
rect 2578 2302 2612 4278
<< mvpsubdiff >>
rect 922 4500 1406 4512
rect 922 4466 1030 4500
rect 1298 4466 1406 4500
rect 922 4454 1406 4466
rect 922 4404 980 4454
rect 922 2176 934 4404
rect 968 2176 980 4404
rect 1348 4404 1406 4454
rect 922 2126 980 2176
rect 1348 2176 1360 4404
rect 1394 2176 1406 4404
rect 1348 2126 1406 2176
rect 922 2114 1406 2126
rect 922 2080 1030 2114
rect 1298 2080 1406 2114
rect 922 2068 1406 2080
rect 1598 4500 2082 4512
rect 1598 4466 1706 4500
rect 1974 4466 2082 4500
rect 1598 4454 2082 4466
rect 1598 4404 1656 4454
rect 1598 2176 1610 4404
rect 1644 2176 1656 4404
rect 2024 4404 2082 4454
rect 1598 2126 1656 2176
rect 2024 2176 2036 4404
rect 2070 2176 2082 4404
rect 2024 2126 2082 2176
rect 1598 2114 2082 2126
rect 1598 2080 1706 2114
rect 1974 2080 2082 2114
rect 1598 2068 2082 2080
rect 2274 4500 2758 4512
rect 2274 4466 2382 4500
rect 2650 4466 2758 4500
rect 2274 4454 2758 4466
rect 2274 4404 2332 4454
rect 2274 2176 2286 4404
rect 2320 2176 2332 4404
rect 2700 4404 2758 4454
rect 2274 2126 2332 2176
rect 2700 2176 2712 4404
rect 2746 2176 2758 4404
rect 2700 2126 2758 2176
rect 2274 2114 2758 2126
rect 2274 2080 2382 2114
rect 2650 2080 2758 2114
rect 2274 2068 2758 2080
<< mvnsubdiff >>
rect 516 5002 3164 5014
rect 516 4968 680 5002
rect 1000 4968 1080 5002
rect 1400 4968 1480 5002
rect 1800 4968 1880 5002
rect 2200 4968 2280 5002
rect 2600 4968 2680 5002
rect 3000 4968 3164 5002
rect 516 4956 3164 4968
rect 516 4850 574 4956
rect 516 4530 528 4850
rect 562 4530 574 4850
rect 516 4450 574 4530
rect 3106 4850 3164 4956
rect 3106 4530 3118 4850
rect 3152 4530 3164 4850
rect 516 4130 528 4450
rect 562 4130 574 4450
rect 516 4050 574 4130
rect 516 3730 528 4050
rect 562 3730 574 4050
rect 516 3650 574 3730
rect 516 3330 528 3650
rect 562 3330 574 3650
rect 516 3250 574 3330
rect 516 2930 528 3250
rect 562 2930 574 3250
rect 516 2850 574 2930
rect 516 2530 528 2850
rect 562 2530 574 2850
rect 516 2450 574 2530
rect 516 2130 528 2450
rect 562 2130 574 2450
rect 516 2050 574 2130
rect 3106 4450 3164 4530
rect 3106 4130 3118 4450
rect 3152 4130 3164 4450
rect 3106 4050 3164 4130
rect 3106 3730 3118 4050
rect 3152 3730 3164 4050
rect 3106 3650 3164 3730
rect 3106 3330 3118 3650
rect 3152 3330 3164 3650
rect 3106 3250 3164 3330
rect 3106 2930 3118 3250
rect 3152 2930 3164 3250
rect 3106 2850 3164 2930
rect 3106 2530 3118 2850
rect 3152 2530 3164 2850
rect 3106 2450 3164 2530
rect 3106 2130 3118 2450
rect 3152 2130 3164 2450
rect 516 1730 528 2050
rect 562 1730 574 2050
rect 516 1624 574 1730
rect 3106 2050 3164 2130
rect 3106 1730 3118 2050
rect 3152 1730 3164 2050
rect 3106 1624 3164 1730
rect 516 1612 3164 1624
rect 516 1578 680 1612
rect 1000 1578 1080 1612
rect 1400 1578 1480 1612
rect 1800 1578 1880 1612
rect 2200 1578 2280 1612
rect 2600 1578 2680 1612
rect 3000 1578 3164 1612
rect 516 1566 3164 1578
<< mvpsubdiffcont >>
rect 1030 4466 1298 4500
rect 934 2176 968 4404
rect 1360 2176 1394 4404
rect 1030 2080 1298 2114
rect 1706 4466 1974 4500
rect 1610 2176 1644 4404
rect 2036 2176 2070 4404
rect 1706 2080 1974 2114
rect 2382 4466 2650 4500
rect 2286 2176 2320 4404
rect 2712 2176 2746 4404
rect 2382 2080 2650 2114
<< mvnsubdiffcont >>
rect 680 4968 1000 5002
rect 1080 4968 1400 5002
rect 1480 4968 1800 5002
rect 1880 4968 2200 5002
rect 2280 4968 2600 5002
rect 2680 4968 3000 5002
rect 528 4530 562 4850
rect 3118 4530 3152 4850
rect 528 4130 562 4450
rect 528 3730 562 4050
rect 528 3330 562 3650
rect 528 2930 562 3250
rect 528 2530 562 2850
rect 528 2130 562 2450
rect 3118 4130 3152 4450
rect 3118 3730 3152 4050
rect 3118 3330 3152 3650
rect 3118 2930 3152 3250
rect 3118 2530 3152 2850
rect 3118 2130 3152 2450
rect 528 1730 562 2050
rect 3118 1730 3152 2050
rect 680 1578 1000 1612
rect 1080 1578 1400 1612
rect 1480 1578 1800 1612
rect 1880 1578 2200 1612
rect 2280 1578 2600 1612
rect 2680 1578 3000 1612
<< poly >>
rect 1114 4362 1214 4378
rect 1114 4328 1130 4362
rect 1198 4328 1214 4362
rect 1114 4290 1214 4328
rect 1114 2252 1214 2290
rect 1114 2218 1130 2252
rect 1198 2218 1214 2252
rect 1114 2202 1214 2218
rect 1790 4362 1890 4378
rect 1790 4328 1806 4362
rect 1874 4328 1890 4362
rect 1790 4290 1890 4328
rect 1790 2252 1890 2290
rect 1790 2218 1806 2252
rect 1874 2218 1890 2252
rect 1790 2202 1890 2218
rect 2466 4362 2566 4378
rect 2466 4328 2482 4362
rect 2550 4328 2566 4362
rect 2466 4290 2566 4328
rect 2466 2252 2566 2290
rect 2466 2218 2482 2252
rect 2550 2218 2566 2252
rect 2466 2202 2566 2218
<< polycont >>
rect 1130 4328 1198 4362
rect 1130 2218 1198 2252
rect 1806 4328 1874 4362
rect 1806 2218 1874 2252
rect 2482 4328 2550 4362
rect 2482 2218 2550 2252
<< locali >>
rect 516 5002 3164 5014
rect 516 4968 680 5002
rect 1000 4968 1080 5002
rect 1400 4968 1480 5002
rect 1800 4968 1880 5002
rect 2200 4968 2280 5002
rect 2600 4968 2680 5002
rect 3000 4968 3164 5002
rect 516 4956 3164 4968
rect 516 4850 574 4956
rect 516 4530 528 4850
rect 562 4530 574 4850
rect 516 4450 574 4530
rect 3106 4850 3164 4956
rect 3106 4530 3118 4850
rect 3152 4530 3164 4850
rect 516 4130 528 4450
rect 562 4130 574 4450
rect 516 4050 574 4130
rect 516 3730 528 4050
rect 562 3730 574 4050
rect 516 3650 574 3730
rect 516 3330 528 3650
rect 562 3330 574 3650
rect 516 3250 574 3330
rect 516 2930 528 3250
rect 562 2930 574 3250
rect 516 2850 574 2930
rect 516 2530 528 2850
rect 562 2530 574 2850
rect 516 2450 574 2530
rect 516 2130 528 2450
rect 562 2130 574 2450
rect 516 2050 574 2130
rect 934 4466 1030 4500
rect 1298 4466 1394 4500
rect 934 4404 968 4466
rect 1360 4404 1394 4466
rect 1114 4328 1130 4362
rect 1198 4328 1214 4362
rect 1068 4278 1102 4294
rect 1068 2286 1102 2302
rect 1226 4278 1260 4294
rect 1226 2286 1260 2302
rect 1114 2218 1130 2252
rect 1198 2218 1214 2252
rect 934 2080 968 2176
rect 1360 2080 1394 2176
rect 1610 4466 1706 4500
rect 1974 4466 2070 4500
rect 1610 4404 1644 4466
rect 2036 4404 2070 4466
rect 1790 4328 1806 4362
rect 1874 4328 1890 4362
rect 1744 4278 1778 4294
rect 1744 2286 1778 2302
rect 1902 4278 1936 4294
rect 1902 2286 1936 2302
rect 1790 2218 1806 2252
rect 1874 2218 1890 2252
rect 1610 2080 1644 2176
rect 2036 2080 2070 2176
rect 2286 4466 2382 4500
rect 2650 4466 2746 4500
rect 2286 4404 2320 4466
rect 2712 4404 2746 4466
rect 2466 4328 2482 4362
rect 2550 4328 2566 4362
rect 2420 4278 2454 4294
rect 2420 2286 2454 2302
rect 2578 4278 2612 4294
rect 2578 2286 2612 2302
rect 2466 2218 2482 2252
rect 2550 2218 2566 2252
rect 2286 2080 2320 2176
rect 2712 2080 2746 2176
rect 3106 4450 3164 4530
rect 3106 4130 3118 4450
rect 3152 4130 3164 4450
rect 3106 4050 3164 4130
rect 3106 3730 3118 4050
rect 3152 3730 3164 4050
rect 3106 3650 3164 3730
rect 3106 3330 3118 3650
rect 3152 3330 3164 3650
rect 3106 3250 3164 3330
rect 3106 2930 3118 3250
rect 3152 2930 3164 3250
rect 3106 2850 3164 2930
rect 3106 2530 3118 2850
rect 3152 2530 3164 2850
rect 3106 2450 3164 2530
rect 3106 2130 3118 2450
rect 3152 2130 3164 2450
rect 516 1730 528 2050
rect 562 1730 574 2050
rect 516 1624 574 1730
rect 3106 2050 3164 2130
rect 3106 1730 3118 2050
rect 3152 1730 3164 2050
rect 3106 1624 3164 1730
rect 516 1612 3164 1624
rect 516 1578 680 1612
rect 1000 1578 1080 1612
rect 1400 1578 1480 1612
rect 1800 1578 1880 1612
rect 2200 1578 2280 1612
rect 2600 1578 2680 1612
rect 3000 1578 3164 1612
rect 516 1566 3164 1578
<< viali >>
rect 680 4968 1000 5002
rect 1080 4968 1400 5002
rect 1480 4968 1800 5002
rect 1880 4968 2200 5002
rect 2280 4968 2600 5002
rect 2680 4968 3000 5002
rect 528 4530 562 4850
rect 3118 4530 3152 4850
rect 528 4130 562 4450
rect 528 3730 562 4050
rect 528 3330 562 3650
rect 528 2930 562 3250
rect 528 2530 562 2850
rect 528 2130 562 2450
rect 1130 4328 1198 4362
rect 1068 2302 1102 4278
rect 1226 2302 1260 4278
rect 1130 2218 1198 2252
rect 968 2080 1030 2114
rect 1030 2080 1298 2114
rect 1298 2080 1360 2114
rect 1806 4328 1874 4362
rect 1744 2302 1778 4278
rect 1902 2302 1936 4278
rect 1806 2218 1874 2252
rect 1644 2080 1706 2114
rect 1706 2080 1974 2114
rect 1974 2080 2036 2114
rect 2482 4328 2550 4362
rect 2420 2302 2454 4278
rect 2578 2302 2612 4278
rect 2482 2218 2550 2252
rect 2320 2080 2382 2114
rect 2382 2080 2650 2114
rect 2650 2080 2712 2114
rect 3118 4130 3152 4450
rect 3118 3730 3152 4050
rect 3118 3330 3152 3650
rect 3118 2930 3152 3250
rect 3118 2530 3152 2850
rect 3118 2130 3152 2450
rect 528 1730 562 2050
rect 3118 1730 3152 2050
rect 680 1578 1000 1612
rect 1080 1578 1400 1612
rect 1480 1578 1800 1612
rect 1880 1578 2200 1612
rect 2280 1578 2600 1612
rect 2680 1578 3000 1612
<< metal1 >>
rect 516 5002 3164 5014
rect 516 4968 680 5002
rect 1000 4968 1080 5002
rect 1400 4968 1480 5002
rect 1800 4968 1880 5002
rect 2200 4968 2280 5002
rect 2600 4968 2680 5002
rect 3000 4968 3164 5002
rect 516 4956 3164 4968
rect 516 4850 574 4956
rect 516 4530 528 4850
rect 562 4530 574 4850
rect 516 4450 574 4530
rect 516 4130 528 4450
rect 562 4130 574 4450
rect 3106 4850 3164 4956
rect 3106 4530 3118 4850
rect 3152 4530 3164 4850
rect 3106 4450 3164 4530
rect 1132 4380 1196 4386
rect 1132 4368 1138 4380
rect 1118 4362 1138 4368
rect 1190 4368 1196 4380
rect 1808 4380 1872 4386
rect 1808 4368 1814 4380
rect 1190 4362 1210 4368
rect 1118 4328 1130 4362
rect 1198 4328 1210 4362
rect 1118 4322 1210 4328
rect 1794 4362 1814 4368
rect 1866 4368 1872 4380
rect 2484 4380 2548 4386
rect 2484 4368 2490 4380
rect 1866 4362 1886 4368
rect 1794 4328 1806 4362
rect 1874 4328 1886 4362
rect 1794 4322 1886 4328
rect 2470 4362 2490 4368
rect 2542 4368 2548 4380
rect 2542 4362 2562 4368
rect 2470 4328 2482 4362
rect 2550 4328 2562 4362
rect 2470 4322 2562 4328
rect 516 4050 574 4130
rect 516 3730 528 4050
rect 562 3730 574 4050
rect 516 3650 574 3730
rect 516 3330 528 3650
rect 562 3330 574 3650
rect 516 3250 574 3330
rect 1062 4278 1108 4290
rect 1062 3322 1068 4278
rect 1053 3316 1068 3322
rect 1102 3322 1108 4278
rect 1220 4278 1266 4290
rect 1220 3322 1226 4278
rect 1102 3316 1117 3322
rect 1053 3264 1059 3316
rect 1111 3264 1117 3316
rect 1053 3258 1068 3264
rect 516 2930 528 3250
rect 562 2930 574 3250
rect 516 2850 574 2930
rect 516 2530 528 2850
rect 562 2530 574 2850
rect 516 2450 574 2530
rect 516 2130 528 2450
rect 562 2130 574 2450
rect 1062 2302 1068 3258
rect 1102 3258 1117 3264
rect 1211 3316 1226 3322
rect 1260 3322 1266 4278
rect 1738 4278 1784 4290
rect 1738 3322 1744 4278
rect 1260 3316 1275 3322
rect 1211 3264 1217 3316
rect 1269 3264 1275 3316
rect 1211 3258 1226 3264
rect 1102 2302 1108 3258
rect 1062 2290 1108 2302
rect 1220 2302 1226 3258
rect 1260 3258 1275 3264
rect 1729 3316 1744 3322
rect 1778 3322 1784 4278
rect 1896 4278 1942 4290
rect 1896 3322 1902 4278
rect 1778 3316 1793 3322
rect 1729 3264 1735 3316
rect 1787 3264 1793 3316
rect 1729 3258 1744 3264
rect 1260 2302 1266 3258
rect 1220 2290 1266 2302
rect 1738 2302 1744 3258
rect 1778 3258 1793 3264
rect 1887 3316 1902 3322
rect 1936 3322 1942 4278
rect 2414 4278 2460 4290
rect 2414 3322 2420 4278
rect 1936 3316 1951 3322
rect 1887 3264 1893 3316
rect 1945 3264 1951 3316
rect 1887 3258 1902 3264
rect 1778 2302 1784 3258
rect 1738 2290 1784 2302
rect 1896 2302 1902 3258
rect 1936 3258 1951 3264
rect 2405 3316 2420 3322
rect 2454 3322 2460 4278
rect 2572 4278 2618 4290
rect 2572 3322 2578 4278
rect 2454 3316 2469 3322
rect 2405 3264 2411 3316
rect 2463 3264 2469 3316
rect 2405 3258 2420 3264
rect 1936 2302 1942 3258
rect 1896 2290 1942 2302
rect 2414 2302 2420 3258
rect 2454 3258 2469 3264
rect 2563 3316 2578 3322
rect 2612 3322 2618 4278
rect 3106 4130 3118 4450
rect 3152 4130 3164 4450
rect 3106 4050 3164 4130
rect 3106 3730 3118 4050
rect 3152 3730 3164 4050
rect 3106 3650 3164 3730
rect 3106 3330 3118 3650
rect 3152 3330 3164 3650
rect 2612 3316 2627 3322
rect 2563 3264 2569 3316
rect 2621 3264 2627 3316
rect 2563 3258 2578 3264
rect 2454 2302 2460 3258
rect 2414 2290 2460 2302
rect 2572 2302 2578 3258
rect 2612 3258 2627 3264
rect 2612 2302 2618 3258
rect 2572 2290 2618 2302
rect 3106 3250 3164 3330
rect 3106 2930 3118 3250
rect 3152 2930 3164 3250
rect 3106 2850 3164 2930
rect 3106 2530 3118 2850
rect 3152 2530 3164 2850
rect 3106 2450 3164 2530
rect 1118 2252 1210 2258
rect 1118 2218 1130 2252
rect 1198 2218 1210 2252
rect 1118 2212 1210 2218
rect 1794 2252 1886 2258
rect 1794 2218 1806 2252
rect 1874 2218 1886 2252
rect 1794 2212 1886 2218
rect 2470 2252 2562 2258
rect 2470 2218 2482 2252
rect 2550 2218 2562 2252
rect 2470 2212 2562 2218
rect 516 2050 574 2130
rect 3106 2130 3118 2450
rect 3152 2130 3164 2450
rect 1297 2123 1361 2129
rect 1297 2120 1303 2123
rect 956 2114 1303 2120
rect 1355 2120 1361 2123
rect 1973 2123 2037 2129
rect 1973 2120 1979 2123
rect 1355 2114 1372 2120
rect 956 2080 968 2114
rect 1360 2080 1372 2114
rect 956 2074 1303 2080
rect 1297 2071 1303 2074
rect 1355 2074 1372 2080
rect 1632 2114 1979 2120
rect 2031 2120 2037 2123
rect 2649 2123 2713 2129
rect 2649 2120 2655 2123
rect 2031 2114 2048 2120
rect 1632 2080 1644 2114
rect 2036 2080 2048 2114
rect 1632 2074 1979 2080
rect 1355 2071 1361 2074
rect 1297 2065 1361 2071
rect 1973 2071 1979 2074
rect 2031 2074 2048 2080
rect 2308 2114 2655 2120
rect 2707 2120 2713 2123
rect 2707 2114 2724 2120
rect 2308 2080 2320 2114
rect 2712 2080 2724 2114
rect 2308 2074 2655 2080
rect 2031 2071 2037 2074
rect 1973 2065 2037 2071
rect 2649 2071 2655 2074
rect 2707 2074 2724 2080
rect 2707 2071 2713 2074
rect 2649 2065 2713 2071
rect 516 1730 528 2050
rect 562 1730 574 2050
rect 3106 2050 3164 2130
rect 3106 1922 3118 2050
rect 3103 1916 3118 1922
rect 3152 1922 3164 2050
rect 3152 1916 3167 1922
rect 3103 1864 3109 1916
rect 3161 1864 3167 1916
rect 3103 1858 3118 1864
rect 516 1624 574 1730
rect 3106 1730 3118 1858
rect 3152 1858 3167 1864
rect 3152 1730 3164 1858
rect 3106 1624 3164 1730
rect 516 1612 3164 1624
rect 516 1578 680 1612
rect 1000 1578 1080 1612
rect 1400 1578 1480 1612
rect 1800 1578 1880 1612
rect 2200 1578 2280 1612
rect 2600 1578 2680 1612
rect 3000 1578 3164 1612
rect 516 1566 3164 1578
<< via1 >>
rect 1138 4362 1190 4380
rect 1138 4328 1190 4362
rect 1814 4362 1866 4380
rect 1814 4328 1866 4362
rect 2490 4362 2542 4380
rect 2490 4328 2542 4362
rect 1059 3264 1068 3316
rect 1068 3264 1102 3316
rect 1102 3264 1111 3316
rect 1217 3264 1226 3316
rect 1226 3264 1260 3316
rect 1260 3264 1269 3316
rect 1735 3264 1744 3316
rect 1744 3264 1778 3316
rect 1778 3264 1787 3316
rect 1893 3264 1902 3316
rect 1902 3264 1936 3316
rect 1936 3264 1945 3316
rect 2411 3264 2420 3316
rect 2420 3264 2454 3316
rect 2454 3264 2463 3316
rect 2569 3264 2578 3316
rect 2578 3264 2612 3316
rect 2612 3264 2621 3316
rect 1303 2114 1355 2123
rect 1303 2080 1355 2114
rect 1303 2071 1355 2080
rect 1979 2114 2031 2123
rect 1979 2080 2031 2114
rect 1979 2071 2031 2080
rect 2655 2114 2707 2123
rect 2655 2080 2707 2114
rect 2655 2071 2707 2080
rect 3109 1864 3118 1916
rect 3118 1864 3152 1916
rect 3152 1864 3161 1916
<< metal2 >>
rect 1132 4380 1196 4386
rect 1132 4328 1138 4380
rect 1190 4328 1196 4380
rect 1132 4322 1196 4328
rect 1808 4380 1872 4386
rect 1808 4328 1814 4380
rect 1866 4328 1872 4380
rect 1808 4322 1872 4328
rect 2484 4380 2548 4386
rect 2484 4328 2490 4380
rect 2542 4328 2548 4380
rect 2484 4322 2548 4328
rect 1053 3316 1117 3322
rect 1053 3264 1059 3316
rect 1111 3264 1117 3316
rect 1053 3258 1117 3264
rect 1071 937 1099 3258
rect 1048 928 1122 937
rect 1048 872 1057 928
rect 1113 872 1122 928
rect 1048 863 1122 872
rect 1150 337 1178 4322
rect 1211 3316 1275 3322
rect 1211 3264 1217 3316
rect 1269 3264 1275 3316
rect 1211 3258 1275 3264
rect 1729 3316 1793 3322
rect 1729 3264 1735 3316
rect 1787 3264 1793 3316
rect 1729 3258 1793 3264
rect 1229 337 1257 3258
rect 1297 2123 1361 2129
rect 1297 2071 1303 2123
rect 1355 2071 1361 2123
rect 1297 2065 1361 2071
rect 1315 337 1343 2065
rect 1747 937 1775 3258
rect 1724 928 1798 937
rect 1724 872 1733 928
rect 1789 872 1798 928
rect 1724 863 1798 872
rect 1826 337 1854 4322
rect 1887 3316 1951 3322
rect 1887 3264 1893 3316
rect 1945 3264 1951 3316
rect 1887 3258 1951 3264
rect 2405 3316 2469 3322
rect 2405 3264 2411 3316
rect 2463 3264 2469 3316
rect 2405 3258 2469 3264
rect 1905 337 1933 3258
rect 1973 2123 2037 2129
rect 1973 2071 1979 2123
rect 2031 2071 2037 2123
rect 1973 2065 2037 2071
rect 1991 337 2019 2065
rect 2423 937 2451 3258
rect 2400 928 2474 937
rect 2400 872 2409 928
rect 2465 872 2474 928
rect 2400 863 2474 872
rect 2502 337 2530 4322
rect 2563 3316 2627 3322
rect 2563 3264 2569 3316
rect 2621 3264 2627 3316
rect 2563 3258 2627 3264
rect 2581 337 2609 3258
rect 2649 2123 2713 2129
rect 2649 2071 2655 2123
rect 2707 2071 2713 2123
rect 2649 2065 2713 2071
rect 2667 337 2695 2065
rect 3103 1916 3167 1922
rect 3103 1864 3109 1916
rect 3161 1864 3167 1916
rect 3103 1858 3167 1864
rect 3121 937 3149 1858
rect 3098 928 3172 937
rect 3098 872 3107 928
rect 3163 872 3172 928
rect 3098 863 3172 872
rect 1127 328 1366 337
rect 1127 272 1215 328
rect 1271 272 1366 328
rect 1127 263 1366 272
rect 1803 328 2042 337
rect 1803 272 1891 328
rect 1947 272 2042 328
rect 1803 263 2042 272
rect 2479 328 2718 337
rect 2479 272 2567 328
rect 2623 272 2718 328
rect 2479 263 2718 272
<< via2 >>
rect 1057 872 1113 928
rect 1733 872 1789 928
rect 2409 872 2465 928
rect 3107 872 3163 928
rect 1215 272 1271 328
rect 1891 272 1947 328
rect 2567 272 2623 328
<< metal3 >>
rect 1035 928 3185 950
rect 1035 872 1057 928
rect 1113 872 1733 928
rect 1789 872 2409 928
rect 2465 872 3107 928
rect 3163 872 3185 928
rect 1035 850 3185 872
rect 1193 328 2645 350
rect 1193 272 1215 328
rect 1271 272 1891 328
rect 1947 272 2567 328
rect 2623 272 2645 328
rect 1193 250 2645 272
<< labels >>
rlabel metal3 1213 270 1273 330 0 IN
port 1 nsew signal bidirectional
rlabel metal3 3105 870 3165 930 0 OUT
port 2 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_dkstage_m3.tcl
<< end >>
