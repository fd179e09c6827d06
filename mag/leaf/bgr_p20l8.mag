magic
tech sky130A
magscale 1 2
timestamp 1797397355
<< nwell >>
rect 0 0 1992 4368
<< pmoslvt >>
rect 196 148 1796 4148
<< pdiff >>
rect 138 4136 196 4148
rect 138 160 150 4136
rect 184 160 196 4136
rect 138 148 196 160
rect 1796 4136 1854 4148
rect 1796 160 1808 4136
rect 1842 160 1854 4136
rect 1796 148 1854 160
<< pdiffc >>
rect 150 160 184 4136
rect 1808 160 1842 4136
<< nsubdiff >>
rect 36 4298 132 4332
rect 1860 4298 1956 4332
rect 36 4235 70 4298
rect 1922 4235 1956 4298
rect 36 70 70 133
rect 1922 70 1956 133
rect 36 36 132 70
rect 1860 36 1956 70
<< nsubdiffcont >>
rect 132 4298 1860 4332
rect 36 133 70 4235
rect 1922 133 1956 4235
rect 132 36 1860 70
<< poly >>
rect 196 4229 1796 4245
rect 196 4195 212 4229
rect 1780 4195 1796 4229
rect 196 4148 1796 4195
rect 196 122 1796 148
<< polycont >>
rect 212 4195 1780 4229
<< locali >>
rect 36 4298 132 4332
rect 1860 4298 1956 4332
rect 36 4235 70 4298
rect 1922 4235 1956 4298
rect 196 4195 212 4229
rect 1780 4195 1796 4229
rect 150 4136 184 4152
rect 150 144 184 160
rect 1808 4136 1842 4152
rect 1808 144 1842 160
rect 36 36 70 133
rect 1922 36 1956 133
<< viali >>
rect 212 4195 1780 4229
rect 150 160 184 4136
rect 1808 160 1842 4136
rect 70 36 132 70
rect 132 36 1860 70
rect 1860 36 1922 70
<< metal1 >>
rect 200 4229 1792 4235
rect 200 4195 212 4229
rect 1780 4195 1792 4229
rect 200 4189 1792 4195
rect 144 4136 190 4148
rect 144 160 150 4136
rect 184 160 190 4136
rect 144 148 190 160
rect 1802 4136 1848 4148
rect 1802 160 1808 4136
rect 1842 160 1848 4136
rect 1802 148 1848 160
rect 58 70 1934 76
rect 58 36 70 70
rect 1922 36 1934 70
rect 58 30 1934 36
<< labels >>
rlabel metal1 153 2134 181 2162 0 S
port 1 nsew signal bidirectional
rlabel metal1 1811 2134 1839 2162 0 D
port 2 nsew signal bidirectional
rlabel metal1 982 4198 1010 4226 0 G
port 3 nsew signal bidirectional
rlabel metal1 982 39 1010 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_p20l8.tcl
<< end >>
