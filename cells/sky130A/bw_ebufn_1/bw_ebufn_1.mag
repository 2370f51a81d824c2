magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 2088 1852
rect -1298 -999 2126 1842
rect -1260 -1308 2088 -999
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 14 -17 814 206
<< scnmos >>
rect 81 47 111 131
rect 250 47 280 177
rect 418 47 448 177
rect 610 47 640 131
rect 694 47 724 131
<< scpmoshvt >>
rect 81 367 111 497
rect 250 297 280 497
rect 334 297 364 497
rect 610 367 640 497
rect 694 367 724 497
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
rect 280 47 418 177
rect 448 154 504 177
rect 448 72 458 154
rect 492 72 504 154
rect 448 47 504 72
rect 558 115 610 131
rect 558 72 566 115
rect 600 72 610 115
rect 558 47 610 72
rect 640 115 694 131
rect 640 72 650 115
rect 684 72 694 115
rect 640 47 694 72
rect 724 115 776 131
rect 724 72 734 115
rect 768 72 776 115
rect 724 47 776 72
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
rect 280 297 334 497
rect 364 409 420 497
rect 364 313 374 409
rect 408 313 420 409
rect 558 477 610 497
rect 558 383 566 477
rect 600 383 610 477
rect 558 367 610 383
rect 640 481 694 497
rect 640 383 650 481
rect 684 383 694 481
rect 640 367 694 383
rect 724 477 776 497
rect 724 383 734 477
rect 768 383 776 477
rect 724 367 776 383
rect 364 297 420 313
<< ndiffc >>
rect 35 72 69 115
rect 152 63 186 149
rect 458 72 492 154
rect 566 72 600 115
rect 650 72 684 115
rect 734 72 768 115
<< pdiffc >>
rect 35 383 69 469
rect 160 383 194 481
rect 374 313 408 409
rect 566 383 600 477
rect 650 383 684 481
rect 734 383 768 477
<< poly >>
rect 81 497 111 523
rect 250 497 280 523
rect 334 497 364 523
rect 610 497 640 523
rect 694 497 724 523
rect 81 333 111 367
rect 81 317 163 333
rect 81 283 119 317
rect 153 283 163 317
rect 81 267 163 283
rect 81 131 111 267
rect 250 265 280 297
rect 334 265 364 297
rect 205 249 280 265
rect 205 215 215 249
rect 249 215 280 249
rect 205 199 280 215
rect 322 249 376 265
rect 322 215 332 249
rect 366 215 376 249
rect 610 236 640 367
rect 694 333 724 367
rect 682 317 736 333
rect 682 283 692 317
rect 726 283 736 317
rect 682 267 736 283
rect 598 222 652 236
rect 322 199 376 215
rect 418 220 652 222
rect 250 177 280 199
rect 418 192 608 220
rect 418 177 448 192
rect 598 186 608 192
rect 642 186 652 220
rect 598 170 652 186
rect 610 131 640 170
rect 694 131 724 267
rect 81 21 111 47
rect 250 21 280 47
rect 418 21 448 47
rect 610 21 640 47
rect 694 21 724 47
<< polycont >>
rect 119 283 153 317
rect 215 215 249 249
rect 332 215 366 249
rect 692 283 726 317
rect 608 186 642 220
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 35 469 69 485
rect 35 249 69 383
rect 160 481 194 527
rect 160 367 194 383
rect 290 477 600 493
rect 290 459 566 477
rect 103 283 119 317
rect 153 283 169 317
rect 215 249 249 265
rect 35 215 215 249
rect 290 249 324 459
rect 374 409 408 425
rect 408 331 431 391
rect 408 313 492 331
rect 374 297 492 313
rect 566 304 600 383
rect 650 481 684 527
rect 650 367 684 383
rect 734 477 768 493
rect 768 383 794 401
rect 734 367 794 383
rect 290 215 332 249
rect 366 215 382 249
rect 35 115 69 215
rect 215 199 249 215
rect 35 56 69 72
rect 152 149 186 165
rect 152 17 186 63
rect 458 154 492 297
rect 540 270 600 304
rect 673 317 726 333
rect 673 283 692 317
rect 540 136 574 270
rect 673 267 726 283
rect 608 220 642 236
rect 760 233 794 367
rect 734 220 794 233
rect 642 199 794 220
rect 642 186 768 199
rect 608 170 642 186
rect 540 115 600 136
rect 540 102 566 115
rect 458 56 492 72
rect 566 56 600 72
rect 650 115 684 131
rect 650 17 684 72
rect 734 115 768 186
rect 734 56 768 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 561 828 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 496 828 527
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel locali 121 283 155 317 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 673 289 707 323 0 FreeSans 320 0 0 0 TE_B
port 2 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 20 190 54 204 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 20 280 54 300 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 496 828 592 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 397 357 431 391 0 FreeSans 320 0 0 0 Z
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
