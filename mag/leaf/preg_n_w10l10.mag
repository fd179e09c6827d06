magic
tech sky130A
magscale 1 2
timestamp 1797482352
<< checkpaint >>
rect -149 -1199 2435 3513
<< pwell >>
rect -53 -53 2339 2367
<< nmos >>
rect 143 157 2143 2157
<< ndiff >>
rect 85 2145 143 2157
rect 85 169 97 2145
rect 131 169 143 2145
rect 85 157 143 169
rect 2143 2145 2201 2157
rect 2143 169 2155 2145
rect 2189 169 2201 2145
rect 2143 157 2201 169
<< ndiffc >>
rect 97 169 131 2145
rect 2155 169 2189 2145
<< psubdiff >>
rect -17 2297 79 2331
rect 2207 2297 2303 2331
rect -17 2235 17 2297
rect 2269 2235 2303 2297
rect -17 17 17 79
rect 2269 17 2303 79
rect -17 -17 79 17
rect 2207 -17 2303 17
<< psubdiffcont >>
rect 79 2297 2207 2331
rect -17 79 17 2235
rect 2269 79 2303 2235
rect 79 -17 2207 17
<< poly >>
rect 143 2229 2143 2245
rect 143 2195 159 2229
rect 2127 2195 2143 2229
rect 143 2157 2143 2195
rect 143 119 2143 157
rect 143 85 159 119
rect 2127 85 2143 119
rect 143 69 2143 85
<< polycont >>
rect 159 2195 2127 2229
rect 159 85 2127 119
<< locali >>
rect -17 2297 79 2331
rect 2207 2297 2303 2331
rect -17 2235 17 2297
rect 2269 2235 2303 2297
rect 143 2195 159 2229
rect 2127 2195 2143 2229
rect 97 2145 131 2161
rect 97 153 131 169
rect 2155 2145 2189 2161
rect 2155 153 2189 169
rect 143 85 159 119
rect 2127 85 2143 119
rect -17 -17 17 79
rect 2269 -17 2303 79
<< viali >>
rect 159 2195 2127 2229
rect 97 169 131 2145
rect 2155 169 2189 2145
rect 159 85 2127 119
rect 17 -17 79 17
rect 79 -17 2207 17
rect 2207 -17 2269 17
<< metal1 >>
rect 1111 2235 1175 2253
rect 147 2229 2139 2235
rect 147 2195 159 2229
rect 2127 2195 2139 2229
rect 147 2189 2139 2195
rect 91 2145 137 2157
rect 91 169 97 2145
rect 131 169 137 2145
rect 91 157 137 169
rect 2149 2145 2195 2157
rect 2149 169 2155 2145
rect 2189 169 2195 2145
rect 2149 157 2195 169
rect 147 119 2139 125
rect 147 85 159 119
rect 2127 85 2139 119
rect 147 79 2139 85
rect 1111 61 1175 79
rect 5 17 2281 23
rect 5 -17 17 17
rect 2269 -17 2281 17
rect 5 -23 2281 -17
<< labels >>
rlabel metal1 100 1143 128 1171 0 S
port 1 nsew signal bidirectional
rlabel metal1 2158 1143 2186 1171 0 D
port 2 nsew signal bidirectional
rlabel metal1 1129 2207 1157 2235 0 G
port 3 nsew signal bidirectional
rlabel metal1 1129 -14 1157 14 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_preg_n_w10l10.tcl
<< end >>
