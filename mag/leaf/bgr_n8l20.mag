magic
tech sky130A
magscale 1 2
timestamp 1797397358
<< pwell >>
rect 0 0 4392 1958
<< nmos >>
rect 196 148 4196 1748
<< ndiff >>
rect 138 1736 196 1748
rect 138 160 150 1736
rect 184 160 196 1736
rect 138 148 196 160
rect 4196 1736 4254 1748
rect 4196 160 4208 1736
rect 4242 160 4254 1736
rect 4196 148 4254 160
<< ndiffc >>
rect 150 160 184 1736
rect 4208 160 4242 1736
<< psubdiff >>
rect 36 1888 132 1922
rect 4260 1888 4356 1922
rect 36 1826 70 1888
rect 4322 1826 4356 1888
rect 36 70 70 132
rect 4322 70 4356 132
rect 36 36 132 70
rect 4260 36 4356 70
<< psubdiffcont >>
rect 132 1888 4260 1922
rect 36 132 70 1826
rect 4322 132 4356 1826
rect 132 36 4260 70
<< poly >>
rect 196 1820 4196 1836
rect 196 1786 212 1820
rect 4180 1786 4196 1820
rect 196 1748 4196 1786
rect 196 122 4196 148
<< polycont >>
rect 212 1786 4180 1820
<< locali >>
rect 36 1888 132 1922
rect 4260 1888 4356 1922
rect 36 1826 70 1888
rect 4322 1826 4356 1888
rect 196 1786 212 1820
rect 4180 1786 4196 1820
rect 150 1736 184 1752
rect 150 144 184 160
rect 4208 1736 4242 1752
rect 4208 144 4242 160
rect 36 36 70 132
rect 4322 36 4356 132
<< viali >>
rect 212 1786 4180 1820
rect 150 160 184 1736
rect 4208 160 4242 1736
rect 70 36 132 70
rect 132 36 4260 70
rect 4260 36 4322 70
<< metal1 >>
rect 200 1820 4192 1826
rect 200 1786 212 1820
rect 4180 1786 4192 1820
rect 200 1780 4192 1786
rect 144 1736 190 1748
rect 144 160 150 1736
rect 184 160 190 1736
rect 144 148 190 160
rect 4202 1736 4248 1748
rect 4202 160 4208 1736
rect 4242 160 4248 1736
rect 4202 148 4248 160
rect 58 70 4334 76
rect 58 36 70 70
rect 4322 36 4334 70
rect 58 30 4334 36
<< labels >>
rlabel metal1 153 934 181 962 0 S
port 1 nsew signal bidirectional
rlabel metal1 4211 934 4239 962 0 D
port 2 nsew signal bidirectional
rlabel metal1 2182 1789 2210 1817 0 G
port 3 nsew signal bidirectional
rlabel metal1 2182 39 2210 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_n8l20.tcl
<< end >>
