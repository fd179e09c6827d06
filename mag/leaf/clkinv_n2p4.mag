magic
tech sky130A
magscale 1 2
timestamp 1797386493
<< checkpaint >>
rect -1160 2681 1388 3158
rect -1160 -997 1494 2681
rect -1160 -1274 1388 -997
<< nwell >>
rect -53 769 369 1937
<< pwell >>
rect -53 -53 369 705
<< nmos >>
rect 143 95 173 495
<< pmos >>
rect 143 989 173 1789
<< ndiff >>
rect 85 483 143 495
rect 85 107 97 483
rect 131 107 143 483
rect 85 95 143 107
rect 173 483 231 495
rect 173 107 185 483
rect 219 107 231 483
rect 173 95 231 107
<< pdiff >>
rect 85 1777 143 1789
rect 85 1001 97 1777
rect 131 1001 143 1777
rect 85 989 143 1001
rect 173 1777 231 1789
rect 173 1001 185 1777
rect 219 1001 231 1777
rect 173 989 231 1001
<< ndiffc >>
rect 97 107 131 483
rect 185 107 219 483
<< pdiffc >>
rect 97 1001 131 1777
rect 185 1001 219 1777
<< psubdiff >>
rect -17 635 79 669
rect 237 635 333 669
rect -17 573 17 635
rect 299 573 333 635
rect -17 17 17 79
rect 299 17 333 79
rect -17 -17 79 17
rect 237 -17 333 17
<< nsubdiff >>
rect -17 1867 79 1901
rect 237 1867 333 1901
rect -17 1804 17 1867
rect 299 1804 333 1867
rect -17 839 17 902
rect 299 839 333 902
rect -17 805 79 839
rect 237 805 333 839
<< psubdiffcont >>
rect 79 635 237 669
rect -17 79 17 573
rect 299 79 333 573
rect 79 -17 237 17
<< nsubdiffcont >>
rect 79 1867 237 1901
rect -17 902 17 1804
rect 299 902 333 1804
rect 79 805 237 839
<< poly >>
rect 143 1789 173 1815
rect 143 958 173 989
rect 125 942 191 958
rect 125 908 141 942
rect 175 908 191 942
rect 125 892 191 908
rect 125 567 191 583
rect 125 533 141 567
rect 175 533 191 567
rect 125 517 191 533
rect 143 495 173 517
rect 143 69 173 95
<< polycont >>
rect 141 908 175 942
rect 141 533 175 567
<< locali >>
rect -17 1804 17 1901
rect 299 1804 333 1901
rect 97 1777 131 1793
rect 97 985 131 1001
rect 185 1777 219 1793
rect 185 985 219 1001
rect 125 908 141 942
rect 175 908 191 942
rect -17 839 17 902
rect 299 839 333 902
rect -17 805 79 839
rect 237 805 333 839
rect -17 635 79 669
rect 237 635 333 669
rect -17 573 17 635
rect 299 573 333 635
rect 125 533 141 567
rect 175 533 191 567
rect 97 483 131 499
rect 97 91 131 107
rect 185 483 219 499
rect 185 91 219 107
rect -17 -17 17 79
rect 299 -17 333 79
<< viali >>
rect 17 1867 79 1901
rect 79 1867 237 1901
rect 237 1867 299 1901
rect 97 1001 131 1777
rect 185 1001 219 1777
rect 141 908 175 942
rect 141 533 175 567
rect 97 107 131 483
rect 185 107 219 483
rect 17 -17 79 17
rect 79 -17 237 17
rect 237 -17 299 17
<< metal1 >>
rect 5 1901 311 1907
rect 5 1867 17 1901
rect 299 1867 311 1901
rect 5 1861 311 1867
rect 100 1789 128 1861
rect 91 1777 137 1789
rect 91 1001 97 1777
rect 131 1001 137 1777
rect 179 1777 225 1789
rect 179 1421 185 1777
rect 170 1415 185 1421
rect 219 1421 225 1777
rect 219 1415 234 1421
rect 170 1363 176 1415
rect 228 1363 234 1415
rect 170 1357 185 1363
rect 91 989 137 1001
rect 179 1001 185 1357
rect 219 1357 234 1363
rect 219 1001 225 1357
rect 179 989 225 1001
rect 129 942 187 948
rect 129 908 141 942
rect 175 908 187 942
rect 129 902 187 908
rect 144 573 172 902
rect 129 567 187 573
rect 129 533 141 567
rect 175 533 187 567
rect 129 527 187 533
rect 91 483 137 495
rect 91 107 97 483
rect 131 107 137 483
rect 179 483 225 495
rect 179 327 185 483
rect 170 321 185 327
rect 219 327 225 483
rect 219 321 234 327
rect 170 269 176 321
rect 228 269 234 321
rect 170 263 185 269
rect 91 95 137 107
rect 179 107 185 263
rect 219 263 234 269
rect 219 107 225 263
rect 179 95 225 107
rect 100 23 128 95
rect 5 17 311 23
rect 5 -17 17 17
rect 299 -17 311 17
rect 5 -23 311 -17
<< via1 >>
rect 176 1363 185 1415
rect 185 1363 219 1415
rect 219 1363 228 1415
rect 176 269 185 321
rect 185 269 219 321
rect 219 269 228 321
<< metal2 >>
rect 170 1415 234 1421
rect 170 1363 176 1415
rect 228 1363 234 1415
rect 170 1357 234 1363
rect 188 327 216 1357
rect 170 321 234 327
rect 170 269 176 321
rect 228 269 234 321
rect 170 263 234 269
<< labels >>
rlabel metal1 144 724 172 752 0 IN
port 1 nsew signal bidirectional
rlabel metal2 188 724 216 752 0 OUT
port 2 nsew signal bidirectional
rlabel metal1 144 1870 172 1898 0 VDD
port 3 nsew signal bidirectional
rlabel metal1 144 -14 172 14 0 VSS
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_clkinv_n2p4.tcl
<< end >>
