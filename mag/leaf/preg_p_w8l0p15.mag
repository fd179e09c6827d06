magic
tech sky130A
magscale 1 2
timestamp 1797482931
<< checkpaint >>
rect -1134 2258 1450 3131
rect -1134 -326 1606 2258
rect -1134 -1199 1450 -326
<< nwell >>
rect -53 -53 369 1985
<< pmos >>
rect 143 166 173 1766
<< pdiff >>
rect 85 1754 143 1766
rect 85 178 97 1754
rect 131 178 143 1754
rect 85 166 143 178
rect 173 1754 231 1766
rect 173 178 185 1754
rect 219 178 231 1754
rect 173 166 231 178
<< pdiffc >>
rect 97 178 131 1754
rect 185 178 219 1754
<< nsubdiff >>
rect -17 1915 79 1949
rect 237 1915 333 1949
rect -17 1853 17 1915
rect 299 1853 333 1915
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< nsubdiffcont >>
rect 79 1915 237 1949
rect -17 79 17 1853
rect 299 79 333 1853
rect 79 -17 237 17
<< poly >>
rect 125 1847 191 1863
rect 125 1813 141 1847
rect 175 1813 191 1847
rect 125 1797 191 1813
rect 143 1766 173 1797
rect 143 135 173 166
rect 125 119 191 135
rect 125 85 141 119
rect 175 85 191 119
rect 125 69 191 85
<< polycont >>
rect 141 1813 175 1847
rect 141 85 175 119
<< locali >>
rect -17 1915 79 1949
rect 237 1915 333 1949
rect -17 1853 17 1915
rect 299 1853 333 1915
rect 125 1813 141 1847
rect 175 1813 191 1847
rect 97 1754 131 1770
rect 97 162 131 178
rect 185 1754 219 1770
rect 185 162 219 178
rect 125 85 141 119
rect 175 85 191 119
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 141 1813 175 1847
rect 97 178 131 1754
rect 185 178 219 1754
rect 141 85 175 119
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 126 1847 190 1871
rect 126 1813 141 1847
rect 175 1813 190 1847
rect 126 1807 190 1813
rect 91 1754 137 1766
rect 91 178 97 1754
rect 131 178 137 1754
rect 91 166 137 178
rect 179 1754 225 1766
rect 179 178 185 1754
rect 219 998 225 1754
rect 219 934 346 998
rect 219 178 225 934
rect 179 166 225 178
rect 126 119 190 125
rect 126 85 141 119
rect 175 85 190 119
rect 126 61 190 85
rect 5 17 311 23
rect 5 -17 17 17
rect 299 -17 311 17
rect 5 -23 311 -17
<< labels >>
rlabel metal1 100 952 128 980 0 S
port 1 nsew signal bidirectional
rlabel metal1 300 952 328 980 0 D
port 2 nsew signal bidirectional
rlabel metal1 144 1825 172 1853 0 G
port 3 nsew signal bidirectional
rlabel metal1 200 -14 228 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_p_w8l0p15.tcl
<< end >>
