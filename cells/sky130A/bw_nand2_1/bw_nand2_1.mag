magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 14 -17 446 206
<< scnmos >>
rect 89 47 119 147
rect 173 47 203 147
rect 257 47 287 147
rect 341 47 371 147
<< scpmoshvt >>
rect 89 297 119 497
rect 173 297 203 497
<< ndiff >>
rect 37 135 89 147
rect 37 59 45 135
rect 79 59 89 135
rect 37 47 89 59
rect 119 47 173 147
rect 203 135 257 147
rect 203 59 213 135
rect 247 59 257 135
rect 203 47 257 59
rect 287 47 341 147
rect 371 93 423 147
rect 371 59 381 93
rect 415 59 423 93
rect 371 47 423 59
<< pdiff >>
rect 37 485 89 497
rect 37 348 45 485
rect 79 348 89 485
rect 37 297 89 348
rect 119 477 173 497
rect 119 364 129 477
rect 163 364 173 477
rect 119 297 173 364
rect 203 485 255 497
rect 203 416 213 485
rect 247 416 255 485
rect 203 297 255 416
<< ndiffc >>
rect 45 59 79 135
rect 213 59 247 135
rect 381 59 415 93
<< pdiffc >>
rect 45 348 79 485
rect 129 364 163 477
rect 213 416 247 485
<< poly >>
rect 89 497 119 523
rect 173 497 203 523
rect 89 262 119 297
rect 173 262 203 297
rect 77 246 131 262
rect 77 212 87 246
rect 121 212 131 246
rect 77 196 131 212
rect 173 246 287 262
rect 173 212 213 246
rect 247 212 287 246
rect 173 196 287 212
rect 329 246 383 262
rect 329 212 339 246
rect 373 212 383 246
rect 329 196 383 212
rect 89 147 119 196
rect 173 147 203 196
rect 257 147 287 196
rect 341 147 371 196
rect 89 21 119 47
rect 173 21 203 47
rect 257 21 287 47
rect 341 21 371 47
<< polycont >>
rect 87 212 121 246
rect 213 212 247 246
rect 339 212 373 246
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 29 485 95 527
rect 29 348 45 485
rect 79 348 95 485
rect 129 477 163 493
rect 197 485 263 527
rect 197 416 213 485
rect 247 416 263 485
rect 163 364 443 382
rect 129 348 443 364
rect 87 280 373 314
rect 87 246 121 280
rect 339 246 373 280
rect 87 196 121 212
rect 197 212 213 246
rect 247 212 263 246
rect 197 206 263 212
rect 339 196 373 212
rect 409 161 443 348
rect 197 135 443 161
rect 29 59 45 135
rect 79 59 95 135
rect 197 59 213 135
rect 247 127 443 135
rect 247 59 263 127
rect 365 59 381 93
rect 415 59 431 93
rect 29 17 95 59
rect 365 17 431 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 213 212 247 246 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 121 280 155 314 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel pwell 40 152 74 186 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 310 400 344 434 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali 409 221 443 255 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
flabel metal1 0 -48 460 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 496 460 592 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
