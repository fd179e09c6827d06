magic
tech sky130A
magscale 1 2
timestamp 1797397663
<< checkpaint >>
rect -1025 1776 1864 1913
rect -1178 -808 1864 1776
rect -1121 -1181 1864 -808
<< nwell >>
rect -53 -53 665 785
<< pmos >>
rect 147 166 177 566
rect 243 166 273 566
rect 339 166 369 566
rect 435 166 465 566
<< pdiff >>
rect 85 554 147 566
rect 85 178 97 554
rect 131 178 147 554
rect 85 166 147 178
rect 177 554 243 566
rect 177 178 193 554
rect 227 178 243 554
rect 177 166 243 178
rect 273 554 339 566
rect 273 178 289 554
rect 323 178 339 554
rect 273 166 339 178
rect 369 554 435 566
rect 369 178 385 554
rect 419 178 435 554
rect 369 166 435 178
rect 465 554 527 566
rect 465 178 481 554
rect 515 178 527 554
rect 465 166 527 178
<< pdiffc >>
rect 97 178 131 554
rect 193 178 227 554
rect 289 178 323 554
rect 385 178 419 554
rect 481 178 515 554
<< nsubdiff >>
rect -17 715 79 749
rect 533 715 629 749
rect -17 653 17 715
rect 595 653 629 715
rect -17 17 17 79
rect 595 17 629 79
rect -17 -17 79 17
rect 533 -17 629 17
<< nsubdiffcont >>
rect 79 715 533 749
rect -17 79 17 653
rect 595 79 629 653
rect 79 -17 533 17
<< poly >>
rect 225 647 291 663
rect 225 613 241 647
rect 275 613 291 647
rect 225 597 291 613
rect 417 647 483 663
rect 417 613 433 647
rect 467 613 483 647
rect 417 597 483 613
rect 147 566 177 592
rect 243 566 273 597
rect 339 566 369 592
rect 435 566 465 597
rect 147 135 177 166
rect 243 140 273 166
rect 339 135 369 166
rect 435 140 465 166
rect 129 119 195 135
rect 129 85 145 119
rect 179 85 195 119
rect 129 69 195 85
rect 321 119 387 135
rect 321 85 337 119
rect 371 85 387 119
rect 321 69 387 85
<< polycont >>
rect 241 613 275 647
rect 433 613 467 647
rect 145 85 179 119
rect 337 85 371 119
<< locali >>
rect -17 653 17 749
rect 595 653 629 749
rect 225 613 241 647
rect 275 613 291 647
rect 417 613 433 647
rect 467 613 483 647
rect 97 554 131 570
rect 97 162 131 178
rect 193 554 227 570
rect 193 162 227 178
rect 289 554 323 570
rect 289 162 323 178
rect 385 554 419 570
rect 385 162 419 178
rect 481 554 515 570
rect 481 162 515 178
rect 129 85 145 119
rect 179 85 195 119
rect 321 85 337 119
rect 371 85 387 119
rect -17 17 17 79
rect 595 17 629 79
rect -17 -17 79 17
rect 533 -17 629 17
<< viali >>
rect 17 715 79 749
rect 79 715 533 749
rect 533 715 595 749
rect 241 613 275 647
rect 433 613 467 647
rect 97 178 131 554
rect 193 178 227 554
rect 289 178 323 554
rect 385 178 419 554
rect 481 178 515 554
rect 145 85 179 119
rect 337 85 371 119
<< metal1 >>
rect 5 749 607 755
rect 5 715 17 749
rect 595 715 607 749
rect 5 709 607 715
rect 229 647 604 653
rect 229 613 241 647
rect 275 613 433 647
rect 467 613 604 647
rect 229 607 604 613
rect 91 554 137 566
rect 91 516 97 554
rect 82 510 97 516
rect 131 516 137 554
rect 187 554 233 566
rect 131 510 146 516
rect 82 458 88 510
rect 140 458 146 510
rect 82 452 97 458
rect 91 178 97 452
rect 131 452 146 458
rect 131 178 137 452
rect 187 280 193 554
rect 178 274 193 280
rect 227 280 233 554
rect 283 554 329 566
rect 283 516 289 554
rect 274 510 289 516
rect 323 516 329 554
rect 379 554 425 566
rect 323 510 338 516
rect 274 458 280 510
rect 332 458 338 510
rect 274 452 289 458
rect 227 274 242 280
rect 178 222 184 274
rect 236 222 242 274
rect 178 216 193 222
rect 91 166 137 178
rect 187 178 193 216
rect 227 216 242 222
rect 227 178 233 216
rect 187 166 233 178
rect 283 178 289 452
rect 323 452 338 458
rect 323 178 329 452
rect 379 280 385 554
rect 370 274 385 280
rect 419 280 425 554
rect 475 554 521 566
rect 475 516 481 554
rect 466 510 481 516
rect 515 516 521 554
rect 515 510 530 516
rect 466 458 472 510
rect 524 458 530 510
rect 466 452 481 458
rect 419 274 434 280
rect 370 222 376 274
rect 428 222 434 274
rect 370 216 385 222
rect 283 166 329 178
rect 379 178 385 216
rect 419 216 434 222
rect 419 178 425 216
rect 379 166 425 178
rect 475 178 481 452
rect 515 452 530 458
rect 515 178 521 452
rect 475 166 521 178
rect 558 125 604 607
rect 133 119 604 125
rect 133 85 145 119
rect 179 85 337 119
rect 371 85 604 119
rect 133 79 604 85
<< via1 >>
rect 88 458 97 510
rect 97 458 131 510
rect 131 458 140 510
rect 280 458 289 510
rect 289 458 323 510
rect 323 458 332 510
rect 184 222 193 274
rect 193 222 227 274
rect 227 222 236 274
rect 472 458 481 510
rect 481 458 515 510
rect 515 458 524 510
rect 376 222 385 274
rect 385 222 419 274
rect 419 222 428 274
<< metal2 >>
rect 82 514 146 516
rect 274 514 338 516
rect 466 514 530 516
rect 82 510 530 514
rect 82 458 88 510
rect 140 458 280 510
rect 332 458 472 510
rect 524 458 530 510
rect 82 454 530 458
rect 82 452 146 454
rect 274 452 338 454
rect 466 452 530 454
rect 178 278 242 280
rect 370 278 434 280
rect 178 274 434 278
rect 178 222 184 274
rect 236 222 376 274
rect 428 222 434 274
rect 178 218 434 222
rect 178 216 242 218
rect 370 216 434 218
<< labels >>
rlabel metal2 196 234 224 262 0 D
port 1 nsew signal bidirectional
rlabel metal1 148 88 176 116 0 G
port 2 nsew signal bidirectional
rlabel metal2 100 470 128 498 0 S
port 3 nsew signal bidirectional
rlabel metal1 100 718 128 746 0 B
port 4 nsew signal bidirectional
<< properties >>
string LEAF_SOURCE scripts/leaf/mk_clk_p4w2.tcl
<< end >>
