magic
tech sky130A
magscale 1 2
timestamp 1797397364
<< checkpaint >>
rect -1089 8644 11617 11224
rect -923 -907 11783 1673
<< pwell >>
rect 0 0 10694 10316
<< psubdiff >>
rect 36 10246 132 10280
rect 10562 10246 10658 10280
rect 36 10184 70 10246
rect 10624 10184 10658 10246
rect 36 70 70 132
rect 10624 70 10658 132
rect 36 36 132 70
rect 10562 36 10658 70
<< psubdiffcont >>
rect 132 10246 10562 10280
rect 36 132 70 10184
rect 10624 132 10658 10184
rect 132 36 10562 70
<< xpolycontact >>
rect 166 9718 236 10150
rect 166 166 236 598
rect 332 9718 402 10150
rect 332 166 402 598
rect 498 9718 568 10150
rect 498 166 568 598
rect 664 9718 734 10150
rect 664 166 734 598
rect 830 9718 900 10150
rect 830 166 900 598
rect 996 9718 1066 10150
rect 996 166 1066 598
rect 1162 9718 1232 10150
rect 1162 166 1232 598
rect 1328 9718 1398 10150
rect 1328 166 1398 598
rect 1494 9718 1564 10150
rect 1494 166 1564 598
rect 1660 9718 1730 10150
rect 1660 166 1730 598
rect 1826 9718 1896 10150
rect 1826 166 1896 598
rect 1992 9718 2062 10150
rect 1992 166 2062 598
rect 2158 9718 2228 10150
rect 2158 166 2228 598
rect 2324 9718 2394 10150
rect 2324 166 2394 598
rect 2490 9718 2560 10150
rect 2490 166 2560 598
rect 2656 9718 2726 10150
rect 2656 166 2726 598
rect 2822 9718 2892 10150
rect 2822 166 2892 598
rect 2988 9718 3058 10150
rect 2988 166 3058 598
rect 3154 9718 3224 10150
rect 3154 166 3224 598
rect 3320 9718 3390 10150
rect 3320 166 3390 598
rect 3486 9718 3556 10150
rect 3486 166 3556 598
rect 3652 9718 3722 10150
rect 3652 166 3722 598
rect 3818 9718 3888 10150
rect 3818 166 3888 598
rect 3984 9718 4054 10150
rect 3984 166 4054 598
rect 4150 9718 4220 10150
rect 4150 166 4220 598
rect 4316 9718 4386 10150
rect 4316 166 4386 598
rect 4482 9718 4552 10150
rect 4482 166 4552 598
rect 4648 9718 4718 10150
rect 4648 166 4718 598
rect 4814 9718 4884 10150
rect 4814 166 4884 598
rect 4980 9718 5050 10150
rect 4980 166 5050 598
rect 5146 9718 5216 10150
rect 5146 166 5216 598
rect 5312 9718 5382 10150
rect 5312 166 5382 598
rect 5478 9718 5548 10150
rect 5478 166 5548 598
rect 5644 9718 5714 10150
rect 5644 166 5714 598
rect 5810 9718 5880 10150
rect 5810 166 5880 598
rect 5976 9718 6046 10150
rect 5976 166 6046 598
rect 6142 9718 6212 10150
rect 6142 166 6212 598
rect 6308 9718 6378 10150
rect 6308 166 6378 598
rect 6474 9718 6544 10150
rect 6474 166 6544 598
rect 6640 9718 6710 10150
rect 6640 166 6710 598
rect 6806 9718 6876 10150
rect 6806 166 6876 598
rect 6972 9718 7042 10150
rect 6972 166 7042 598
rect 7138 9718 7208 10150
rect 7138 166 7208 598
rect 7304 9718 7374 10150
rect 7304 166 7374 598
rect 7470 9718 7540 10150
rect 7470 166 7540 598
rect 7636 9718 7706 10150
rect 7636 166 7706 598
rect 7802 9718 7872 10150
rect 7802 166 7872 598
rect 7968 9718 8038 10150
rect 7968 166 8038 598
rect 8134 9718 8204 10150
rect 8134 166 8204 598
rect 8300 9718 8370 10150
rect 8300 166 8370 598
rect 8466 9718 8536 10150
rect 8466 166 8536 598
rect 8632 9718 8702 10150
rect 8632 166 8702 598
rect 8798 9718 8868 10150
rect 8798 166 8868 598
rect 8964 9718 9034 10150
rect 8964 166 9034 598
rect 9130 9718 9200 10150
rect 9130 166 9200 598
rect 9296 9718 9366 10150
rect 9296 166 9366 598
rect 9462 9718 9532 10150
rect 9462 166 9532 598
rect 9628 9718 9698 10150
rect 9628 166 9698 598
rect 9794 9718 9864 10150
rect 9794 166 9864 598
rect 9960 9718 10030 10150
rect 9960 166 10030 598
rect 10126 9718 10196 10150
rect 10126 166 10196 598
rect 10292 9718 10362 10150
rect 10292 166 10362 598
rect 10458 9718 10528 10150
rect 10458 166 10528 598
<< ppolyres >>
rect 166 598 236 9718
rect 332 598 402 9718
rect 498 598 568 9718
rect 664 598 734 9718
rect 830 598 900 9718
rect 996 598 1066 9718
rect 1162 598 1232 9718
rect 1328 598 1398 9718
rect 1494 598 1564 9718
rect 1660 598 1730 9718
rect 1826 598 1896 9718
rect 1992 598 2062 9718
rect 2158 598 2228 9718
rect 2324 598 2394 9718
rect 2490 598 2560 9718
rect 2656 598 2726 9718
rect 2822 598 2892 9718
rect 2988 598 3058 9718
rect 3154 598 3224 9718
rect 3320 598 3390 9718
rect 3486 598 3556 9718
rect 3652 598 3722 9718
rect 3818 598 3888 9718
rect 3984 598 4054 9718
rect 4150 598 4220 9718
rect 4316 598 4386 9718
rect 4482 598 4552 9718
rect 4648 598 4718 9718
rect 4814 598 4884 9718
rect 4980 598 5050 9718
rect 5146 598 5216 9718
rect 5312 598 5382 9718
rect 5478 598 5548 9718
rect 5644 598 5714 9718
rect 5810 598 5880 9718
rect 5976 598 6046 9718
rect 6142 598 6212 9718
rect 6308 598 6378 9718
rect 6474 598 6544 9718
rect 6640 598 6710 9718
rect 6806 598 6876 9718
rect 6972 598 7042 9718
rect 7138 598 7208 9718
rect 7304 598 7374 9718
rect 7470 598 7540 9718
rect 7636 598 7706 9718
rect 7802 598 7872 9718
rect 7968 598 8038 9718
rect 8134 598 8204 9718
rect 8300 598 8370 9718
rect 8466 598 8536 9718
rect 8632 598 8702 9718
rect 8798 598 8868 9718
rect 8964 598 9034 9718
rect 9130 598 9200 9718
rect 9296 598 9366 9718
rect 9462 598 9532 9718
rect 9628 598 9698 9718
rect 9794 598 9864 9718
rect 9960 598 10030 9718
rect 10126 598 10196 9718
rect 10292 598 10362 9718
rect 10458 598 10528 9718
<< locali >>
rect 36 10246 132 10280
rect 10562 10246 10658 10280
rect 36 10184 70 10246
rect 10624 10184 10658 10246
rect 36 36 70 132
rect 10624 36 10658 132
<< viali >>
rect 182 9735 220 10132
rect 348 9735 386 10132
rect 514 9735 552 10132
rect 680 9735 718 10132
rect 846 9735 884 10132
rect 1012 9735 1050 10132
rect 1178 9735 1216 10132
rect 1344 9735 1382 10132
rect 1510 9735 1548 10132
rect 1676 9735 1714 10132
rect 1842 9735 1880 10132
rect 2008 9735 2046 10132
rect 2174 9735 2212 10132
rect 2340 9735 2378 10132
rect 2506 9735 2544 10132
rect 2672 9735 2710 10132
rect 2838 9735 2876 10132
rect 3004 9735 3042 10132
rect 3170 9735 3208 10132
rect 3336 9735 3374 10132
rect 3502 9735 3540 10132
rect 3668 9735 3706 10132
rect 3834 9735 3872 10132
rect 4000 9735 4038 10132
rect 4166 9735 4204 10132
rect 4332 9735 4370 10132
rect 4498 9735 4536 10132
rect 4664 9735 4702 10132
rect 4830 9735 4868 10132
rect 4996 9735 5034 10132
rect 5162 9735 5200 10132
rect 5328 9735 5366 10132
rect 5494 9735 5532 10132
rect 5660 9735 5698 10132
rect 5826 9735 5864 10132
rect 5992 9735 6030 10132
rect 6158 9735 6196 10132
rect 6324 9735 6362 10132
rect 6490 9735 6528 10132
rect 6656 9735 6694 10132
rect 6822 9735 6860 10132
rect 6988 9735 7026 10132
rect 7154 9735 7192 10132
rect 7320 9735 7358 10132
rect 7486 9735 7524 10132
rect 7652 9735 7690 10132
rect 7818 9735 7856 10132
rect 7984 9735 8022 10132
rect 8150 9735 8188 10132
rect 8316 9735 8354 10132
rect 8482 9735 8520 10132
rect 8648 9735 8686 10132
rect 8814 9735 8852 10132
rect 8980 9735 9018 10132
rect 9146 9735 9184 10132
rect 9312 9735 9350 10132
rect 9478 9735 9516 10132
rect 9644 9735 9682 10132
rect 9810 9735 9848 10132
rect 9976 9735 10014 10132
rect 10142 9735 10180 10132
rect 10308 9735 10346 10132
rect 10474 9735 10512 10132
rect 182 184 220 581
rect 348 184 386 581
rect 514 184 552 581
rect 680 184 718 581
rect 846 184 884 581
rect 1012 184 1050 581
rect 1178 184 1216 581
rect 1344 184 1382 581
rect 1510 184 1548 581
rect 1676 184 1714 581
rect 1842 184 1880 581
rect 2008 184 2046 581
rect 2174 184 2212 581
rect 2340 184 2378 581
rect 2506 184 2544 581
rect 2672 184 2710 581
rect 2838 184 2876 581
rect 3004 184 3042 581
rect 3170 184 3208 581
rect 3336 184 3374 581
rect 3502 184 3540 581
rect 3668 184 3706 581
rect 3834 184 3872 581
rect 4000 184 4038 581
rect 4166 184 4204 581
rect 4332 184 4370 581
rect 4498 184 4536 581
rect 4664 184 4702 581
rect 4830 184 4868 581
rect 4996 184 5034 581
rect 5162 184 5200 581
rect 5328 184 5366 581
rect 5494 184 5532 581
rect 5660 184 5698 581
rect 5826 184 5864 581
rect 5992 184 6030 581
rect 6158 184 6196 581
rect 6324 184 6362 581
rect 6490 184 6528 581
rect 6656 184 6694 581
rect 6822 184 6860 581
rect 6988 184 7026 581
rect 7154 184 7192 581
rect 7320 184 7358 581
rect 7486 184 7524 581
rect 7652 184 7690 581
rect 7818 184 7856 581
rect 7984 184 8022 581
rect 8150 184 8188 581
rect 8316 184 8354 581
rect 8482 184 8520 581
rect 8648 184 8686 581
rect 8814 184 8852 581
rect 8980 184 9018 581
rect 9146 184 9184 581
rect 9312 184 9350 581
rect 9478 184 9516 581
rect 9644 184 9682 581
rect 9810 184 9848 581
rect 9976 184 10014 581
rect 10142 184 10180 581
rect 10308 184 10346 581
rect 10474 184 10512 581
rect 70 36 132 70
rect 132 36 10562 70
rect 10562 36 10624 70
<< metal1 >>
rect 176 10132 226 10144
rect 176 9964 182 10132
rect 171 9904 182 9964
rect 176 9735 182 9904
rect 220 9964 226 10132
rect 342 10132 392 10144
rect 342 9964 348 10132
rect 220 9904 348 9964
rect 220 9735 226 9904
rect 176 9723 226 9735
rect 342 9735 348 9904
rect 386 9964 392 10132
rect 508 10132 558 10144
rect 508 9964 514 10132
rect 386 9904 397 9964
rect 503 9904 514 9964
rect 386 9735 392 9904
rect 342 9723 392 9735
rect 508 9735 514 9904
rect 552 9964 558 10132
rect 674 10132 724 10144
rect 674 9964 680 10132
rect 552 9904 680 9964
rect 552 9735 558 9904
rect 508 9723 558 9735
rect 674 9735 680 9904
rect 718 9964 724 10132
rect 840 10132 890 10144
rect 840 9964 846 10132
rect 718 9904 729 9964
rect 835 9904 846 9964
rect 718 9735 724 9904
rect 674 9723 724 9735
rect 840 9735 846 9904
rect 884 9964 890 10132
rect 1006 10132 1056 10144
rect 1006 9964 1012 10132
rect 884 9904 1012 9964
rect 884 9735 890 9904
rect 840 9723 890 9735
rect 1006 9735 1012 9904
rect 1050 9964 1056 10132
rect 1172 10132 1222 10144
rect 1172 9964 1178 10132
rect 1050 9904 1061 9964
rect 1167 9904 1178 9964
rect 1050 9735 1056 9904
rect 1006 9723 1056 9735
rect 1172 9735 1178 9904
rect 1216 9964 1222 10132
rect 1338 10132 1388 10144
rect 1338 9964 1344 10132
rect 1216 9904 1344 9964
rect 1216 9735 1222 9904
rect 1172 9723 1222 9735
rect 1338 9735 1344 9904
rect 1382 9964 1388 10132
rect 1504 10132 1554 10144
rect 1504 9964 1510 10132
rect 1382 9904 1393 9964
rect 1499 9904 1510 9964
rect 1382 9735 1388 9904
rect 1338 9723 1388 9735
rect 1504 9735 1510 9904
rect 1548 9964 1554 10132
rect 1670 10132 1720 10144
rect 1670 9964 1676 10132
rect 1548 9904 1676 9964
rect 1548 9735 1554 9904
rect 1504 9723 1554 9735
rect 1670 9735 1676 9904
rect 1714 9964 1720 10132
rect 1836 10132 1886 10144
rect 1836 9964 1842 10132
rect 1714 9904 1725 9964
rect 1831 9904 1842 9964
rect 1714 9735 1720 9904
rect 1670 9723 1720 9735
rect 1836 9735 1842 9904
rect 1880 9964 1886 10132
rect 2002 10132 2052 10144
rect 2002 9964 2008 10132
rect 1880 9904 2008 9964
rect 1880 9735 1886 9904
rect 1836 9723 1886 9735
rect 2002 9735 2008 9904
rect 2046 9964 2052 10132
rect 2168 10132 2218 10144
rect 2168 9964 2174 10132
rect 2046 9904 2057 9964
rect 2163 9904 2174 9964
rect 2046 9735 2052 9904
rect 2002 9723 2052 9735
rect 2168 9735 2174 9904
rect 2212 9964 2218 10132
rect 2334 10132 2384 10144
rect 2334 9964 2340 10132
rect 2212 9904 2340 9964
rect 2212 9735 2218 9904
rect 2168 9723 2218 9735
rect 2334 9735 2340 9904
rect 2378 9964 2384 10132
rect 2500 10132 2550 10144
rect 2500 9964 2506 10132
rect 2378 9904 2389 9964
rect 2495 9904 2506 9964
rect 2378 9735 2384 9904
rect 2334 9723 2384 9735
rect 2500 9735 2506 9904
rect 2544 9964 2550 10132
rect 2666 10132 2716 10144
rect 2666 9964 2672 10132
rect 2544 9904 2672 9964
rect 2544 9735 2550 9904
rect 2500 9723 2550 9735
rect 2666 9735 2672 9904
rect 2710 9964 2716 10132
rect 2832 10132 2882 10144
rect 2832 9964 2838 10132
rect 2710 9904 2721 9964
rect 2827 9904 2838 9964
rect 2710 9735 2716 9904
rect 2666 9723 2716 9735
rect 2832 9735 2838 9904
rect 2876 9964 2882 10132
rect 2998 10132 3048 10144
rect 2998 9964 3004 10132
rect 2876 9904 3004 9964
rect 2876 9735 2882 9904
rect 2832 9723 2882 9735
rect 2998 9735 3004 9904
rect 3042 9964 3048 10132
rect 3164 10132 3214 10144
rect 3164 9964 3170 10132
rect 3042 9904 3053 9964
rect 3159 9904 3170 9964
rect 3042 9735 3048 9904
rect 2998 9723 3048 9735
rect 3164 9735 3170 9904
rect 3208 9964 3214 10132
rect 3330 10132 3380 10144
rect 3330 9964 3336 10132
rect 3208 9904 3336 9964
rect 3208 9735 3214 9904
rect 3164 9723 3214 9735
rect 3330 9735 3336 9904
rect 3374 9964 3380 10132
rect 3496 10132 3546 10144
rect 3496 9964 3502 10132
rect 3374 9904 3385 9964
rect 3491 9904 3502 9964
rect 3374 9735 3380 9904
rect 3330 9723 3380 9735
rect 3496 9735 3502 9904
rect 3540 9964 3546 10132
rect 3662 10132 3712 10144
rect 3662 9964 3668 10132
rect 3540 9904 3668 9964
rect 3540 9735 3546 9904
rect 3496 9723 3546 9735
rect 3662 9735 3668 9904
rect 3706 9964 3712 10132
rect 3828 10132 3878 10144
rect 3828 9964 3834 10132
rect 3706 9904 3717 9964
rect 3823 9904 3834 9964
rect 3706 9735 3712 9904
rect 3662 9723 3712 9735
rect 3828 9735 3834 9904
rect 3872 9964 3878 10132
rect 3994 10132 4044 10144
rect 3994 9964 4000 10132
rect 3872 9904 4000 9964
rect 3872 9735 3878 9904
rect 3828 9723 3878 9735
rect 3994 9735 4000 9904
rect 4038 9964 4044 10132
rect 4160 10132 4210 10144
rect 4160 9964 4166 10132
rect 4038 9904 4049 9964
rect 4155 9904 4166 9964
rect 4038 9735 4044 9904
rect 3994 9723 4044 9735
rect 4160 9735 4166 9904
rect 4204 9964 4210 10132
rect 4326 10132 4376 10144
rect 4326 9964 4332 10132
rect 4204 9904 4332 9964
rect 4204 9735 4210 9904
rect 4160 9723 4210 9735
rect 4326 9735 4332 9904
rect 4370 9964 4376 10132
rect 4492 10132 4542 10144
rect 4492 9964 4498 10132
rect 4370 9904 4381 9964
rect 4487 9904 4498 9964
rect 4370 9735 4376 9904
rect 4326 9723 4376 9735
rect 4492 9735 4498 9904
rect 4536 9964 4542 10132
rect 4658 10132 4708 10144
rect 4658 9964 4664 10132
rect 4536 9904 4664 9964
rect 4536 9735 4542 9904
rect 4492 9723 4542 9735
rect 4658 9735 4664 9904
rect 4702 9964 4708 10132
rect 4824 10132 4874 10144
rect 4824 9964 4830 10132
rect 4702 9904 4713 9964
rect 4819 9904 4830 9964
rect 4702 9735 4708 9904
rect 4658 9723 4708 9735
rect 4824 9735 4830 9904
rect 4868 9964 4874 10132
rect 4990 10132 5040 10144
rect 4990 9964 4996 10132
rect 4868 9904 4996 9964
rect 4868 9735 4874 9904
rect 4824 9723 4874 9735
rect 4990 9735 4996 9904
rect 5034 9964 5040 10132
rect 5156 10132 5206 10144
rect 5156 9964 5162 10132
rect 5034 9904 5045 9964
rect 5151 9904 5162 9964
rect 5034 9735 5040 9904
rect 4990 9723 5040 9735
rect 5156 9735 5162 9904
rect 5200 9964 5206 10132
rect 5322 10132 5372 10144
rect 5322 9964 5328 10132
rect 5200 9904 5328 9964
rect 5200 9735 5206 9904
rect 5156 9723 5206 9735
rect 5322 9735 5328 9904
rect 5366 9964 5372 10132
rect 5488 10132 5538 10144
rect 5488 9964 5494 10132
rect 5366 9904 5377 9964
rect 5483 9904 5494 9964
rect 5366 9735 5372 9904
rect 5322 9723 5372 9735
rect 5488 9735 5494 9904
rect 5532 9964 5538 10132
rect 5654 10132 5704 10144
rect 5654 9964 5660 10132
rect 5532 9904 5660 9964
rect 5532 9735 5538 9904
rect 5488 9723 5538 9735
rect 5654 9735 5660 9904
rect 5698 9964 5704 10132
rect 5820 10132 5870 10144
rect 5820 9964 5826 10132
rect 5698 9904 5709 9964
rect 5815 9904 5826 9964
rect 5698 9735 5704 9904
rect 5654 9723 5704 9735
rect 5820 9735 5826 9904
rect 5864 9964 5870 10132
rect 5986 10132 6036 10144
rect 5986 9964 5992 10132
rect 5864 9904 5992 9964
rect 5864 9735 5870 9904
rect 5820 9723 5870 9735
rect 5986 9735 5992 9904
rect 6030 9964 6036 10132
rect 6152 10132 6202 10144
rect 6152 9964 6158 10132
rect 6030 9904 6041 9964
rect 6147 9904 6158 9964
rect 6030 9735 6036 9904
rect 5986 9723 6036 9735
rect 6152 9735 6158 9904
rect 6196 9964 6202 10132
rect 6318 10132 6368 10144
rect 6318 9964 6324 10132
rect 6196 9904 6324 9964
rect 6196 9735 6202 9904
rect 6152 9723 6202 9735
rect 6318 9735 6324 9904
rect 6362 9964 6368 10132
rect 6484 10132 6534 10144
rect 6484 9964 6490 10132
rect 6362 9904 6373 9964
rect 6479 9904 6490 9964
rect 6362 9735 6368 9904
rect 6318 9723 6368 9735
rect 6484 9735 6490 9904
rect 6528 9964 6534 10132
rect 6650 10132 6700 10144
rect 6650 9964 6656 10132
rect 6528 9904 6656 9964
rect 6528 9735 6534 9904
rect 6484 9723 6534 9735
rect 6650 9735 6656 9904
rect 6694 9964 6700 10132
rect 6816 10132 6866 10144
rect 6816 9964 6822 10132
rect 6694 9904 6705 9964
rect 6811 9904 6822 9964
rect 6694 9735 6700 9904
rect 6650 9723 6700 9735
rect 6816 9735 6822 9904
rect 6860 9964 6866 10132
rect 6982 10132 7032 10144
rect 6982 9964 6988 10132
rect 6860 9904 6988 9964
rect 6860 9735 6866 9904
rect 6816 9723 6866 9735
rect 6982 9735 6988 9904
rect 7026 9964 7032 10132
rect 7148 10132 7198 10144
rect 7148 9964 7154 10132
rect 7026 9904 7037 9964
rect 7143 9904 7154 9964
rect 7026 9735 7032 9904
rect 6982 9723 7032 9735
rect 7148 9735 7154 9904
rect 7192 9964 7198 10132
rect 7314 10132 7364 10144
rect 7314 9964 7320 10132
rect 7192 9904 7320 9964
rect 7192 9735 7198 9904
rect 7148 9723 7198 9735
rect 7314 9735 7320 9904
rect 7358 9964 7364 10132
rect 7480 10132 7530 10144
rect 7480 9964 7486 10132
rect 7358 9904 7369 9964
rect 7475 9904 7486 9964
rect 7358 9735 7364 9904
rect 7314 9723 7364 9735
rect 7480 9735 7486 9904
rect 7524 9964 7530 10132
rect 7646 10132 7696 10144
rect 7646 9964 7652 10132
rect 7524 9904 7652 9964
rect 7524 9735 7530 9904
rect 7480 9723 7530 9735
rect 7646 9735 7652 9904
rect 7690 9964 7696 10132
rect 7812 10132 7862 10144
rect 7812 9964 7818 10132
rect 7690 9904 7701 9964
rect 7807 9904 7818 9964
rect 7690 9735 7696 9904
rect 7646 9723 7696 9735
rect 7812 9735 7818 9904
rect 7856 9964 7862 10132
rect 7978 10132 8028 10144
rect 7978 9964 7984 10132
rect 7856 9904 7984 9964
rect 7856 9735 7862 9904
rect 7812 9723 7862 9735
rect 7978 9735 7984 9904
rect 8022 9964 8028 10132
rect 8144 10132 8194 10144
rect 8144 9964 8150 10132
rect 8022 9904 8033 9964
rect 8139 9904 8150 9964
rect 8022 9735 8028 9904
rect 7978 9723 8028 9735
rect 8144 9735 8150 9904
rect 8188 9964 8194 10132
rect 8310 10132 8360 10144
rect 8310 9964 8316 10132
rect 8188 9904 8316 9964
rect 8188 9735 8194 9904
rect 8144 9723 8194 9735
rect 8310 9735 8316 9904
rect 8354 9964 8360 10132
rect 8476 10132 8526 10144
rect 8476 9964 8482 10132
rect 8354 9904 8365 9964
rect 8471 9904 8482 9964
rect 8354 9735 8360 9904
rect 8310 9723 8360 9735
rect 8476 9735 8482 9904
rect 8520 9964 8526 10132
rect 8642 10132 8692 10144
rect 8642 9964 8648 10132
rect 8520 9904 8648 9964
rect 8520 9735 8526 9904
rect 8476 9723 8526 9735
rect 8642 9735 8648 9904
rect 8686 9964 8692 10132
rect 8808 10132 8858 10144
rect 8808 9964 8814 10132
rect 8686 9904 8697 9964
rect 8803 9904 8814 9964
rect 8686 9735 8692 9904
rect 8642 9723 8692 9735
rect 8808 9735 8814 9904
rect 8852 9964 8858 10132
rect 8974 10132 9024 10144
rect 8974 9964 8980 10132
rect 8852 9904 8980 9964
rect 8852 9735 8858 9904
rect 8808 9723 8858 9735
rect 8974 9735 8980 9904
rect 9018 9964 9024 10132
rect 9140 10132 9190 10144
rect 9140 9964 9146 10132
rect 9018 9904 9029 9964
rect 9135 9904 9146 9964
rect 9018 9735 9024 9904
rect 8974 9723 9024 9735
rect 9140 9735 9146 9904
rect 9184 9964 9190 10132
rect 9306 10132 9356 10144
rect 9306 9964 9312 10132
rect 9184 9904 9312 9964
rect 9184 9735 9190 9904
rect 9140 9723 9190 9735
rect 9306 9735 9312 9904
rect 9350 9964 9356 10132
rect 9472 10132 9522 10144
rect 9472 9964 9478 10132
rect 9350 9904 9361 9964
rect 9467 9904 9478 9964
rect 9350 9735 9356 9904
rect 9306 9723 9356 9735
rect 9472 9735 9478 9904
rect 9516 9964 9522 10132
rect 9638 10132 9688 10144
rect 9638 9964 9644 10132
rect 9516 9904 9644 9964
rect 9516 9735 9522 9904
rect 9472 9723 9522 9735
rect 9638 9735 9644 9904
rect 9682 9964 9688 10132
rect 9804 10132 9854 10144
rect 9804 9964 9810 10132
rect 9682 9904 9693 9964
rect 9799 9904 9810 9964
rect 9682 9735 9688 9904
rect 9638 9723 9688 9735
rect 9804 9735 9810 9904
rect 9848 9964 9854 10132
rect 9970 10132 10020 10144
rect 9970 9964 9976 10132
rect 9848 9904 9976 9964
rect 9848 9735 9854 9904
rect 9804 9723 9854 9735
rect 9970 9735 9976 9904
rect 10014 9964 10020 10132
rect 10136 10132 10186 10144
rect 10136 9964 10142 10132
rect 10014 9904 10025 9964
rect 10131 9904 10142 9964
rect 10014 9735 10020 9904
rect 9970 9723 10020 9735
rect 10136 9735 10142 9904
rect 10180 9964 10186 10132
rect 10302 10132 10352 10144
rect 10302 9964 10308 10132
rect 10180 9904 10308 9964
rect 10180 9735 10186 9904
rect 10136 9723 10186 9735
rect 10302 9735 10308 9904
rect 10346 9964 10352 10132
rect 10468 10132 10518 10144
rect 10346 9904 10357 9964
rect 10346 9735 10352 9904
rect 10302 9723 10352 9735
rect 10468 9735 10474 10132
rect 10512 9735 10518 10132
rect 10468 9723 10518 9735
rect 176 581 226 593
rect 176 184 182 581
rect 220 184 226 581
rect 342 581 392 593
rect 342 413 348 581
rect 337 353 348 413
rect 176 172 226 184
rect 342 184 348 353
rect 386 413 392 581
rect 508 581 558 593
rect 508 413 514 581
rect 386 353 514 413
rect 386 184 392 353
rect 342 172 392 184
rect 508 184 514 353
rect 552 413 558 581
rect 674 581 724 593
rect 674 413 680 581
rect 552 353 563 413
rect 669 353 680 413
rect 552 184 558 353
rect 508 172 558 184
rect 674 184 680 353
rect 718 413 724 581
rect 840 581 890 593
rect 840 413 846 581
rect 718 353 846 413
rect 718 184 724 353
rect 674 172 724 184
rect 840 184 846 353
rect 884 413 890 581
rect 1006 581 1056 593
rect 1006 413 1012 581
rect 884 353 895 413
rect 1001 353 1012 413
rect 884 184 890 353
rect 840 172 890 184
rect 1006 184 1012 353
rect 1050 413 1056 581
rect 1172 581 1222 593
rect 1172 413 1178 581
rect 1050 353 1178 413
rect 1050 184 1056 353
rect 1006 172 1056 184
rect 1172 184 1178 353
rect 1216 413 1222 581
rect 1338 581 1388 593
rect 1338 413 1344 581
rect 1216 353 1227 413
rect 1333 353 1344 413
rect 1216 184 1222 353
rect 1172 172 1222 184
rect 1338 184 1344 353
rect 1382 413 1388 581
rect 1504 581 1554 593
rect 1504 413 1510 581
rect 1382 353 1510 413
rect 1382 184 1388 353
rect 1338 172 1388 184
rect 1504 184 1510 353
rect 1548 413 1554 581
rect 1670 581 1720 593
rect 1670 413 1676 581
rect 1548 353 1559 413
rect 1665 353 1676 413
rect 1548 184 1554 353
rect 1504 172 1554 184
rect 1670 184 1676 353
rect 1714 413 1720 581
rect 1836 581 1886 593
rect 1836 413 1842 581
rect 1714 353 1842 413
rect 1714 184 1720 353
rect 1670 172 1720 184
rect 1836 184 1842 353
rect 1880 413 1886 581
rect 2002 581 2052 593
rect 2002 413 2008 581
rect 1880 353 1891 413
rect 1997 353 2008 413
rect 1880 184 1886 353
rect 1836 172 1886 184
rect 2002 184 2008 353
rect 2046 413 2052 581
rect 2168 581 2218 593
rect 2168 413 2174 581
rect 2046 353 2174 413
rect 2046 184 2052 353
rect 2002 172 2052 184
rect 2168 184 2174 353
rect 2212 413 2218 581
rect 2334 581 2384 593
rect 2334 413 2340 581
rect 2212 353 2223 413
rect 2329 353 2340 413
rect 2212 184 2218 353
rect 2168 172 2218 184
rect 2334 184 2340 353
rect 2378 413 2384 581
rect 2500 581 2550 593
rect 2500 413 2506 581
rect 2378 353 2506 413
rect 2378 184 2384 353
rect 2334 172 2384 184
rect 2500 184 2506 353
rect 2544 413 2550 581
rect 2666 581 2716 593
rect 2666 413 2672 581
rect 2544 353 2555 413
rect 2661 353 2672 413
rect 2544 184 2550 353
rect 2500 172 2550 184
rect 2666 184 2672 353
rect 2710 413 2716 581
rect 2832 581 2882 593
rect 2832 413 2838 581
rect 2710 353 2838 413
rect 2710 184 2716 353
rect 2666 172 2716 184
rect 2832 184 2838 353
rect 2876 413 2882 581
rect 2998 581 3048 593
rect 2998 413 3004 581
rect 2876 353 2887 413
rect 2993 353 3004 413
rect 2876 184 2882 353
rect 2832 172 2882 184
rect 2998 184 3004 353
rect 3042 413 3048 581
rect 3164 581 3214 593
rect 3164 413 3170 581
rect 3042 353 3170 413
rect 3042 184 3048 353
rect 2998 172 3048 184
rect 3164 184 3170 353
rect 3208 413 3214 581
rect 3330 581 3380 593
rect 3330 413 3336 581
rect 3208 353 3219 413
rect 3325 353 3336 413
rect 3208 184 3214 353
rect 3164 172 3214 184
rect 3330 184 3336 353
rect 3374 413 3380 581
rect 3496 581 3546 593
rect 3496 413 3502 581
rect 3374 353 3502 413
rect 3374 184 3380 353
rect 3330 172 3380 184
rect 3496 184 3502 353
rect 3540 413 3546 581
rect 3662 581 3712 593
rect 3662 413 3668 581
rect 3540 353 3551 413
rect 3657 353 3668 413
rect 3540 184 3546 353
rect 3496 172 3546 184
rect 3662 184 3668 353
rect 3706 413 3712 581
rect 3828 581 3878 593
rect 3828 413 3834 581
rect 3706 353 3834 413
rect 3706 184 3712 353
rect 3662 172 3712 184
rect 3828 184 3834 353
rect 3872 413 3878 581
rect 3994 581 4044 593
rect 3994 413 4000 581
rect 3872 353 3883 413
rect 3989 353 4000 413
rect 3872 184 3878 353
rect 3828 172 3878 184
rect 3994 184 4000 353
rect 4038 413 4044 581
rect 4160 581 4210 593
rect 4160 413 4166 581
rect 4038 353 4166 413
rect 4038 184 4044 353
rect 3994 172 4044 184
rect 4160 184 4166 353
rect 4204 413 4210 581
rect 4326 581 4376 593
rect 4326 413 4332 581
rect 4204 353 4215 413
rect 4321 353 4332 413
rect 4204 184 4210 353
rect 4160 172 4210 184
rect 4326 184 4332 353
rect 4370 413 4376 581
rect 4492 581 4542 593
rect 4492 413 4498 581
rect 4370 353 4498 413
rect 4370 184 4376 353
rect 4326 172 4376 184
rect 4492 184 4498 353
rect 4536 413 4542 581
rect 4658 581 4708 593
rect 4658 413 4664 581
rect 4536 353 4547 413
rect 4653 353 4664 413
rect 4536 184 4542 353
rect 4492 172 4542 184
rect 4658 184 4664 353
rect 4702 413 4708 581
rect 4824 581 4874 593
rect 4824 413 4830 581
rect 4702 353 4830 413
rect 4702 184 4708 353
rect 4658 172 4708 184
rect 4824 184 4830 353
rect 4868 413 4874 581
rect 4990 581 5040 593
rect 4990 413 4996 581
rect 4868 353 4879 413
rect 4985 353 4996 413
rect 4868 184 4874 353
rect 4824 172 4874 184
rect 4990 184 4996 353
rect 5034 413 5040 581
rect 5156 581 5206 593
rect 5156 413 5162 581
rect 5034 353 5162 413
rect 5034 184 5040 353
rect 4990 172 5040 184
rect 5156 184 5162 353
rect 5200 413 5206 581
rect 5322 581 5372 593
rect 5322 413 5328 581
rect 5200 353 5211 413
rect 5317 353 5328 413
rect 5200 184 5206 353
rect 5156 172 5206 184
rect 5322 184 5328 353
rect 5366 413 5372 581
rect 5488 581 5538 593
rect 5488 413 5494 581
rect 5366 353 5494 413
rect 5366 184 5372 353
rect 5322 172 5372 184
rect 5488 184 5494 353
rect 5532 413 5538 581
rect 5654 581 5704 593
rect 5654 413 5660 581
rect 5532 353 5543 413
rect 5649 353 5660 413
rect 5532 184 5538 353
rect 5488 172 5538 184
rect 5654 184 5660 353
rect 5698 413 5704 581
rect 5820 581 5870 593
rect 5820 413 5826 581
rect 5698 353 5826 413
rect 5698 184 5704 353
rect 5654 172 5704 184
rect 5820 184 5826 353
rect 5864 413 5870 581
rect 5986 581 6036 593
rect 5986 413 5992 581
rect 5864 353 5875 413
rect 5981 353 5992 413
rect 5864 184 5870 353
rect 5820 172 5870 184
rect 5986 184 5992 353
rect 6030 413 6036 581
rect 6152 581 6202 593
rect 6152 413 6158 581
rect 6030 353 6158 413
rect 6030 184 6036 353
rect 5986 172 6036 184
rect 6152 184 6158 353
rect 6196 413 6202 581
rect 6318 581 6368 593
rect 6318 413 6324 581
rect 6196 353 6207 413
rect 6313 353 6324 413
rect 6196 184 6202 353
rect 6152 172 6202 184
rect 6318 184 6324 353
rect 6362 413 6368 581
rect 6484 581 6534 593
rect 6484 413 6490 581
rect 6362 353 6490 413
rect 6362 184 6368 353
rect 6318 172 6368 184
rect 6484 184 6490 353
rect 6528 413 6534 581
rect 6650 581 6700 593
rect 6650 413 6656 581
rect 6528 353 6539 413
rect 6645 353 6656 413
rect 6528 184 6534 353
rect 6484 172 6534 184
rect 6650 184 6656 353
rect 6694 413 6700 581
rect 6816 581 6866 593
rect 6816 413 6822 581
rect 6694 353 6822 413
rect 6694 184 6700 353
rect 6650 172 6700 184
rect 6816 184 6822 353
rect 6860 413 6866 581
rect 6982 581 7032 593
rect 6982 413 6988 581
rect 6860 353 6871 413
rect 6977 353 6988 413
rect 6860 184 6866 353
rect 6816 172 6866 184
rect 6982 184 6988 353
rect 7026 413 7032 581
rect 7148 581 7198 593
rect 7148 413 7154 581
rect 7026 353 7154 413
rect 7026 184 7032 353
rect 6982 172 7032 184
rect 7148 184 7154 353
rect 7192 413 7198 581
rect 7314 581 7364 593
rect 7314 413 7320 581
rect 7192 353 7203 413
rect 7309 353 7320 413
rect 7192 184 7198 353
rect 7148 172 7198 184
rect 7314 184 7320 353
rect 7358 413 7364 581
rect 7480 581 7530 593
rect 7480 413 7486 581
rect 7358 353 7486 413
rect 7358 184 7364 353
rect 7314 172 7364 184
rect 7480 184 7486 353
rect 7524 413 7530 581
rect 7646 581 7696 593
rect 7646 413 7652 581
rect 7524 353 7535 413
rect 7641 353 7652 413
rect 7524 184 7530 353
rect 7480 172 7530 184
rect 7646 184 7652 353
rect 7690 413 7696 581
rect 7812 581 7862 593
rect 7812 413 7818 581
rect 7690 353 7818 413
rect 7690 184 7696 353
rect 7646 172 7696 184
rect 7812 184 7818 353
rect 7856 413 7862 581
rect 7978 581 8028 593
rect 7978 413 7984 581
rect 7856 353 7867 413
rect 7973 353 7984 413
rect 7856 184 7862 353
rect 7812 172 7862 184
rect 7978 184 7984 353
rect 8022 413 8028 581
rect 8144 581 8194 593
rect 8144 413 8150 581
rect 8022 353 8150 413
rect 8022 184 8028 353
rect 7978 172 8028 184
rect 8144 184 8150 353
rect 8188 413 8194 581
rect 8310 581 8360 593
rect 8310 413 8316 581
rect 8188 353 8199 413
rect 8305 353 8316 413
rect 8188 184 8194 353
rect 8144 172 8194 184
rect 8310 184 8316 353
rect 8354 413 8360 581
rect 8476 581 8526 593
rect 8476 413 8482 581
rect 8354 353 8482 413
rect 8354 184 8360 353
rect 8310 172 8360 184
rect 8476 184 8482 353
rect 8520 413 8526 581
rect 8642 581 8692 593
rect 8642 413 8648 581
rect 8520 353 8531 413
rect 8637 353 8648 413
rect 8520 184 8526 353
rect 8476 172 8526 184
rect 8642 184 8648 353
rect 8686 413 8692 581
rect 8808 581 8858 593
rect 8808 413 8814 581
rect 8686 353 8814 413
rect 8686 184 8692 353
rect 8642 172 8692 184
rect 8808 184 8814 353
rect 8852 413 8858 581
rect 8974 581 9024 593
rect 8974 413 8980 581
rect 8852 353 8863 413
rect 8969 353 8980 413
rect 8852 184 8858 353
rect 8808 172 8858 184
rect 8974 184 8980 353
rect 9018 413 9024 581
rect 9140 581 9190 593
rect 9140 413 9146 581
rect 9018 353 9146 413
rect 9018 184 9024 353
rect 8974 172 9024 184
rect 9140 184 9146 353
rect 9184 413 9190 581
rect 9306 581 9356 593
rect 9306 413 9312 581
rect 9184 353 9195 413
rect 9301 353 9312 413
rect 9184 184 9190 353
rect 9140 172 9190 184
rect 9306 184 9312 353
rect 9350 413 9356 581
rect 9472 581 9522 593
rect 9472 413 9478 581
rect 9350 353 9478 413
rect 9350 184 9356 353
rect 9306 172 9356 184
rect 9472 184 9478 353
rect 9516 413 9522 581
rect 9638 581 9688 593
rect 9638 413 9644 581
rect 9516 353 9527 413
rect 9633 353 9644 413
rect 9516 184 9522 353
rect 9472 172 9522 184
rect 9638 184 9644 353
rect 9682 413 9688 581
rect 9804 581 9854 593
rect 9804 413 9810 581
rect 9682 353 9810 413
rect 9682 184 9688 353
rect 9638 172 9688 184
rect 9804 184 9810 353
rect 9848 413 9854 581
rect 9970 581 10020 593
rect 9970 413 9976 581
rect 9848 353 9859 413
rect 9965 353 9976 413
rect 9848 184 9854 353
rect 9804 172 9854 184
rect 9970 184 9976 353
rect 10014 413 10020 581
rect 10136 581 10186 593
rect 10136 413 10142 581
rect 10014 353 10142 413
rect 10014 184 10020 353
rect 9970 172 10020 184
rect 10136 184 10142 353
rect 10180 413 10186 581
rect 10302 581 10352 593
rect 10302 413 10308 581
rect 10180 353 10191 413
rect 10297 353 10308 413
rect 10180 184 10186 353
rect 10136 172 10186 184
rect 10302 184 10308 353
rect 10346 413 10352 581
rect 10468 581 10518 593
rect 10468 413 10474 581
rect 10346 353 10474 413
rect 10346 184 10352 353
rect 10302 172 10352 184
rect 10468 184 10474 353
rect 10512 413 10518 581
rect 10512 353 10523 413
rect 10512 184 10518 353
rect 10468 172 10518 184
rect 58 70 10636 76
rect 58 36 70 70
rect 10624 36 10636 70
rect 58 30 10636 36
<< labels >>
rlabel metal1 187 369 215 397 0 N
port 1 nsew signal bidirectional
rlabel metal1 10479 9920 10507 9948 0 P
port 2 nsew signal bidirectional
rlabel metal1 10579 39 10607 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_rf.tcl
<< end >>
