magic
tech sky130A
magscale 1 2
timestamp 1797397448
<< checkpaint >>
rect -1134 1849 1450 2313
rect -1134 -735 1606 1849
rect -1134 -1199 1450 -735
<< pwell >>
rect -53 -53 369 1167
<< nmos >>
rect 143 157 173 957
<< ndiff >>
rect 85 945 143 957
rect 85 169 97 945
rect 131 169 143 945
rect 85 157 143 169
rect 173 945 231 957
rect 173 169 185 945
rect 219 169 231 945
rect 173 157 231 169
<< ndiffc >>
rect 97 169 131 945
rect 185 169 219 945
<< psubdiff >>
rect -17 1097 79 1131
rect 237 1097 333 1131
rect -17 1035 17 1097
rect 299 1035 333 1097
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< psubdiffcont >>
rect 79 1097 237 1131
rect -17 79 17 1035
rect 299 79 333 1035
rect 79 -17 237 17
<< poly >>
rect 125 1029 191 1045
rect 125 995 141 1029
rect 175 995 191 1029
rect 125 979 191 995
rect 143 957 173 979
rect 143 135 173 157
rect 125 119 191 135
rect 125 85 141 119
rect 175 85 191 119
rect 125 69 191 85
<< polycont >>
rect 141 995 175 1029
rect 141 85 175 119
<< locali >>
rect -17 1097 79 1131
rect 237 1097 333 1131
rect -17 1035 17 1097
rect 299 1035 333 1097
rect 125 995 141 1029
rect 175 995 191 1029
rect 97 945 131 961
rect 97 153 131 169
rect 185 945 219 961
rect 185 153 219 169
rect 125 85 141 119
rect 175 85 191 119
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 141 995 175 1029
rect 97 169 131 945
rect 185 169 219 945
rect 141 85 175 119
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 126 1029 190 1053
rect 126 995 141 1029
rect 175 995 190 1029
rect 126 989 190 995
rect 91 945 137 957
rect 91 169 97 945
rect 131 169 137 945
rect 91 157 137 169
rect 179 945 225 957
rect 179 169 185 945
rect 219 589 225 945
rect 219 525 346 589
rect 219 169 225 525
rect 179 157 225 169
rect 126 119 190 125
rect 126 85 141 119
rect 175 85 190 119
rect 126 61 190 85
rect 5 17 311 23
rect 5 -17 17 17
rect 299 -17 311 17
rect 5 -23 311 -17
<< labels >>
rlabel metal1 100 543 128 571 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 543 328 571 0 D
port 2 nsew signal bidirectional
rlabel metal1 144 1007 172 1035 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w4l0p15.tcl
<< end >>
