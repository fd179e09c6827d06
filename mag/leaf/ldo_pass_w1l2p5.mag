magic
tech sky130A
magscale 1 2
timestamp 1797388278
<< nwell >>
rect 0 0 1016 794
<< mvpmos >>
rect 258 297 758 497
<< mvpdiff >>
rect 200 485 258 497
rect 200 309 212 485
rect 246 309 258 485
rect 200 297 258 309
rect 758 485 816 497
rect 758 309 770 485
rect 804 309 816 485
rect 758 297 816 309
<< mvpdiffc >>
rect 212 309 246 485
rect 770 309 804 485
<< mvnsubdiff >>
rect 66 716 950 728
rect 66 682 174 716
rect 842 682 950 716
rect 66 670 950 682
rect 66 620 124 670
rect 66 174 78 620
rect 112 174 124 620
rect 892 620 950 670
rect 66 124 124 174
rect 892 174 904 620
rect 938 174 950 620
rect 892 124 950 174
rect 66 112 950 124
rect 66 78 174 112
rect 842 78 950 112
rect 66 66 950 78
<< mvnsubdiffcont >>
rect 174 682 842 716
rect 78 174 112 620
rect 904 174 938 620
rect 174 78 842 112
<< poly >>
rect 258 578 758 594
rect 258 544 274 578
rect 742 544 758 578
rect 258 497 758 544
rect 258 250 758 297
rect 258 216 274 250
rect 742 216 758 250
rect 258 200 758 216
<< polycont >>
rect 274 544 742 578
rect 274 216 742 250
<< locali >>
rect 78 682 174 716
rect 842 682 938 716
rect 78 620 112 682
rect 904 620 938 682
rect 258 544 274 578
rect 742 544 758 578
rect 212 485 246 501
rect 212 293 246 309
rect 770 485 804 501
rect 770 293 804 309
rect 258 216 274 250
rect 742 216 758 250
rect 78 78 112 174
rect 904 78 938 174
<< viali >>
rect 274 544 742 578
rect 212 309 246 485
rect 770 309 804 485
rect 274 216 742 250
rect 112 78 174 112
rect 174 78 842 112
rect 842 78 904 112
<< metal1 >>
rect 262 578 754 584
rect 262 544 274 578
rect 742 544 754 578
rect 262 538 754 544
rect 206 485 252 497
rect 206 309 212 485
rect 246 309 252 485
rect 206 297 252 309
rect 764 485 810 497
rect 764 309 770 485
rect 804 309 810 485
rect 764 297 810 309
rect 262 250 754 256
rect 262 216 274 250
rect 742 216 754 250
rect 262 210 754 216
rect 100 112 916 118
rect 100 78 112 112
rect 904 78 916 112
rect 100 72 916 78
<< labels >>
rlabel metal1 215 383 243 411 0 S
port 1 nsew signal bidirectional
rlabel metal1 773 383 801 411 0 D
port 2 nsew signal bidirectional
rlabel metal1 494 547 522 575 0 G
port 3 nsew signal bidirectional
rlabel metal1 494 81 522 109 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_ldo_pass_w1l2p5.tcl
<< end >>
