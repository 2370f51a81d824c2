magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 1842 1536 1852
rect -1298 -999 1574 1842
rect -1260 -1308 1536 -999
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 14 -17 262 206
<< scnmos >>
rect 80 47 110 177
rect 166 47 196 177
<< scpmoshvt >>
rect 80 297 110 497
rect 166 297 196 497
<< ndiff >>
rect 27 161 80 177
rect 27 63 35 161
rect 69 63 80 161
rect 27 47 80 63
rect 110 161 166 177
rect 110 72 121 161
rect 155 72 166 161
rect 110 47 166 72
rect 196 161 249 177
rect 196 63 207 161
rect 241 63 249 161
rect 196 47 249 63
<< pdiff >>
rect 27 481 80 497
rect 27 313 35 481
rect 69 313 80 481
rect 27 297 80 313
rect 110 469 166 497
rect 110 313 121 469
rect 155 313 166 469
rect 110 297 166 313
rect 196 481 249 497
rect 196 313 207 481
rect 241 313 249 481
rect 196 297 249 313
<< ndiffc >>
rect 35 63 69 161
rect 121 72 155 161
rect 207 63 241 161
<< pdiffc >>
rect 35 313 69 481
rect 121 313 155 469
rect 207 313 241 481
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 80 265 110 297
rect 166 265 196 297
rect 24 249 196 265
rect 24 215 34 249
rect 68 215 196 249
rect 24 199 196 215
rect 80 177 110 199
rect 166 177 196 199
rect 80 21 110 47
rect 166 21 196 47
<< polycont >>
rect 34 215 68 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 35 481 69 527
rect 35 297 69 313
rect 121 469 155 485
rect 18 215 34 249
rect 68 215 84 249
rect 35 161 69 177
rect 35 17 69 63
rect 121 161 155 313
rect 207 481 241 527
rect 207 297 241 313
rect 121 56 155 72
rect 207 161 241 177
rect 207 17 241 63
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 29 215 63 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 121 221 155 255 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
flabel pwell 220 190 254 204 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 220 280 254 300 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 -48 276 48 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional
flabel metal1 0 496 276 592 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
