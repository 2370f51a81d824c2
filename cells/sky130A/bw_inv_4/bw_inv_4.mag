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
rect 86 47 116 177
rect 172 47 202 177
rect 258 47 288 177
rect 344 47 374 177
<< scpmoshvt >>
rect 86 297 116 497
rect 172 297 202 497
rect 258 297 288 497
rect 344 297 374 497
<< ndiff >>
rect 33 161 86 177
rect 33 63 41 161
rect 75 63 86 161
rect 33 47 86 63
rect 116 161 172 177
rect 116 72 127 161
rect 161 72 172 161
rect 116 47 172 72
rect 202 161 258 177
rect 202 63 213 161
rect 247 63 258 161
rect 202 47 258 63
rect 288 161 344 177
rect 288 72 299 161
rect 333 72 344 161
rect 288 47 344 72
rect 374 161 427 177
rect 374 63 385 161
rect 419 63 427 161
rect 374 47 427 63
<< pdiff >>
rect 33 481 86 497
rect 33 313 41 481
rect 75 313 86 481
rect 33 297 86 313
rect 116 469 172 497
rect 116 313 127 469
rect 161 313 172 469
rect 116 297 172 313
rect 202 481 258 497
rect 202 313 213 481
rect 247 313 258 481
rect 202 297 258 313
rect 288 469 344 497
rect 288 313 299 469
rect 333 313 344 469
rect 288 297 344 313
rect 374 481 427 497
rect 374 313 385 481
rect 419 313 427 481
rect 374 297 427 313
<< ndiffc >>
rect 41 63 75 161
rect 127 72 161 161
rect 213 63 247 161
rect 299 72 333 161
rect 385 63 419 161
<< pdiffc >>
rect 41 313 75 481
rect 127 313 161 469
rect 213 313 247 481
rect 299 313 333 469
rect 385 313 419 481
<< poly >>
rect 86 497 116 523
rect 172 497 202 523
rect 258 497 288 523
rect 344 497 374 523
rect 86 265 116 297
rect 172 265 202 297
rect 258 265 288 297
rect 344 265 374 297
rect 24 249 374 265
rect 24 215 34 249
rect 68 215 374 249
rect 24 199 374 215
rect 86 177 116 199
rect 172 177 202 199
rect 258 177 288 199
rect 344 177 374 199
rect 86 21 116 47
rect 172 21 202 47
rect 258 21 288 47
rect 344 21 374 47
<< polycont >>
rect 34 215 68 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 41 481 75 527
rect 41 297 75 313
rect 127 469 161 485
rect 127 255 161 313
rect 213 481 247 527
rect 213 297 247 313
rect 299 469 333 485
rect 299 255 333 313
rect 385 481 419 527
rect 385 297 419 313
rect 18 215 34 249
rect 68 215 84 249
rect 127 221 333 255
rect 41 161 75 177
rect 41 17 75 63
rect 127 161 161 221
rect 127 56 161 72
rect 213 161 247 177
rect 213 17 247 63
rect 299 161 333 221
rect 299 56 333 72
rect 385 161 419 177
rect 385 17 419 63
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
flabel locali 29 215 63 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 213 221 247 255 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
flabel pwell 404 190 438 204 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 404 280 438 300 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 -48 460 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 496 460 592 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
