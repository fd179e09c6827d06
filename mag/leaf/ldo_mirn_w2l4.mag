magic
tech sky130A
magscale 1 2
timestamp 1797388279
<< pwell >>
rect 0 0 1256 916
<< mvnmos >>
rect 228 258 1028 658
<< mvndiff >>
rect 170 646 228 658
rect 170 270 182 646
rect 216 270 228 646
rect 170 258 228 270
rect 1028 646 1086 658
rect 1028 270 1040 646
rect 1074 270 1086 646
rect 1028 258 1086 270
<< mvndiffc >>
rect 182 270 216 646
rect 1040 270 1074 646
<< mvpsubdiff >>
rect 36 868 1220 880
rect 36 834 144 868
rect 1112 834 1220 868
rect 36 822 1220 834
rect 36 772 94 822
rect 36 144 48 772
rect 82 144 94 772
rect 1162 772 1220 822
rect 36 94 94 144
rect 1162 144 1174 772
rect 1208 144 1220 772
rect 1162 94 1220 144
rect 36 82 1220 94
rect 36 48 144 82
rect 1112 48 1220 82
rect 36 36 1220 48
<< mvpsubdiffcont >>
rect 144 834 1112 868
rect 48 144 82 772
rect 1174 144 1208 772
rect 144 48 1112 82
<< poly >>
rect 228 730 1028 746
rect 228 696 244 730
rect 1012 696 1028 730
rect 228 658 1028 696
rect 228 220 1028 258
rect 228 186 244 220
rect 1012 186 1028 220
rect 228 170 1028 186
<< polycont >>
rect 244 696 1012 730
rect 244 186 1012 220
<< locali >>
rect 48 834 144 868
rect 1112 834 1208 868
rect 48 772 82 834
rect 1174 772 1208 834
rect 228 696 244 730
rect 1012 696 1028 730
rect 182 646 216 662
rect 182 254 216 270
rect 1040 646 1074 662
rect 1040 254 1074 270
rect 228 186 244 220
rect 1012 186 1028 220
rect 48 48 82 144
rect 1174 48 1208 144
<< viali >>
rect 244 696 1012 730
rect 182 270 216 646
rect 1040 270 1074 646
rect 244 186 1012 220
rect 82 48 144 82
rect 144 48 1112 82
rect 1112 48 1174 82
<< metal1 >>
rect 232 730 1024 736
rect 232 696 244 730
rect 1012 696 1024 730
rect 232 690 1024 696
rect 176 646 222 658
rect 176 270 182 646
rect 216 270 222 646
rect 176 258 222 270
rect 1034 646 1080 658
rect 1034 270 1040 646
rect 1074 270 1080 646
rect 1034 258 1080 270
rect 232 220 1024 226
rect 232 186 244 220
rect 1012 186 1024 220
rect 232 180 1024 186
rect 70 82 1186 88
rect 70 48 82 82
rect 1174 48 1186 82
rect 70 42 1186 48
<< labels >>
rlabel metal1 185 444 213 472 0 S
port 1 nsew signal bidirectional
rlabel metal1 1043 444 1071 472 0 D
port 2 nsew signal bidirectional
rlabel metal1 614 699 642 727 0 G
port 3 nsew signal bidirectional
rlabel metal1 614 51 642 79 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_mirn_w2l4.tcl
<< end >>
