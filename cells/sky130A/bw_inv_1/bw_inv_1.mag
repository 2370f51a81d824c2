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
rect 114 47 144 177
<< scpmoshvt >>
rect 114 297 144 497
<< ndiff >>
rect 54 161 114 177
rect 54 72 62 161
rect 96 72 114 161
rect 54 47 114 72
rect 144 161 204 177
rect 144 72 162 161
rect 196 72 204 161
rect 144 47 204 72
<< pdiff >>
rect 54 481 114 497
rect 54 313 62 481
rect 96 313 114 481
rect 54 297 114 313
rect 144 461 204 497
rect 144 313 162 461
rect 196 313 204 461
rect 144 297 204 313
<< ndiffc >>
rect 62 72 96 161
rect 162 72 196 161
<< pdiffc >>
rect 62 313 96 481
rect 162 313 196 461
<< poly >>
rect 114 497 144 523
rect 114 263 144 297
rect 40 249 144 263
rect 40 215 56 249
rect 90 215 144 249
rect 40 201 144 215
rect 114 177 144 201
rect 114 21 144 47
<< polycont >>
rect 56 215 90 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 62 481 96 527
rect 62 297 96 313
rect 162 461 196 492
rect 162 300 196 313
rect 24 215 56 249
rect 90 215 106 249
rect 162 200 248 300
rect 62 161 96 177
rect 62 17 96 72
rect 162 161 196 200
rect 162 56 196 72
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
flabel locali 40 215 74 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 204 226 238 260 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
flabel pwell 220 60 254 94 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 220 400 254 434 0 FreeSans 320 0 0 0 VPB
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
