magic
tech sky130A
magscale 1 2
timestamp 1797397363
<< checkpaint >>
rect -1024 10132 2444 12712
rect -728 -907 2740 1673
<< pwell >>
rect 0 0 1716 11804
<< psubdiff >>
rect 36 11734 132 11768
rect 1584 11734 1680 11768
rect 36 11672 70 11734
rect 1646 11672 1680 11734
rect 36 70 70 132
rect 1646 70 1680 132
rect 36 36 132 70
rect 1584 36 1680 70
<< psubdiffcont >>
rect 132 11734 1584 11768
rect 36 132 70 11672
rect 1646 132 1680 11672
rect 132 36 1584 70
<< xpolycontact >>
rect 166 11206 366 11638
rect 166 166 366 598
rect 462 11206 662 11638
rect 462 166 662 598
rect 758 11206 958 11638
rect 758 166 958 598
rect 1054 11206 1254 11638
rect 1054 166 1254 598
rect 1350 11206 1550 11638
rect 1350 166 1550 598
<< ppolyres >>
rect 166 598 366 11206
rect 462 598 662 11206
rect 758 598 958 11206
rect 1054 598 1254 11206
rect 1350 598 1550 11206
<< locali >>
rect 36 11734 132 11768
rect 1584 11734 1680 11768
rect 36 11672 70 11734
rect 1646 11672 1680 11734
rect 36 36 70 132
rect 1646 36 1680 132
<< viali >>
rect 182 11223 350 11620
rect 478 11223 646 11620
rect 774 11223 942 11620
rect 1070 11223 1238 11620
rect 1366 11223 1534 11620
rect 182 184 350 581
rect 478 184 646 581
rect 774 184 942 581
rect 1070 184 1238 581
rect 1366 184 1534 581
rect 70 36 132 70
rect 132 36 1584 70
rect 1584 36 1646 70
<< metal1 >>
rect 176 11620 356 11632
rect 176 11223 182 11620
rect 350 11452 356 11620
rect 472 11620 652 11632
rect 472 11452 478 11620
rect 350 11392 478 11452
rect 350 11223 356 11392
rect 176 11211 356 11223
rect 472 11223 478 11392
rect 646 11223 652 11620
rect 472 11211 652 11223
rect 768 11620 948 11632
rect 768 11223 774 11620
rect 942 11452 948 11620
rect 1064 11620 1244 11632
rect 1064 11452 1070 11620
rect 942 11392 1070 11452
rect 942 11223 948 11392
rect 768 11211 948 11223
rect 1064 11223 1070 11392
rect 1238 11223 1244 11620
rect 1064 11211 1244 11223
rect 1360 11620 1540 11632
rect 1360 11223 1366 11620
rect 1534 11223 1540 11620
rect 1360 11211 1540 11223
rect 176 581 356 593
rect 176 184 182 581
rect 350 184 356 581
rect 176 172 356 184
rect 472 581 652 593
rect 472 184 478 581
rect 646 413 652 581
rect 768 581 948 593
rect 768 413 774 581
rect 646 353 774 413
rect 646 184 652 353
rect 472 172 652 184
rect 768 184 774 353
rect 942 184 948 581
rect 768 172 948 184
rect 1064 581 1244 593
rect 1064 184 1070 581
rect 1238 413 1244 581
rect 1360 581 1540 593
rect 1360 413 1366 581
rect 1238 353 1366 413
rect 1238 184 1244 353
rect 1064 172 1244 184
rect 1360 184 1366 353
rect 1534 184 1540 581
rect 1360 172 1540 184
rect 58 70 1658 76
rect 58 36 70 70
rect 1646 36 1658 70
rect 58 30 1658 36
<< labels >>
rlabel metal1 252 369 280 397 0 N
port 1 nsew signal bidirectional
rlabel metal1 1436 11408 1464 11436 0 P
port 2 nsew signal bidirectional
rlabel metal1 1601 39 1629 67 0 B
port 3 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_rn.tcl
<< end >>
