magic
tech sky130A
magscale 1 2
timestamp 1797397356
<< nwell >>
rect 0 0 592 568
<< pmoslvt >>
rect 196 148 396 348
<< pdiff >>
rect 138 336 196 348
rect 138 160 150 336
rect 184 160 196 336
rect 138 148 196 160
rect 396 336 454 348
rect 396 160 408 336
rect 442 160 454 336
rect 396 148 454 160
<< pdiffc >>
rect 150 160 184 336
rect 408 160 442 336
<< nsubdiff >>
rect 36 498 132 532
rect 460 498 556 532
rect 36 435 70 498
rect 522 435 556 498
rect 36 70 70 133
rect 522 70 556 133
rect 36 36 132 70
rect 460 36 556 70
<< nsubdiffcont >>
rect 132 498 460 532
rect 36 133 70 435
rect 522 133 556 435
rect 132 36 460 70
<< poly >>
rect 196 429 396 445
rect 196 395 212 429
rect 380 395 396 429
rect 196 348 396 395
rect 196 122 396 148
<< polycont >>
rect 212 395 380 429
<< locali >>
rect 36 498 132 532
rect 460 498 556 532
rect 36 435 70 498
rect 522 435 556 498
rect 196 395 212 429
rect 380 395 396 429
rect 150 336 184 352
rect 150 144 184 160
rect 408 336 442 352
rect 408 144 442 160
rect 36 36 70 133
rect 522 36 556 133
<< viali >>
rect 212 395 380 429
rect 150 160 184 336
rect 408 160 442 336
rect 70 36 132 70
rect 132 36 460 70
rect 460 36 522 70
<< metal1 >>
rect 200 429 392 435
rect 200 395 212 429
rect 380 395 392 429
rect 200 389 392 395
rect 144 336 190 348
rect 144 160 150 336
rect 184 160 190 336
rect 144 148 190 160
rect 402 336 448 348
rect 402 160 408 336
rect 442 160 448 336
rect 402 148 448 160
rect 58 70 534 76
rect 58 36 70 70
rect 522 36 534 70
rect 58 30 534 36
<< labels >>
rlabel metal1 153 234 181 262 0 S
port 1 nsew signal bidirectional
rlabel metal1 411 234 439 262 0 D
port 2 nsew signal bidirectional
rlabel metal1 282 398 310 426 0 G
port 3 nsew signal bidirectional
rlabel metal1 282 39 310 67 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_bgr_p1l1.tcl
<< end >>
