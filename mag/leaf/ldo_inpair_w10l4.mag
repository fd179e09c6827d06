magic
tech sky130A
magscale 1 2
timestamp 1797388363
<< pwell >>
rect 0 0 1256 2516
rect 1376 0 2632 2516
rect 2752 0 4008 2516
rect 4128 0 5384 2516
rect 5504 0 6760 2516
rect 6880 0 8136 2516
<< mvnmos >>
rect 228 258 1028 2258
rect 1604 258 2404 2258
rect 2980 258 3780 2258
rect 4356 258 5156 2258
rect 5732 258 6532 2258
rect 7108 258 7908 2258
<< mvndiff >>
rect 170 2246 228 2258
rect 170 270 182 2246
rect 216 270 228 2246
rect 170 258 228 270
rect 1028 2246 1086 2258
rect 1028 270 1040 2246
rect 1074 270 1086 2246
rect 1028 258 1086 270
rect 1546 2246 1604 2258
rect 1546 270 1558 2246
rect 1592 270 1604 2246
rect 1546 258 1604 270
rect 2404 2246 2462 2258
rect 2404 270 2416 2246
rect 2450 270 2462 2246
rect 2404 258 2462 270
rect 2922 2246 2980 2258
rect 2922 270 2934 2246
rect 2968 270 2980 2246
rect 2922 258 2980 270
rect 3780 2246 3838 2258
rect 3780 270 3792 2246
rect 3826 270 3838 2246
rect 3780 258 3838 270
rect 4298 2246 4356 2258
rect 4298 270 4310 2246
rect 4344 270 4356 2246
rect 4298 258 4356 270
rect 5156 2246 5214 2258
rect 5156 270 5168 2246
rect 5202 270 5214 2246
rect 5156 258 5214 270
rect 5674 2246 5732 2258
rect 5674 270 5686 2246
rect 5720 270 5732 2246
rect 5674 258 5732 270
rect 6532 2246 6590 2258
rect 6532 270 6544 2246
rect 6578 270 6590 2246
rect 6532 258 6590 270
rect 7050 2246 7108 2258
rect 7050 270 7062 2246
rect 7096 270 7108 2246
rect 7050 258 7108 270
rect 7908 2246 7966 2258
rect 7908 270 7920 2246
rect 7954 270 7966 2246
rect 7908 258 7966 270
<< mvndiffc >>
rect 182 270 216 2246
rect 1040 270 1074 2246
rect 1558 270 1592 2246
rect 2416 270 2450 2246
rect 2934 270 2968 2246
rect 3792 270 3826 2246
rect 4310 270 4344 2246
rect 5168 270 5202 2246
rect 5686 270 5720 2246
rect 6544 270 6578 2246
rect 7062 270 7096 2246
rect 7920 270 7954 2246
<< mvpsubdiff >>
rect 36 2468 1220 2480
rect 36 2434 144 2468
rect 1112 2434 1220 2468
rect 36 2422 1220 2434
rect 36 2372 94 2422
rect 36 144 48 2372
rect 82 144 94 2372
rect 1162 2372 1220 2422
rect 36 94 94 144
rect 1162 144 1174 2372
rect 1208 144 1220 2372
rect 1162 94 1220 144
rect 36 82 1220 94
rect 36 48 144 82
rect 1112 48 1220 82
rect 36 36 1220 48
rect 1412 2468 2596 2480
rect 1412 2434 1520 2468
rect 2488 2434 2596 2468
rect 1412 2422 2596 2434
rect 1412 2372 1470 2422
rect 1412 144 1424 2372
rect 1458 144 1470 2372
rect 2538 2372 2596 2422
rect 1412 94 1470 144
rect 2538 144 2550 2372
rect 2584 144 2596 2372
rect 2538 94 2596 144
rect 1412 82 2596 94
rect 1412 48 1520 82
rect 2488 48 2596 82
rect 1412 36 2596 48
rect 2788 2468 3972 2480
rect 2788 2434 2896 2468
rect 3864 2434 3972 2468
rect 2788 2422 3972 2434
rect 2788 2372 2846 2422
rect 2788 144 2800 2372
rect 2834 144 2846 2372
rect 3914 2372 3972 2422
rect 2788 94 2846 144
rect 3914 144 3926 2372
rect 3960 144 3972 2372
rect 3914 94 3972 144
rect 2788 82 3972 94
rect 2788 48 2896 82
rect 3864 48 3972 82
rect 2788 36 3972 48
rect 4164 2468 5348 2480
rect 4164 2434 4272 2468
rect 5240 2434 5348 2468
rect 4164 2422 5348 2434
rect 4164 2372 4222 2422
rect 4164 144 4176 2372
rect 4210 144 4222 2372
rect 5290 2372 5348 2422
rect 4164 94 4222 144
rect 5290 144 5302 2372
rect 5336 144 5348 2372
rect 5290 94 5348 144
rect 4164 82 5348 94
rect 4164 48 4272 82
rect 5240 48 5348 82
rect 4164 36 5348 48
rect 5540 2468 6724 2480
rect 5540 2434 5648 2468
rect 6616 2434 6724 2468
rect 5540 2422 6724 2434
rect 5540 2372 5598 2422
rect 5540 144 5552 2372
rect 5586 144 5598 2372
rect 6666 2372 6724 2422
rect 5540 94 5598 144
rect 6666 144 6678 2372
rect 6712 144 6724 2372
rect 6666 94 6724 144
rect 5540 82 6724 94
rect 5540 48 5648 82
rect 6616 48 6724 82
rect 5540 36 6724 48
rect 6916 2468 8100 2480
rect 6916 2434 7024 2468
rect 7992 2434 8100 2468
rect 6916 2422 8100 2434
rect 6916 2372 6974 2422
rect 6916 144 6928 2372
rect 6962 144 6974 2372
rect 8042 2372 8100 2422
rect 6916 94 6974 144
rect 8042 144 8054 2372
rect 8088 144 8100 2372
rect 8042 94 8100 144
rect 6916 82 8100 94
rect 6916 48 7024 82
rect 7992 48 8100 82
rect 6916 36 8100 48
<< mvpsubdiffcont >>
rect 144 2434 1112 2468
rect 48 144 82 2372
rect 1174 144 1208 2372
rect 144 48 1112 82
rect 1520 2434 2488 2468
rect 1424 144 1458 2372
rect 2550 144 2584 2372
rect 1520 48 2488 82
rect 2896 2434 3864 2468
rect 2800 144 2834 2372
rect 3926 144 3960 2372
rect 2896 48 3864 82
rect 4272 2434 5240 2468
rect 4176 144 4210 2372
rect 5302 144 5336 2372
rect 4272 48 5240 82
rect 5648 2434 6616 2468
rect 5552 144 5586 2372
rect 6678 144 6712 2372
rect 5648 48 6616 82
rect 7024 2434 7992 2468
rect 6928 144 6962 2372
rect 8054 144 8088 2372
rect 7024 48 7992 82
<< poly >>
rect 228 2330 1028 2346
rect 228 2296 244 2330
rect 1012 2296 1028 2330
rect 228 2258 1028 2296
rect 228 220 1028 258
rect 228 186 244 220
rect 1012 186 1028 220
rect 228 170 1028 186
rect 1604 2330 2404 2346
rect 1604 2296 1620 2330
rect 2388 2296 2404 2330
rect 1604 2258 2404 2296
rect 1604 220 2404 258
rect 1604 186 1620 220
rect 2388 186 2404 220
rect 1604 170 2404 186
rect 2980 2330 3780 2346
rect 2980 2296 2996 2330
rect 3764 2296 3780 2330
rect 2980 2258 3780 2296
rect 2980 220 3780 258
rect 2980 186 2996 220
rect 3764 186 3780 220
rect 2980 170 3780 186
rect 4356 2330 5156 2346
rect 4356 2296 4372 2330
rect 5140 2296 5156 2330
rect 4356 2258 5156 2296
rect 4356 220 5156 258
rect 4356 186 4372 220
rect 5140 186 5156 220
rect 4356 170 5156 186
rect 5732 2330 6532 2346
rect 5732 2296 5748 2330
rect 6516 2296 6532 2330
rect 5732 2258 6532 2296
rect 5732 220 6532 258
rect 5732 186 5748 220
rect 6516 186 6532 220
rect 5732 170 6532 186
rect 7108 2330 7908 2346
rect 7108 2296 7124 2330
rect 7892 2296 7908 2330
rect 7108 2258 7908 2296
rect 7108 220 7908 258
rect 7108 186 7124 220
rect 7892 186 7908 220
rect 7108 170 7908 186
<< polycont >>
rect 244 2296 1012 2330
rect 244 186 1012 220
rect 1620 2296 2388 2330
rect 1620 186 2388 220
rect 2996 2296 3764 2330
rect 2996 186 3764 220
rect 4372 2296 5140 2330
rect 4372 186 5140 220
rect 5748 2296 6516 2330
rect 5748 186 6516 220
rect 7124 2296 7892 2330
rect 7124 186 7892 220
<< locali >>
rect 48 2434 144 2468
rect 1112 2434 1208 2468
rect 48 2372 82 2434
rect 1174 2372 1208 2434
rect 228 2296 244 2330
rect 1012 2296 1028 2330
rect 182 2246 216 2262
rect 182 254 216 270
rect 1040 2246 1074 2262
rect 1040 254 1074 270
rect 228 186 244 220
rect 1012 186 1028 220
rect 48 48 82 144
rect 1174 48 1208 144
rect 1424 2434 1520 2468
rect 2488 2434 2584 2468
rect 1424 2372 1458 2434
rect 2550 2372 2584 2434
rect 1604 2296 1620 2330
rect 2388 2296 2404 2330
rect 1558 2246 1592 2262
rect 1558 254 1592 270
rect 2416 2246 2450 2262
rect 2416 254 2450 270
rect 1604 186 1620 220
rect 2388 186 2404 220
rect 1424 48 1458 144
rect 2550 48 2584 144
rect 2800 2434 2896 2468
rect 3864 2434 3960 2468
rect 2800 2372 2834 2434
rect 3926 2372 3960 2434
rect 2980 2296 2996 2330
rect 3764 2296 3780 2330
rect 2934 2246 2968 2262
rect 2934 254 2968 270
rect 3792 2246 3826 2262
rect 3792 254 3826 270
rect 2980 186 2996 220
rect 3764 186 3780 220
rect 2800 48 2834 144
rect 3926 48 3960 144
rect 4176 2434 4272 2468
rect 5240 2434 5336 2468
rect 4176 2372 4210 2434
rect 5302 2372 5336 2434
rect 4356 2296 4372 2330
rect 5140 2296 5156 2330
rect 4310 2246 4344 2262
rect 4310 254 4344 270
rect 5168 2246 5202 2262
rect 5168 254 5202 270
rect 4356 186 4372 220
rect 5140 186 5156 220
rect 4176 48 4210 144
rect 5302 48 5336 144
rect 5552 2434 5648 2468
rect 6616 2434 6712 2468
rect 5552 2372 5586 2434
rect 6678 2372 6712 2434
rect 5732 2296 5748 2330
rect 6516 2296 6532 2330
rect 5686 2246 5720 2262
rect 5686 254 5720 270
rect 6544 2246 6578 2262
rect 6544 254 6578 270
rect 5732 186 5748 220
rect 6516 186 6532 220
rect 5552 48 5586 144
rect 6678 48 6712 144
rect 6928 2434 7024 2468
rect 7992 2434 8088 2468
rect 6928 2372 6962 2434
rect 8054 2372 8088 2434
rect 7108 2296 7124 2330
rect 7892 2296 7908 2330
rect 7062 2246 7096 2262
rect 7062 254 7096 270
rect 7920 2246 7954 2262
rect 7920 254 7954 270
rect 7108 186 7124 220
rect 7892 186 7908 220
rect 6928 48 6962 144
rect 8054 48 8088 144
<< viali >>
rect 244 2296 1012 2330
rect 182 270 216 2246
rect 1040 270 1074 2246
rect 244 186 1012 220
rect 82 48 144 82
rect 144 48 1112 82
rect 1112 48 1174 82
rect 1620 2296 2388 2330
rect 1558 270 1592 2246
rect 2416 270 2450 2246
rect 1620 186 2388 220
rect 1458 48 1520 82
rect 1520 48 2488 82
rect 2488 48 2550 82
rect 2996 2296 3764 2330
rect 2934 270 2968 2246
rect 3792 270 3826 2246
rect 2996 186 3764 220
rect 2834 48 2896 82
rect 2896 48 3864 82
rect 3864 48 3926 82
rect 4372 2296 5140 2330
rect 4310 270 4344 2246
rect 5168 270 5202 2246
rect 4372 186 5140 220
rect 4210 48 4272 82
rect 4272 48 5240 82
rect 5240 48 5302 82
rect 5748 2296 6516 2330
rect 5686 270 5720 2246
rect 6544 270 6578 2246
rect 5748 186 6516 220
rect 5586 48 5648 82
rect 5648 48 6616 82
rect 6616 48 6678 82
rect 7124 2296 7892 2330
rect 7062 270 7096 2246
rect 7920 270 7954 2246
rect 7124 186 7892 220
rect 6962 48 7024 82
rect 7024 48 7992 82
rect 7992 48 8054 82
<< metal1 >>
rect 232 2330 1024 2336
rect 232 2296 244 2330
rect 1012 2296 1024 2330
rect 232 2290 1024 2296
rect 1608 2330 2400 2336
rect 1608 2296 1620 2330
rect 2388 2296 2400 2330
rect 1608 2290 2400 2296
rect 2984 2330 3776 2336
rect 2984 2296 2996 2330
rect 3764 2296 3776 2330
rect 2984 2290 3776 2296
rect 4360 2330 5152 2336
rect 4360 2296 4372 2330
rect 5140 2296 5152 2330
rect 4360 2290 5152 2296
rect 5736 2330 6528 2336
rect 5736 2296 5748 2330
rect 6516 2296 6528 2330
rect 5736 2290 6528 2296
rect 7112 2330 7904 2336
rect 7112 2296 7124 2330
rect 7892 2296 7904 2330
rect 7112 2290 7904 2296
rect 176 2246 222 2258
rect 176 270 182 2246
rect 216 270 222 2246
rect 176 258 222 270
rect 1034 2246 1080 2258
rect 1034 270 1040 2246
rect 1074 270 1080 2246
rect 1034 258 1080 270
rect 1552 2246 1598 2258
rect 1552 270 1558 2246
rect 1592 270 1598 2246
rect 1552 258 1598 270
rect 2410 2246 2456 2258
rect 2410 270 2416 2246
rect 2450 270 2456 2246
rect 2410 258 2456 270
rect 2928 2246 2974 2258
rect 2928 270 2934 2246
rect 2968 270 2974 2246
rect 2928 258 2974 270
rect 3786 2246 3832 2258
rect 3786 270 3792 2246
rect 3826 270 3832 2246
rect 3786 258 3832 270
rect 4304 2246 4350 2258
rect 4304 270 4310 2246
rect 4344 270 4350 2246
rect 4304 258 4350 270
rect 5162 2246 5208 2258
rect 5162 270 5168 2246
rect 5202 270 5208 2246
rect 5162 258 5208 270
rect 5680 2246 5726 2258
rect 5680 270 5686 2246
rect 5720 270 5726 2246
rect 5680 258 5726 270
rect 6538 2246 6584 2258
rect 6538 270 6544 2246
rect 6578 270 6584 2246
rect 6538 258 6584 270
rect 7056 2246 7102 2258
rect 7056 270 7062 2246
rect 7096 270 7102 2246
rect 7056 258 7102 270
rect 7914 2246 7960 2258
rect 7914 270 7920 2246
rect 7954 270 7960 2246
rect 7914 258 7960 270
rect 232 220 1024 226
rect 232 186 244 220
rect 1012 186 1024 220
rect 232 180 1024 186
rect 1608 220 2400 226
rect 1608 186 1620 220
rect 2388 186 2400 220
rect 1608 180 2400 186
rect 2984 220 3776 226
rect 2984 186 2996 220
rect 3764 186 3776 220
rect 2984 180 3776 186
rect 4360 220 5152 226
rect 4360 186 4372 220
rect 5140 186 5152 220
rect 4360 180 5152 186
rect 5736 220 6528 226
rect 5736 186 5748 220
rect 6516 186 6528 220
rect 5736 180 6528 186
rect 7112 220 7904 226
rect 7112 186 7124 220
rect 7892 186 7904 220
rect 7112 180 7904 186
rect 70 82 1186 88
rect 70 48 82 82
rect 1174 48 1186 82
rect 70 42 1186 48
rect 1446 82 2562 88
rect 1446 48 1458 82
rect 2550 48 2562 82
rect 1446 42 2562 48
rect 2822 82 3938 88
rect 2822 48 2834 82
rect 3926 48 3938 82
rect 2822 42 3938 48
rect 4198 82 5314 88
rect 4198 48 4210 82
rect 5302 48 5314 82
rect 4198 42 5314 48
rect 5574 82 6690 88
rect 5574 48 5586 82
rect 6678 48 6690 82
rect 5574 42 6690 48
rect 6950 82 8066 88
rect 6950 48 6962 82
rect 8054 48 8066 82
rect 6950 42 8066 48
<< labels >>
rlabel metal1 185 1244 213 1272 0 S1
port 1 nsew signal bidirectional
rlabel metal1 1043 1244 1071 1272 0 D1
port 2 nsew signal bidirectional
rlabel metal1 614 2299 642 2327 0 G1
port 3 nsew signal bidirectional
rlabel metal1 614 51 642 79 0 B
port 4 nsew signal bidirectional
rlabel metal1 1561 1244 1589 1272 0 S2
port 5 nsew signal bidirectional
rlabel metal1 2419 1244 2447 1272 0 D2
port 6 nsew signal bidirectional
rlabel metal1 1990 2299 2018 2327 0 G2
port 7 nsew signal bidirectional
rlabel metal1 2937 1244 2965 1272 0 S3
port 8 nsew signal bidirectional
rlabel metal1 3795 1244 3823 1272 0 D3
port 9 nsew signal bidirectional
rlabel metal1 3366 2299 3394 2327 0 G3
port 10 nsew signal bidirectional
rlabel metal1 4313 1244 4341 1272 0 S4
port 11 nsew signal bidirectional
rlabel metal1 5171 1244 5199 1272 0 D4
port 12 nsew signal bidirectional
rlabel metal1 4742 2299 4770 2327 0 G4
port 13 nsew signal bidirectional
rlabel metal1 5689 1244 5717 1272 0 S5
port 14 nsew signal bidirectional
rlabel metal1 6547 1244 6575 1272 0 D5
port 15 nsew signal bidirectional
rlabel metal1 6118 2299 6146 2327 0 G5
port 16 nsew signal bidirectional
rlabel metal1 7065 1244 7093 1272 0 S6
port 17 nsew signal bidirectional
rlabel metal1 7923 1244 7951 1272 0 D6
port 18 nsew signal bidirectional
rlabel metal1 7494 2299 7522 2327 0 G6
port 19 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_inpair_w10l4.tcl
<< end >>
