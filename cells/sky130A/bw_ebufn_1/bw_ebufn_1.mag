magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 14 -17 722 206
<< scnmos >>
rect 81 47 111 131
rect 250 47 280 177
rect 334 47 364 177
rect 610 47 640 131
<< scpmoshvt >>
rect 81 367 111 497
rect 250 297 280 497
rect 418 297 448 497
rect 610 367 640 497
<< ndiff >>
rect 144 149 250 177
rect 144 131 152 149
rect 27 115 81 131
rect 27 72 35 115
rect 69 72 81 115
rect 27 47 81 72
rect 111 63 152 131
rect 186 63 250 149
rect 111 47 250 63
rect 280 47 334 177
rect 364 154 420 177
rect 364 72 374 154
rect 408 72 420 154
rect 364 47 420 72
rect 558 115 610 131
rect 558 72 566 115
rect 600 72 610 115
rect 558 47 610 72
rect 640 115 692 131
rect 640 72 650 115
rect 684 72 692 115
rect 640 47 692 72
<< pdiff >>
rect 27 469 81 497
rect 27 383 35 469
rect 69 383 81 469
rect 27 367 81 383
rect 111 481 250 497
rect 111 383 160 481
rect 194 383 250 481
rect 111 367 250 383
rect 200 297 250 367
rect 280 297 418 497
rect 448 409 504 497
rect 448 313 458 409
rect 492 313 504 409
rect 558 477 610 497
rect 558 383 566 477
rect 600 383 610 477
rect 558 367 610 383
rect 640 481 692 497
rect 640 383 650 481
rect 684 383 692 481
rect 640 367 692 383
rect 448 297 504 313
<< ndiffc >>
rect 35 72 69 115
rect 152 63 186 149
rect 374 72 408 154
rect 566 72 600 115
rect 650 72 684 115
<< pdiffc >>
rect 35 383 69 469
rect 160 383 194 481
rect 458 313 492 409
rect 566 383 600 477
rect 650 383 684 481
<< poly >>
rect 81 497 111 523
rect 250 497 280 523
rect 418 497 448 523
rect 610 497 640 523
rect 81 333 111 367
rect 81 317 163 333
rect 81 283 119 317
rect 153 283 163 317
rect 610 322 640 367
rect 610 306 694 322
rect 81 267 163 283
rect 81 131 111 267
rect 250 265 280 297
rect 418 282 448 297
rect 610 282 650 306
rect 418 272 650 282
rect 684 272 694 306
rect 205 249 280 265
rect 205 215 215 249
rect 249 215 280 249
rect 205 199 280 215
rect 322 249 376 265
rect 418 256 694 272
rect 418 252 640 256
rect 322 215 332 249
rect 366 215 376 249
rect 322 199 376 215
rect 250 177 280 199
rect 334 177 364 199
rect 610 131 640 252
rect 81 21 111 47
rect 250 21 280 47
rect 334 21 364 47
rect 610 21 640 47
<< polycont >>
rect 119 283 153 317
rect 650 272 684 306
rect 215 215 249 249
rect 332 215 366 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 35 469 69 485
rect 35 249 69 383
rect 160 481 194 527
rect 160 367 194 383
rect 332 477 600 493
rect 332 459 566 477
rect 103 283 119 317
rect 153 283 169 317
rect 215 249 249 265
rect 332 249 366 459
rect 458 409 520 425
rect 492 313 520 409
rect 35 215 215 249
rect 316 215 332 249
rect 366 215 382 249
rect 35 115 69 215
rect 215 199 249 215
rect 458 170 520 313
rect 35 56 69 72
rect 152 149 186 165
rect 152 17 186 63
rect 374 154 520 170
rect 408 136 520 154
rect 374 56 408 72
rect 566 115 600 383
rect 650 481 684 527
rect 650 367 684 383
rect 650 306 700 322
rect 684 272 700 306
rect 650 256 700 272
rect 566 56 600 72
rect 650 115 684 131
rect 650 17 684 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel locali 121 283 155 317 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 666 288 700 322 0 FreeSans 320 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 736 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 20 190 54 204 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 20 280 54 300 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 496 736 592 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 486 221 520 255 0 FreeSans 320 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
