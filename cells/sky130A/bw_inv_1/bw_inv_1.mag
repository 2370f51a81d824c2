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
rect 114 56 144 186
<< scpmoshvt >>
rect 114 312 144 512
<< ndiff >>
rect 54 170 114 186
rect 54 72 62 170
rect 96 72 114 170
rect 54 56 114 72
rect 144 170 204 186
rect 144 72 162 170
rect 196 72 204 170
rect 144 56 204 72
<< pdiff >>
rect 54 496 114 512
rect 54 328 62 496
rect 96 328 114 496
rect 54 312 114 328
rect 144 476 204 512
rect 144 328 162 476
rect 196 328 204 476
rect 144 312 204 328
<< ndiffc >>
rect 62 72 96 170
rect 162 72 196 170
<< pdiffc >>
rect 62 328 96 496
rect 162 328 196 476
<< poly >>
rect 114 512 144 538
rect 114 276 144 312
rect 40 260 144 276
rect 40 226 56 260
rect 90 226 144 260
rect 40 210 144 226
rect 114 186 144 210
rect 114 30 144 56
<< polycont >>
rect 56 226 90 260
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 62 496 96 527
rect 62 312 96 328
rect 162 476 196 492
rect 162 300 196 328
rect 24 260 106 268
rect 24 226 56 260
rect 90 226 106 260
rect 24 222 106 226
rect 162 200 248 300
rect 62 170 96 186
rect 62 17 96 72
rect 162 170 196 200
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
flabel locali 40 226 74 260 0 FreeSans 320 0 0 0 A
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
