magic
tech sky130A
magscale 1 2
timestamp 1797397448
<< checkpaint >>
rect -749 -1199 1835 1913
<< pwell >>
rect -53 -53 1139 767
<< nmos >>
rect 143 157 943 557
<< ndiff >>
rect 85 545 143 557
rect 85 169 97 545
rect 131 169 143 545
rect 85 157 143 169
rect 943 545 1001 557
rect 943 169 955 545
rect 989 169 1001 545
rect 943 157 1001 169
<< ndiffc >>
rect 97 169 131 545
rect 955 169 989 545
<< psubdiff >>
rect -17 697 79 731
rect 1007 697 1103 731
rect -17 635 17 697
rect 1069 635 1103 697
rect -17 17 17 79
rect 1069 17 1103 79
rect -17 -17 79 17
rect 1007 -17 1103 17
<< psubdiffcont >>
rect 79 697 1007 731
rect -17 79 17 635
rect 1069 79 1103 635
rect 79 -17 1007 17
<< poly >>
rect 143 629 943 645
rect 143 595 159 629
rect 927 595 943 629
rect 143 557 943 595
rect 143 119 943 157
rect 143 85 159 119
rect 927 85 943 119
rect 143 69 943 85
<< polycont >>
rect 159 595 927 629
rect 159 85 927 119
<< locali >>
rect -17 697 79 731
rect 1007 697 1103 731
rect -17 635 17 697
rect 1069 635 1103 697
rect 143 595 159 629
rect 927 595 943 629
rect 97 545 131 561
rect 97 153 131 169
rect 955 545 989 561
rect 955 153 989 169
rect 143 85 159 119
rect 927 85 943 119
rect -17 -17 17 79
rect 1069 -17 1103 79
<< viali >>
rect 159 595 927 629
rect 97 169 131 545
rect 955 169 989 545
rect 159 85 927 119
rect 17 -17 79 17
rect 79 -17 1007 17
rect 1007 -17 1069 17
<< metal1 >>
rect 511 635 575 653
rect 147 629 939 635
rect 147 595 159 629
rect 927 595 939 629
rect 147 589 939 595
rect 91 545 137 557
rect 91 169 97 545
rect 131 169 137 545
rect 91 157 137 169
rect 949 545 995 557
rect 949 169 955 545
rect 989 169 995 545
rect 949 157 995 169
rect 147 119 939 125
rect 147 85 159 119
rect 927 85 939 119
rect 147 79 939 85
rect 511 61 575 79
rect 5 17 1081 23
rect 5 -17 17 17
rect 1069 -17 1081 17
rect 5 -23 1081 -17
<< labels >>
rlabel metal1 100 343 128 371 0 S
port 1 nsew signal bidirectional
rlabel metal1 958 343 986 371 0 D
port 2 nsew signal bidirectional
rlabel metal1 529 607 557 635 0 G
port 3 nsew signal bidirectional
rlabel metal1 529 -14 557 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w2l4.tcl
<< end >>
