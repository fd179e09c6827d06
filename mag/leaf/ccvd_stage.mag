magic
tech sky130A
magscale 1 2
timestamp 1797387848
<< dnwell >>
rect 530 980 2750 4400
<< nwell >>
rect 450 4194 2830 4480
rect 450 1186 736 4194
rect 2544 1186 2830 4194
rect 450 900 2830 1186
rect 3730 900 4346 5494
rect 4746 900 5362 5494
<< pwell >>
rect 1024 1432 1580 3948
rect 1700 1432 2256 3948
<< mvnmos >>
rect 1252 1690 1352 3690
rect 1928 1690 2028 3690
<< mvpmos >>
rect 3988 1197 4088 5197
rect 5004 1197 5104 5197
<< mvndiff >>
rect 1194 3678 1252 3690
rect 1194 1702 1206 3678
rect 1240 1702 1252 3678
rect 1194 1690 1252 1702
rect 1352 3678 1410 3690
rect 1352 1702 1364 3678
rect 1398 1702 1410 3678
rect 1352 1690 1410 1702
rect 1870 3678 1928 3690
rect 1870 1702 1882 3678
rect 1916 1702 1928 3678
rect 1870 1690 1928 1702
rect 2028 3678 2086 3690
rect 2028 1702 2040 3678
rect 2074 1702 2086 3678
rect 2028 1690 2086 1702
<< mvpdiff >>
rect 3930 5185 3988 5197
rect 3930 1209 3942 5185
rect 3976 1209 3988 5185
rect 3930 1197 3988 1209
rect 4088 5185 4146 5197
rect 4088 1209 4100 5185
rect 4134 1209 4146 5185
rect 4088 1197 4146 1209
rect 4946 5185 5004 5197
rect 4946 1209 4958 5185
rect 4992 1209 5004 5185
rect 4946 1197 5004 1209
rect 5104 5185 5162 5197
rect 5104 1209 5116 5185
rect 5150 1209 5162 5185
rect 5104 1197 5162 1209
<< mvndiffc >>
rect 1206 1702 1240 3678
rect 1364 1702 1398 3678
rect 1882 1702 1916 3678
rect 2040 1702 2074 3678
<< mvpdiffc >>
rect 3942 1209 3976 5185
rect 4100 1209 4134 5185
rect 4958 1209 4992 5185
rect 5116 1209 5150 5185
<< mvpsubdiff >>
rect 1060 3900 1544 3912
rect 1060 3866 1168 3900
rect 1436 3866 1544 3900
rect 1060 3854 1544 3866
rect 1060 3804 1118 3854
rect 1060 1576 1072 3804
rect 1106 1576 1118 3804
rect 1486 3804 1544 3854
rect 1060 1526 1118 1576
rect 1486 1576 1498 3804
rect 1532 1576 1544 3804
rect 1486 1526 1544 1576
rect 1060 1514 1544 1526
rect 1060 1480 1168 1514
rect 1436 1480 1544 1514
rect 1060 1468 1544 1480
rect 1736 3900 2220 3912
rect 1736 3866 1844 3900
rect 2112 3866 2220 3900
rect 1736 3854 2220 3866
rect 1736 3804 1794 3854
rect 1736 1576 1748 3804
rect 1782 1576 1794 3804
rect 2162 3804 2220 3854
rect 1736 1526 1794 1576
rect 2162 1576 2174 3804
rect 2208 1576 2220 3804
rect 2162 1526 2220 1576
rect 1736 1514 2220 1526
rect 1736 1480 1844 1514
rect 2112 1480 2220 1514
rect 1736 1468 2220 1480
<< mvnsubdiff >>
rect 3796 5416 4280 5428
rect 3796 5382 3904 5416
rect 4172 5382 4280 5416
rect 3796 5370 4280 5382
rect 3796 5320 3854 5370
rect 516 4402 2764 4414
rect 516 4368 680 4402
rect 1000 4368 1080 4402
rect 1400 4368 1480 4402
rect 1800 4368 1880 4402
rect 2200 4368 2280 4402
rect 2600 4368 2764 4402
rect 516 4356 2764 4368
rect 516 4250 574 4356
rect 516 3930 528 4250
rect 562 3930 574 4250
rect 516 3850 574 3930
rect 2706 4250 2764 4356
rect 2706 3930 2718 4250
rect 2752 3930 2764 4250
rect 516 3530 528 3850
rect 562 3530 574 3850
rect 516 3450 574 3530
rect 516 3130 528 3450
rect 562 3130 574 3450
rect 516 3050 574 3130
rect 516 2730 528 3050
rect 562 2730 574 3050
rect 516 2650 574 2730
rect 516 2330 528 2650
rect 562 2330 574 2650
rect 516 2250 574 2330
rect 516 1930 528 2250
rect 562 1930 574 2250
rect 516 1850 574 1930
rect 516 1530 528 1850
rect 562 1530 574 1850
rect 516 1450 574 1530
rect 2706 3850 2764 3930
rect 2706 3530 2718 3850
rect 2752 3530 2764 3850
rect 2706 3450 2764 3530
rect 2706 3130 2718 3450
rect 2752 3130 2764 3450
rect 2706 3050 2764 3130
rect 2706 2730 2718 3050
rect 2752 2730 2764 3050
rect 2706 2650 2764 2730
rect 2706 2330 2718 2650
rect 2752 2330 2764 2650
rect 2706 2250 2764 2330
rect 2706 1930 2718 2250
rect 2752 1930 2764 2250
rect 2706 1850 2764 1930
rect 2706 1530 2718 1850
rect 2752 1530 2764 1850
rect 516 1130 528 1450
rect 562 1130 574 1450
rect 516 1024 574 1130
rect 2706 1450 2764 1530
rect 2706 1130 2718 1450
rect 2752 1130 2764 1450
rect 2706 1024 2764 1130
rect 516 1012 2764 1024
rect 516 978 680 1012
rect 1000 978 1080 1012
rect 1400 978 1480 1012
rect 1800 978 1880 1012
rect 2200 978 2280 1012
rect 2600 978 2764 1012
rect 516 966 2764 978
rect 3796 1074 3808 5320
rect 3842 1074 3854 5320
rect 4222 5320 4280 5370
rect 3796 1024 3854 1074
rect 4222 1074 4234 5320
rect 4268 1074 4280 5320
rect 4222 1024 4280 1074
rect 3796 1012 4280 1024
rect 3796 978 3904 1012
rect 4172 978 4280 1012
rect 3796 966 4280 978
rect 4812 5416 5296 5428
rect 4812 5382 4920 5416
rect 5188 5382 5296 5416
rect 4812 5370 5296 5382
rect 4812 5320 4870 5370
rect 4812 1074 4824 5320
rect 4858 1074 4870 5320
rect 5238 5320 5296 5370
rect 4812 1024 4870 1074
rect 5238 1074 5250 5320
rect 5284 1074 5296 5320
rect 5238 1024 5296 1074
rect 4812 1012 5296 1024
rect 4812 978 4920 1012
rect 5188 978 5296 1012
rect 4812 966 5296 978
<< mvpsubdiffcont >>
rect 1168 3866 1436 3900
rect 1072 1576 1106 3804
rect 1498 1576 1532 3804
rect 1168 1480 1436 1514
rect 1844 3866 2112 3900
rect 1748 1576 1782 3804
rect 2174 1576 2208 3804
rect 1844 1480 2112 1514
<< mvnsubdiffcont >>
rect 3904 5382 4172 5416
rect 680 4368 1000 4402
rect 1080 4368 1400 4402
rect 1480 4368 1800 4402
rect 1880 4368 2200 4402
rect 2280 4368 2600 4402
rect 528 3930 562 4250
rect 2718 3930 2752 4250
rect 528 3530 562 3850
rect 528 3130 562 3450
rect 528 2730 562 3050
rect 528 2330 562 2650
rect 528 1930 562 2250
rect 528 1530 562 1850
rect 2718 3530 2752 3850
rect 2718 3130 2752 3450
rect 2718 2730 2752 3050
rect 2718 2330 2752 2650
rect 2718 1930 2752 2250
rect 2718 1530 2752 1850
rect 528 1130 562 1450
rect 2718 1130 2752 1450
rect 680 978 1000 1012
rect 1080 978 1400 1012
rect 1480 978 1800 1012
rect 1880 978 2200 1012
rect 2280 978 2600 1012
rect 3808 1074 3842 5320
rect 4234 1074 4268 5320
rect 3904 978 4172 1012
rect 4920 5382 5188 5416
rect 4824 1074 4858 5320
rect 5250 1074 5284 5320
rect 4920 978 5188 1012
<< poly >>
rect 1252 3762 1352 3778
rect 1252 3728 1268 3762
rect 1336 3728 1352 3762
rect 1252 3690 1352 3728
rect 1252 1652 1352 1690
rect 1252 1618 1268 1652
rect 1336 1618 1352 1652
rect 1252 1602 1352 1618
rect 1928 3762 2028 3778
rect 1928 3728 1944 3762
rect 2012 3728 2028 3762
rect 1928 3690 2028 3728
rect 1928 1652 2028 1690
rect 1928 1618 1944 1652
rect 2012 1618 2028 1652
rect 1928 1602 2028 1618
rect 3988 5278 4088 5294
rect 3988 5244 4004 5278
rect 4072 5244 4088 5278
rect 3988 5197 4088 5244
rect 3988 1150 4088 1197
rect 3988 1116 4004 1150
rect 4072 1116 4088 1150
rect 3988 1100 4088 1116
rect 5004 5278 5104 5294
rect 5004 5244 5020 5278
rect 5088 5244 5104 5278
rect 5004 5197 5104 5244
rect 5004 1150 5104 1197
rect 5004 1116 5020 1150
rect 5088 1116 5104 1150
rect 5004 1100 5104 1116
<< polycont >>
rect 1268 3728 1336 3762
rect 1268 1618 1336 1652
rect 1944 3728 2012 3762
rect 1944 1618 2012 1652
rect 4004 5244 4072 5278
rect 4004 1116 4072 1150
rect 5020 5244 5088 5278
rect 5020 1116 5088 1150
<< locali >>
rect 3808 5382 3904 5416
rect 4172 5382 4268 5416
rect 3808 5320 3842 5382
rect 516 4402 2764 4414
rect 516 4368 680 4402
rect 1000 4368 1080 4402
rect 1400 4368 1480 4402
rect 1800 4368 1880 4402
rect 2200 4368 2280 4402
rect 2600 4368 2764 4402
rect 516 4356 2764 4368
rect 516 4250 574 4356
rect 516 3930 528 4250
rect 562 3930 574 4250
rect 516 3850 574 3930
rect 2706 4250 2764 4356
rect 2706 3930 2718 4250
rect 2752 3930 2764 4250
rect 516 3530 528 3850
rect 562 3530 574 3850
rect 516 3450 574 3530
rect 516 3130 528 3450
rect 562 3130 574 3450
rect 516 3050 574 3130
rect 516 2730 528 3050
rect 562 2730 574 3050
rect 516 2650 574 2730
rect 516 2330 528 2650
rect 562 2330 574 2650
rect 516 2250 574 2330
rect 516 1930 528 2250
rect 562 1930 574 2250
rect 516 1850 574 1930
rect 516 1530 528 1850
rect 562 1530 574 1850
rect 516 1450 574 1530
rect 1072 3866 1168 3900
rect 1436 3866 1532 3900
rect 1072 3804 1106 3866
rect 1498 3804 1532 3866
rect 1252 3728 1268 3762
rect 1336 3728 1352 3762
rect 1206 3678 1240 3694
rect 1206 1686 1240 1702
rect 1364 3678 1398 3694
rect 1364 1686 1398 1702
rect 1252 1618 1268 1652
rect 1336 1618 1352 1652
rect 1072 1480 1106 1576
rect 1498 1480 1532 1576
rect 1748 3866 1844 3900
rect 2112 3866 2208 3900
rect 1748 3804 1782 3866
rect 2174 3804 2208 3866
rect 1928 3728 1944 3762
rect 2012 3728 2028 3762
rect 1882 3678 1916 3694
rect 1882 1686 1916 1702
rect 2040 3678 2074 3694
rect 2040 1686 2074 1702
rect 1928 1618 1944 1652
rect 2012 1618 2028 1652
rect 1748 1480 1782 1576
rect 2174 1480 2208 1576
rect 2706 3850 2764 3930
rect 2706 3530 2718 3850
rect 2752 3530 2764 3850
rect 2706 3450 2764 3530
rect 2706 3130 2718 3450
rect 2752 3130 2764 3450
rect 2706 3050 2764 3130
rect 2706 2730 2718 3050
rect 2752 2730 2764 3050
rect 2706 2650 2764 2730
rect 2706 2330 2718 2650
rect 2752 2330 2764 2650
rect 2706 2250 2764 2330
rect 2706 1930 2718 2250
rect 2752 1930 2764 2250
rect 2706 1850 2764 1930
rect 2706 1530 2718 1850
rect 2752 1530 2764 1850
rect 516 1130 528 1450
rect 562 1130 574 1450
rect 516 1024 574 1130
rect 2706 1450 2764 1530
rect 2706 1130 2718 1450
rect 2752 1130 2764 1450
rect 2706 1024 2764 1130
rect 516 1012 2764 1024
rect 516 978 680 1012
rect 1000 978 1080 1012
rect 1400 978 1480 1012
rect 1800 978 1880 1012
rect 2200 978 2280 1012
rect 2600 978 2764 1012
rect 4234 5320 4268 5382
rect 3988 5244 4004 5278
rect 4072 5244 4088 5278
rect 3942 5185 3976 5201
rect 3942 1193 3976 1209
rect 4100 5185 4134 5201
rect 4100 1193 4134 1209
rect 3988 1116 4004 1150
rect 4072 1116 4088 1150
rect 3808 978 3842 1074
rect 4234 978 4268 1074
rect 4824 5382 4920 5416
rect 5188 5382 5284 5416
rect 4824 5320 4858 5382
rect 5250 5320 5284 5382
rect 5004 5244 5020 5278
rect 5088 5244 5104 5278
rect 4958 5185 4992 5201
rect 4958 1193 4992 1209
rect 5116 5185 5150 5201
rect 5116 1193 5150 1209
rect 5004 1116 5020 1150
rect 5088 1116 5104 1150
rect 4824 978 4858 1074
rect 5250 978 5284 1074
rect 516 966 2764 978
<< viali >>
rect 680 4368 1000 4402
rect 1080 4368 1400 4402
rect 1480 4368 1800 4402
rect 1880 4368 2200 4402
rect 2280 4368 2600 4402
rect 528 3930 562 4250
rect 2718 3930 2752 4250
rect 528 3530 562 3850
rect 528 3130 562 3450
rect 528 2730 562 3050
rect 528 2330 562 2650
rect 528 1930 562 2250
rect 528 1530 562 1850
rect 1268 3728 1336 3762
rect 1206 1702 1240 3678
rect 1364 1702 1398 3678
rect 1268 1618 1336 1652
rect 1106 1480 1168 1514
rect 1168 1480 1436 1514
rect 1436 1480 1498 1514
rect 1944 3728 2012 3762
rect 1882 1702 1916 3678
rect 2040 1702 2074 3678
rect 1944 1618 2012 1652
rect 1782 1480 1844 1514
rect 1844 1480 2112 1514
rect 2112 1480 2174 1514
rect 2718 3530 2752 3850
rect 2718 3130 2752 3450
rect 2718 2730 2752 3050
rect 2718 2330 2752 2650
rect 2718 1930 2752 2250
rect 2718 1530 2752 1850
rect 528 1130 562 1450
rect 2718 1130 2752 1450
rect 680 978 1000 1012
rect 1080 978 1400 1012
rect 1480 978 1800 1012
rect 1880 978 2200 1012
rect 2280 978 2600 1012
rect 4004 5244 4072 5278
rect 3942 1209 3976 5185
rect 4100 1209 4134 5185
rect 4004 1116 4072 1150
rect 3842 978 3904 1012
rect 3904 978 4172 1012
rect 4172 978 4234 1012
rect 5020 5244 5088 5278
rect 4958 1209 4992 5185
rect 5116 1209 5150 5185
rect 5020 1116 5088 1150
rect 4858 978 4920 1012
rect 4920 978 5188 1012
rect 5188 978 5250 1012
<< metal1 >>
rect 4006 5296 4070 5302
rect 4006 5284 4012 5296
rect 3992 5278 4012 5284
rect 4064 5284 4070 5296
rect 5022 5296 5086 5302
rect 5022 5284 5028 5296
rect 4064 5278 4084 5284
rect 3992 5244 4004 5278
rect 4072 5244 4084 5278
rect 3992 5238 4084 5244
rect 5008 5278 5028 5284
rect 5080 5284 5086 5296
rect 5080 5278 5100 5284
rect 5008 5244 5020 5278
rect 5088 5244 5100 5278
rect 5008 5238 5100 5244
rect 3936 5185 3982 5197
rect 516 4402 2764 4414
rect 516 4368 680 4402
rect 1000 4368 1080 4402
rect 1400 4368 1480 4402
rect 1800 4368 1880 4402
rect 2200 4368 2280 4402
rect 2600 4368 2764 4402
rect 516 4356 2764 4368
rect 516 4250 574 4356
rect 516 3930 528 4250
rect 562 3930 574 4250
rect 516 3850 574 3930
rect 516 3530 528 3850
rect 562 3530 574 3850
rect 2706 4250 2764 4356
rect 2706 3930 2718 4250
rect 2752 3930 2764 4250
rect 2706 3850 2764 3930
rect 1270 3780 1334 3786
rect 1270 3768 1276 3780
rect 1256 3762 1276 3768
rect 1328 3768 1334 3780
rect 1946 3780 2010 3786
rect 1946 3768 1952 3780
rect 1328 3762 1348 3768
rect 1256 3728 1268 3762
rect 1336 3728 1348 3762
rect 1256 3722 1348 3728
rect 1932 3762 1952 3768
rect 2004 3768 2010 3780
rect 2004 3762 2024 3768
rect 1932 3728 1944 3762
rect 2012 3728 2024 3762
rect 1932 3722 2024 3728
rect 516 3450 574 3530
rect 516 3130 528 3450
rect 562 3130 574 3450
rect 516 3050 574 3130
rect 516 2730 528 3050
rect 562 2730 574 3050
rect 516 2650 574 2730
rect 1200 3678 1246 3690
rect 1200 2722 1206 3678
rect 1191 2716 1206 2722
rect 1240 2722 1246 3678
rect 1358 3678 1404 3690
rect 1358 2722 1364 3678
rect 1240 2716 1255 2722
rect 1191 2664 1197 2716
rect 1249 2664 1255 2716
rect 1191 2658 1206 2664
rect 516 2330 528 2650
rect 562 2330 574 2650
rect 516 2250 574 2330
rect 516 1930 528 2250
rect 562 1930 574 2250
rect 516 1850 574 1930
rect 516 1530 528 1850
rect 562 1530 574 1850
rect 1200 1702 1206 2658
rect 1240 2658 1255 2664
rect 1349 2716 1364 2722
rect 1398 2722 1404 3678
rect 1876 3678 1922 3690
rect 1876 2722 1882 3678
rect 1398 2716 1413 2722
rect 1349 2664 1355 2716
rect 1407 2664 1413 2716
rect 1349 2658 1364 2664
rect 1240 1702 1246 2658
rect 1200 1690 1246 1702
rect 1358 1702 1364 2658
rect 1398 2658 1413 2664
rect 1867 2716 1882 2722
rect 1916 2722 1922 3678
rect 2034 3678 2080 3690
rect 2034 2722 2040 3678
rect 1916 2716 1931 2722
rect 1867 2664 1873 2716
rect 1925 2664 1931 2716
rect 1867 2658 1882 2664
rect 1398 1702 1404 2658
rect 1358 1690 1404 1702
rect 1876 1702 1882 2658
rect 1916 2658 1931 2664
rect 2025 2716 2040 2722
rect 2074 2722 2080 3678
rect 2706 3530 2718 3850
rect 2752 3530 2764 3850
rect 2706 3450 2764 3530
rect 2706 3130 2718 3450
rect 2752 3130 2764 3450
rect 3936 3229 3942 5185
rect 3927 3223 3942 3229
rect 3976 3229 3982 5185
rect 4094 5185 4140 5197
rect 4094 3229 4100 5185
rect 3976 3223 3991 3229
rect 3927 3171 3933 3223
rect 3985 3171 3991 3223
rect 3927 3165 3942 3171
rect 2706 3050 2764 3130
rect 2706 2730 2718 3050
rect 2752 2730 2764 3050
rect 2074 2716 2089 2722
rect 2025 2664 2031 2716
rect 2083 2664 2089 2716
rect 2025 2658 2040 2664
rect 1916 1702 1922 2658
rect 1876 1690 1922 1702
rect 2034 1702 2040 2658
rect 2074 2658 2089 2664
rect 2074 1702 2080 2658
rect 2034 1690 2080 1702
rect 2706 2650 2764 2730
rect 2706 2330 2718 2650
rect 2752 2330 2764 2650
rect 2706 2250 2764 2330
rect 2706 1930 2718 2250
rect 2752 1930 2764 2250
rect 2706 1850 2764 1930
rect 1256 1652 1348 1658
rect 1256 1618 1268 1652
rect 1336 1618 1348 1652
rect 1256 1612 1348 1618
rect 1932 1652 2024 1658
rect 1932 1618 1944 1652
rect 2012 1618 2024 1652
rect 1932 1612 2024 1618
rect 516 1450 574 1530
rect 2706 1530 2718 1850
rect 2752 1530 2764 1850
rect 1435 1523 1499 1529
rect 1435 1520 1441 1523
rect 1094 1514 1441 1520
rect 1493 1520 1499 1523
rect 2111 1523 2175 1529
rect 2111 1520 2117 1523
rect 1493 1514 1510 1520
rect 1094 1480 1106 1514
rect 1498 1480 1510 1514
rect 1094 1474 1441 1480
rect 1435 1471 1441 1474
rect 1493 1474 1510 1480
rect 1770 1514 2117 1520
rect 2169 1520 2175 1523
rect 2169 1514 2186 1520
rect 1770 1480 1782 1514
rect 2174 1480 2186 1514
rect 1770 1474 2117 1480
rect 1493 1471 1499 1474
rect 1435 1465 1499 1471
rect 2111 1471 2117 1474
rect 2169 1474 2186 1480
rect 2169 1471 2175 1474
rect 2111 1465 2175 1471
rect 516 1130 528 1450
rect 562 1130 574 1450
rect 2706 1450 2764 1530
rect 2706 1322 2718 1450
rect 2703 1316 2718 1322
rect 2752 1322 2764 1450
rect 2752 1316 2767 1322
rect 2703 1264 2709 1316
rect 2761 1264 2767 1316
rect 2703 1258 2718 1264
rect 516 1024 574 1130
rect 2706 1130 2718 1258
rect 2752 1258 2767 1264
rect 2752 1130 2764 1258
rect 3936 1209 3942 3165
rect 3976 3165 3991 3171
rect 4085 3223 4100 3229
rect 4134 3229 4140 5185
rect 4952 5185 4998 5197
rect 4952 3229 4958 5185
rect 4134 3223 4149 3229
rect 4085 3171 4091 3223
rect 4143 3171 4149 3223
rect 4085 3165 4100 3171
rect 3976 1209 3982 3165
rect 3936 1197 3982 1209
rect 4094 1209 4100 3165
rect 4134 3165 4149 3171
rect 4943 3223 4958 3229
rect 4992 3229 4998 5185
rect 5110 5185 5156 5197
rect 5110 3229 5116 5185
rect 4992 3223 5007 3229
rect 4943 3171 4949 3223
rect 5001 3171 5007 3223
rect 4943 3165 4958 3171
rect 4134 1209 4140 3165
rect 4094 1197 4140 1209
rect 4952 1209 4958 3165
rect 4992 3165 5007 3171
rect 5101 3223 5116 3229
rect 5150 3229 5156 5185
rect 5150 3223 5165 3229
rect 5101 3171 5107 3223
rect 5159 3171 5165 3223
rect 5101 3165 5116 3171
rect 4992 1209 4998 3165
rect 4952 1197 4998 1209
rect 5110 1209 5116 3165
rect 5150 3165 5165 3171
rect 5150 1209 5156 3165
rect 5110 1197 5156 1209
rect 2706 1024 2764 1130
rect 3992 1150 4084 1156
rect 3992 1116 4004 1150
rect 4072 1116 4084 1150
rect 3992 1110 4084 1116
rect 5008 1150 5100 1156
rect 5008 1116 5020 1150
rect 5088 1116 5100 1150
rect 5008 1110 5100 1116
rect 516 1012 2764 1024
rect 4171 1021 4235 1027
rect 4171 1018 4177 1021
rect 516 978 680 1012
rect 1000 978 1080 1012
rect 1400 978 1480 1012
rect 1800 978 1880 1012
rect 2200 978 2280 1012
rect 2600 978 2764 1012
rect 516 966 2764 978
rect 3830 1012 4177 1018
rect 4229 1018 4235 1021
rect 5187 1021 5251 1027
rect 5187 1018 5193 1021
rect 4229 1012 4246 1018
rect 3830 978 3842 1012
rect 4234 978 4246 1012
rect 3830 972 4177 978
rect 4171 969 4177 972
rect 4229 972 4246 978
rect 4846 1012 5193 1018
rect 5245 1018 5251 1021
rect 5245 1012 5262 1018
rect 4846 978 4858 1012
rect 5250 978 5262 1012
rect 4846 972 5193 978
rect 4229 969 4235 972
rect 4171 963 4235 969
rect 5187 969 5193 972
rect 5245 972 5262 978
rect 5245 969 5251 972
rect 5187 963 5251 969
<< via1 >>
rect 4012 5278 4064 5296
rect 4012 5244 4064 5278
rect 5028 5278 5080 5296
rect 5028 5244 5080 5278
rect 1276 3762 1328 3780
rect 1276 3728 1328 3762
rect 1952 3762 2004 3780
rect 1952 3728 2004 3762
rect 1197 2664 1206 2716
rect 1206 2664 1240 2716
rect 1240 2664 1249 2716
rect 1355 2664 1364 2716
rect 1364 2664 1398 2716
rect 1398 2664 1407 2716
rect 1873 2664 1882 2716
rect 1882 2664 1916 2716
rect 1916 2664 1925 2716
rect 3933 3171 3942 3223
rect 3942 3171 3976 3223
rect 3976 3171 3985 3223
rect 2031 2664 2040 2716
rect 2040 2664 2074 2716
rect 2074 2664 2083 2716
rect 1441 1514 1493 1523
rect 1441 1480 1493 1514
rect 1441 1471 1493 1480
rect 2117 1514 2169 1523
rect 2117 1480 2169 1514
rect 2117 1471 2169 1480
rect 2709 1264 2718 1316
rect 2718 1264 2752 1316
rect 2752 1264 2761 1316
rect 4091 3171 4100 3223
rect 4100 3171 4134 3223
rect 4134 3171 4143 3223
rect 4949 3171 4958 3223
rect 4958 3171 4992 3223
rect 4992 3171 5001 3223
rect 5107 3171 5116 3223
rect 5116 3171 5150 3223
rect 5150 3171 5159 3223
rect 4177 1012 4229 1021
rect 4177 978 4229 1012
rect 4177 969 4229 978
rect 5193 1012 5245 1021
rect 5193 978 5245 1012
rect 5193 969 5245 978
<< metal2 >>
rect 1265 6722 1339 6731
rect 1265 6666 1274 6722
rect 1330 6666 1339 6722
rect 1265 6657 1339 6666
rect 2020 6722 2094 6731
rect 2020 6666 2029 6722
rect 2085 6666 2094 6722
rect 2020 6657 2094 6666
rect 4001 6722 4075 6731
rect 4001 6666 4010 6722
rect 4066 6666 4075 6722
rect 4001 6657 4075 6666
rect 5096 6722 5170 6731
rect 5096 6666 5105 6722
rect 5161 6666 5170 6722
rect 5096 6657 5170 6666
rect 1288 3786 1316 6657
rect 1344 6122 1418 6131
rect 1344 6066 1353 6122
rect 1409 6066 1418 6122
rect 1344 6057 1418 6066
rect 1941 6122 2015 6131
rect 1941 6066 1950 6122
rect 2006 6066 2015 6122
rect 1941 6057 2015 6066
rect 1270 3780 1334 3786
rect 1270 3728 1276 3780
rect 1328 3728 1334 3780
rect 1270 3722 1334 3728
rect 1367 2722 1395 6057
rect 1964 3786 1992 6057
rect 1946 3780 2010 3786
rect 1946 3728 1952 3780
rect 2004 3728 2010 3780
rect 1946 3722 2010 3728
rect 2043 2722 2071 6657
rect 4024 5302 4052 6657
rect 4080 6122 4154 6131
rect 4080 6066 4089 6122
rect 4145 6066 4154 6122
rect 4080 6057 4154 6066
rect 5017 6122 5091 6131
rect 5017 6066 5026 6122
rect 5082 6066 5091 6122
rect 5017 6057 5091 6066
rect 4006 5296 4070 5302
rect 4006 5244 4012 5296
rect 4064 5244 4070 5296
rect 4006 5238 4070 5244
rect 4103 3229 4131 6057
rect 5040 5302 5068 6057
rect 5022 5296 5086 5302
rect 5022 5244 5028 5296
rect 5080 5244 5086 5296
rect 5022 5238 5086 5244
rect 5119 3229 5147 6657
rect 3927 3223 3991 3229
rect 3927 3171 3933 3223
rect 3985 3171 3991 3223
rect 3927 3165 3991 3171
rect 4085 3223 4149 3229
rect 4085 3171 4091 3223
rect 4143 3171 4149 3223
rect 4085 3165 4149 3171
rect 4943 3223 5007 3229
rect 4943 3171 4949 3223
rect 5001 3171 5007 3223
rect 4943 3165 5007 3171
rect 5101 3223 5165 3229
rect 5101 3171 5107 3223
rect 5159 3171 5165 3223
rect 5101 3165 5165 3171
rect 1191 2716 1255 2722
rect 1191 2664 1197 2716
rect 1249 2664 1255 2716
rect 1191 2658 1255 2664
rect 1349 2716 1413 2722
rect 1349 2664 1355 2716
rect 1407 2664 1413 2716
rect 1349 2658 1413 2664
rect 1867 2716 1931 2722
rect 1867 2664 1873 2716
rect 1925 2664 1931 2716
rect 1867 2658 1931 2664
rect 2025 2716 2089 2722
rect 2025 2664 2031 2716
rect 2083 2664 2089 2716
rect 2025 2658 2089 2664
rect 1209 337 1237 2658
rect 1435 1523 1499 1529
rect 1435 1471 1441 1523
rect 1493 1471 1499 1523
rect 1435 1465 1499 1471
rect 1453 337 1481 1465
rect 1885 337 1913 2658
rect 2111 1523 2175 1529
rect 2111 1471 2117 1523
rect 2169 1471 2175 1523
rect 2111 1465 2175 1471
rect 2129 337 2157 1465
rect 2703 1316 2767 1322
rect 2703 1264 2709 1316
rect 2761 1264 2767 1316
rect 2703 1258 2767 1264
rect 2721 337 2749 1258
rect 3945 337 3973 3165
rect 4171 1021 4235 1027
rect 4171 969 4177 1021
rect 4229 969 4235 1021
rect 4171 963 4235 969
rect 4189 337 4217 963
rect 4961 337 4989 3165
rect 5187 1021 5251 1027
rect 5187 969 5193 1021
rect 5245 969 5251 1021
rect 5187 963 5251 969
rect 5205 337 5233 963
rect 1186 328 1260 337
rect 1186 272 1195 328
rect 1251 272 1260 328
rect 1186 263 1260 272
rect 1430 328 1504 337
rect 1430 272 1439 328
rect 1495 272 1504 328
rect 1430 263 1504 272
rect 1862 328 1936 337
rect 1862 272 1871 328
rect 1927 272 1936 328
rect 1862 263 1936 272
rect 2106 328 2180 337
rect 2106 272 2115 328
rect 2171 272 2180 328
rect 2106 263 2180 272
rect 2698 328 2772 337
rect 2698 272 2707 328
rect 2763 272 2772 328
rect 2698 263 2772 272
rect 3922 328 3996 337
rect 3922 272 3931 328
rect 3987 272 3996 328
rect 3922 263 3996 272
rect 4166 328 4240 337
rect 4166 272 4175 328
rect 4231 272 4240 328
rect 4166 263 4240 272
rect 4938 328 5012 337
rect 4938 272 4947 328
rect 5003 272 5012 328
rect 4938 263 5012 272
rect 5182 328 5256 337
rect 5182 272 5191 328
rect 5247 272 5256 328
rect 5182 263 5256 272
<< via2 >>
rect 1274 6666 1330 6722
rect 2029 6666 2085 6722
rect 4010 6666 4066 6722
rect 5105 6666 5161 6722
rect 1353 6066 1409 6122
rect 1950 6066 2006 6122
rect 4089 6066 4145 6122
rect 5026 6066 5082 6122
rect 1195 272 1251 328
rect 1439 272 1495 328
rect 1871 272 1927 328
rect 2115 272 2171 328
rect 2707 272 2763 328
rect 3931 272 3987 328
rect 4175 272 4231 328
rect 4947 272 5003 328
rect 5191 272 5247 328
<< metal3 >>
rect 1252 6722 5183 6744
rect 1252 6666 1274 6722
rect 1330 6666 2029 6722
rect 2085 6666 4010 6722
rect 4066 6666 5105 6722
rect 5161 6666 5183 6722
rect 1252 6644 5183 6666
rect 1331 6122 5104 6144
rect 1331 6066 1353 6122
rect 1409 6066 1950 6122
rect 2006 6066 4089 6122
rect 4145 6066 5026 6122
rect 5082 6066 5104 6122
rect 1331 6044 5104 6066
rect 1173 328 2193 350
rect 1173 272 1195 328
rect 1251 272 1439 328
rect 1495 272 1871 328
rect 1927 272 2115 328
rect 2171 272 2193 328
rect 1173 250 2193 272
rect 2685 328 5269 350
rect 2685 272 2707 328
rect 2763 272 3931 328
rect 3987 272 4175 328
rect 4231 272 4947 328
rect 5003 272 5191 328
rect 5247 272 5269 328
rect 2685 250 5269 272
<< labels >>
rlabel metal3 1193 270 1253 330 0 A
port 1 nsew signal bidirectional
rlabel metal3 5189 270 5249 330 0 B
port 2 nsew signal bidirectional
rlabel metal3 1351 6064 1411 6124 0 X
port 3 nsew signal bidirectional
rlabel metal3 1272 6664 1332 6724 0 Y
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ccvd_stage.tcl
<< end >>
