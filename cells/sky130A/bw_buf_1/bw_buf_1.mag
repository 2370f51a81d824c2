magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 14 -17 354 206
<< scnmos >>
rect 81 47 111 131
rect 250 47 280 177
<< scpmoshvt >>
rect 81 367 111 497
rect 250 297 280 497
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
rect 280 161 334 177
rect 280 72 292 161
rect 326 72 334 161
rect 280 47 334 72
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
rect 280 469 334 497
rect 280 313 292 469
rect 326 313 334 469
rect 280 297 334 313
<< ndiffc >>
rect 35 72 69 115
rect 152 63 186 149
rect 292 72 326 161
<< pdiffc >>
rect 35 383 69 469
rect 160 383 194 481
rect 292 313 326 469
<< poly >>
rect 81 497 111 523
rect 250 497 280 523
rect 81 333 111 367
rect 81 317 163 333
rect 81 283 119 317
rect 153 283 163 317
rect 81 267 163 283
rect 81 131 111 267
rect 250 265 280 297
rect 205 249 280 265
rect 205 215 215 249
rect 249 215 280 249
rect 205 199 280 215
rect 250 177 280 199
rect 81 21 111 47
rect 250 21 280 47
<< polycont >>
rect 119 283 153 317
rect 215 215 249 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 35 469 69 485
rect 35 249 69 383
rect 160 481 194 527
rect 160 367 194 383
rect 292 469 326 485
rect 103 283 119 317
rect 153 283 169 317
rect 215 249 249 265
rect 35 215 215 249
rect 35 115 69 215
rect 215 199 249 215
rect 35 56 69 72
rect 152 149 186 165
rect 152 17 186 63
rect 292 161 326 313
rect 292 56 326 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 121 283 155 317 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 292 221 326 255 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
flabel pwell 20 190 54 204 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 20 280 54 300 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 -48 368 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 496 368 592 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
