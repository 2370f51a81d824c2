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
rect 86 47 116 131
rect 196 47 226 131
rect 306 47 336 131
rect 442 47 472 131
rect 578 47 608 131
rect 708 47 738 177
<< scpmoshvt >>
rect 86 367 116 497
rect 196 367 226 497
rect 306 367 336 497
rect 442 367 472 497
rect 578 367 608 497
rect 708 297 738 497
<< ndiff >>
rect 658 131 708 177
rect 34 119 86 131
rect 34 67 42 119
rect 76 67 86 119
rect 34 47 86 67
rect 116 119 196 131
rect 116 67 139 119
rect 173 67 196 119
rect 116 47 196 67
rect 226 119 306 131
rect 226 67 236 119
rect 270 67 306 119
rect 226 47 306 67
rect 336 119 442 131
rect 336 67 372 119
rect 406 67 442 119
rect 336 47 442 67
rect 472 119 578 131
rect 472 67 508 119
rect 542 67 578 119
rect 472 47 578 67
rect 608 119 708 131
rect 608 67 632 119
rect 666 67 708 119
rect 608 47 708 67
rect 738 165 790 177
rect 738 67 748 165
rect 782 67 790 165
rect 738 47 790 67
<< pdiff >>
rect 34 477 86 497
rect 34 379 42 477
rect 76 379 86 477
rect 34 367 86 379
rect 116 477 196 497
rect 116 379 139 477
rect 173 379 196 477
rect 116 367 196 379
rect 226 477 306 497
rect 226 379 236 477
rect 270 379 306 477
rect 226 367 306 379
rect 336 477 442 497
rect 336 379 372 477
rect 406 379 442 477
rect 336 367 442 379
rect 472 477 578 497
rect 472 379 508 477
rect 542 379 578 477
rect 472 367 578 379
rect 608 477 708 497
rect 608 379 632 477
rect 666 379 708 477
rect 608 367 708 379
rect 658 297 708 367
rect 738 477 790 497
rect 738 309 748 477
rect 782 309 790 477
rect 738 297 790 309
<< ndiffc >>
rect 42 67 76 119
rect 139 67 173 119
rect 236 67 270 119
rect 372 67 406 119
rect 508 67 542 119
rect 632 67 666 119
rect 748 67 782 165
<< pdiffc >>
rect 42 379 76 477
rect 139 379 173 477
rect 236 379 270 477
rect 372 379 406 477
rect 508 379 542 477
rect 632 379 666 477
rect 748 309 782 477
<< poly >>
rect 86 497 116 523
rect 196 497 226 523
rect 306 497 336 523
rect 442 497 472 523
rect 578 497 608 523
rect 708 497 738 523
rect 86 336 116 367
rect 86 320 154 336
rect 86 286 110 320
rect 144 286 154 320
rect 86 270 154 286
rect 86 131 116 270
rect 196 222 226 367
rect 306 336 336 367
rect 442 336 472 367
rect 578 336 608 367
rect 294 320 348 336
rect 294 286 304 320
rect 338 286 348 320
rect 294 270 348 286
rect 430 320 484 336
rect 430 286 440 320
rect 474 286 484 320
rect 430 270 484 286
rect 566 320 620 336
rect 566 286 576 320
rect 610 286 620 320
rect 566 270 620 286
rect 158 206 226 222
rect 158 172 168 206
rect 202 172 226 206
rect 158 156 226 172
rect 294 206 348 222
rect 294 172 304 206
rect 338 172 348 206
rect 294 156 348 172
rect 430 206 484 222
rect 430 172 440 206
rect 474 172 484 206
rect 430 156 484 172
rect 196 131 226 156
rect 306 131 336 156
rect 442 131 472 156
rect 578 131 608 270
rect 708 259 738 297
rect 664 249 738 259
rect 664 215 680 249
rect 714 215 738 249
rect 664 205 738 215
rect 708 177 738 205
rect 86 21 116 47
rect 196 21 226 47
rect 306 21 336 47
rect 442 21 472 47
rect 578 21 608 47
rect 708 21 738 47
<< polycont >>
rect 110 286 144 320
rect 304 286 338 320
rect 440 286 474 320
rect 576 286 610 320
rect 168 172 202 206
rect 304 172 338 206
rect 440 172 474 206
rect 680 215 714 249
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
rect 42 477 76 493
rect 139 477 173 527
rect 236 477 270 493
rect 508 477 542 493
rect 632 477 666 527
rect 748 477 782 493
rect 123 379 139 477
rect 173 379 189 477
rect 356 379 372 477
rect 406 379 422 477
rect 616 379 632 477
rect 666 379 682 477
rect 42 119 76 379
rect 110 320 194 336
rect 144 286 160 320
rect 110 270 194 286
rect 120 206 202 222
rect 120 172 168 206
rect 120 156 202 172
rect 236 119 270 379
rect 304 320 338 336
rect 440 320 474 336
rect 338 286 406 304
rect 304 270 406 286
rect 440 270 474 286
rect 304 206 338 222
rect 304 156 338 172
rect 372 190 406 270
rect 440 206 474 222
rect 372 172 440 190
rect 372 156 474 172
rect 508 119 542 379
rect 576 320 610 336
rect 576 270 610 286
rect 748 272 782 309
rect 680 249 714 265
rect 680 199 714 215
rect 748 204 792 272
rect 748 165 782 204
rect 123 67 139 119
rect 173 67 189 119
rect 356 67 372 119
rect 406 67 422 119
rect 616 67 632 119
rect 666 67 682 119
rect 42 51 76 67
rect 139 17 173 67
rect 236 51 270 67
rect 508 51 542 67
rect 632 17 666 67
rect 748 51 782 67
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
rect 372 420 406 454
rect 160 286 194 320
rect 304 286 338 320
rect 440 286 474 320
rect 304 172 338 206
rect 680 215 714 249
rect 42 84 76 118
rect 372 82 406 116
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
rect 360 454 720 460
rect 360 420 372 454
rect 406 432 720 454
rect 406 420 418 432
rect 360 408 418 420
rect 148 320 206 332
rect 148 286 160 320
rect 194 317 206 320
rect 292 320 350 332
rect 292 317 304 320
rect 194 289 304 317
rect 194 286 206 289
rect 148 274 206 286
rect 292 286 304 289
rect 338 286 350 320
rect 292 274 350 286
rect 428 320 486 332
rect 428 286 440 320
rect 474 286 486 320
rect 428 274 486 286
rect 292 206 350 218
rect 443 206 471 274
rect 674 261 720 432
rect 292 172 304 206
rect 338 178 471 206
rect 668 249 726 261
rect 668 215 680 249
rect 714 215 726 249
rect 668 203 726 215
rect 338 172 350 178
rect 292 160 350 172
rect 30 118 88 130
rect 30 84 42 118
rect 76 106 88 118
rect 304 106 332 160
rect 76 84 332 106
rect 30 78 332 84
rect 360 116 418 128
rect 360 82 372 116
rect 406 104 418 116
rect 674 104 720 203
rect 406 82 720 104
rect 360 76 720 82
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
flabel locali 121 156 155 190 0 FreeSans 320 0 0 0 A0
port 1 nsew signal input
flabel locali 581 289 610 323 0 FreeSans 320 0 0 0 A1
port 2 nsew signal input
flabel locali 110 289 144 323 0 FreeSans 320 0 0 0 S
port 3 nsew signal input
flabel metal1 0 -48 828 48 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 20 190 54 204 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 20 280 54 300 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 0 496 828 592 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 758 221 792 255 0 FreeSans 320 0 0 0 X
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
