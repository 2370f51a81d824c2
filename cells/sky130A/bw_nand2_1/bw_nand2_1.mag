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
rect 81 47 111 177
rect 165 47 195 177
<< scpmoshvt >>
rect 81 297 111 497
rect 165 297 195 497
<< ndiff >>
rect 29 161 81 177
rect 29 72 37 161
rect 71 72 81 161
rect 29 47 81 72
rect 111 47 165 177
rect 195 161 247 177
rect 195 72 205 161
rect 239 72 247 161
rect 195 47 247 72
<< pdiff >>
rect 29 481 81 497
rect 29 313 37 481
rect 71 313 81 481
rect 29 297 81 313
rect 111 461 165 497
rect 111 313 121 461
rect 155 313 165 461
rect 111 297 165 313
rect 195 481 247 497
rect 195 313 205 481
rect 239 313 247 481
rect 195 297 247 313
<< ndiffc >>
rect 37 72 71 161
rect 205 72 239 161
<< pdiffc >>
rect 37 313 71 481
rect 121 313 155 461
rect 205 313 239 481
<< poly >>
rect 81 497 111 523
rect 165 497 195 523
rect 81 265 111 297
rect 27 249 111 265
rect 27 215 37 249
rect 71 215 111 249
rect 27 199 111 215
rect 81 177 111 199
rect 165 265 195 297
rect 165 249 249 265
rect 165 215 205 249
rect 239 215 249 249
rect 165 199 249 215
rect 165 177 195 199
rect 81 21 111 47
rect 165 21 195 47
<< polycont >>
rect 37 215 71 249
rect 205 215 239 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 37 481 71 527
rect 205 481 239 527
rect 37 297 71 313
rect 121 461 155 477
rect 21 215 37 249
rect 71 215 87 249
rect 37 161 71 177
rect 121 161 155 313
rect 205 297 239 313
rect 189 215 205 249
rect 239 215 255 249
rect 205 161 239 177
rect 121 127 205 161
rect 37 17 71 72
rect 205 56 239 72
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
flabel locali 213 215 247 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 29 215 63 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel pwell 178 60 212 94 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 178 400 212 434 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali 121 221 155 255 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
flabel metal1 0 -48 276 48 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 496 276 592 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
<< end >>
