magic
tech sky130A
magscale 1 2
timestamp 1797397359
<< pwell >>
rect 0 0 4392 4358
<< nmos >>
rect 196 148 4196 4148
<< ndiff >>
rect 138 4136 196 4148
rect 138 160 150 4136
rect 184 160 196 4136
rect 138 148 196 160
rect 4196 4136 4254 4148
rect 4196 160 4208 4136
rect 4242 160 4254 4136
rect 4196 148 4254 160
<< ndiffc >>
rect 150 160 184 4136
rect 4208 160 4242 4136
<< psubdiff >>
rect 36 4288 132 4322
rect 4260 4288 4356 4322
rect 36 4226 70 4288
rect 4322 4226 4356 4288
rect 36 70 70 132
rect 4322 70 4356 132
rect 36 36 132 70
rect 4260 36 4356 70
<< psubdiffcont >>
rect 132 4288 4260 4322
rect 36 132 70 4226
rect 4322 132 4356 4226
rect 132 36 4260 70
<< poly >>
rect 196 4220 4196 4236
rect 196 4186 212 4220
rect 4180 4186 4196 4220
rect 196 4148 4196 4186
rect 196 122 4196 148
<< polycont >>
rect 212 4186 4180 4220
<< locali >>
rect 36 4288 132 4322
rect 4260 4288 4356 4322
rect 36 4226 70 4288
rect 4322 4226 4356 4288
rect 196 4186 212 4220
rect 4180 4186 4196 4220
rect 150 4136 184 4152
rect 150 144 184 160
rect 4208 4136 4242 4152
rect 4208 144 4242 160
rect 36 36 70 132
rect 4322 36 4356 132
<< viali >>
rect 212 4186 4180 4220
rect 150 160 184 4136
rect 4208 160 4242 4136
rect 70 36 132 70
rect 132 36 4260 70
rect 4260 36 4322 70
<< metal1 >>
rect 200 4220 4192 4226
rect 200 4186 212 4220
rect 4180 4186 4192 4220
rect 200 4180 4192 4186
rect 144 4136 190 4148
rect 144 160 150 4136
rect 184 160 190 4136
rect 144 148 190 160
rect 4202 4136 4248 4148
rect 4202 160 4208 4136
rect 4242 160 4248 4136
rect 4202 148 4248 160
rect 58 70 4334 76
rect 58 36 70 70
rect 4322 36 4334 70
rect 58 30 4334 36
<< labels >>
rlabel metal1 153 2134 181 2162 0 S
port 1 nsew signal bidirectional
rlabel metal1 4211 2134 4239 2162 0 D
port 2 nsew signal bidirectional
rlabel metal1 2182 4189 2210 4217 0 G
port 3 nsew signal bidirectional
rlabel metal1 2182 39 2210 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_n20l20.tcl
<< end >>
