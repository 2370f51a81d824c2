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
rect 89 47 119 177
rect 173 47 203 177
<< scpmoshvt >>
rect 89 297 119 497
rect 173 297 203 497
rect 257 297 287 497
rect 341 297 371 497
<< ndiff >>
rect 37 93 89 177
rect 37 59 45 93
rect 79 59 89 93
rect 37 47 89 59
rect 119 145 173 177
rect 119 75 129 145
rect 163 75 173 145
rect 119 47 173 75
rect 203 93 255 177
rect 203 59 213 93
rect 247 59 255 93
rect 203 47 255 59
<< pdiff >>
rect 37 485 89 497
rect 37 351 45 485
rect 79 351 89 485
rect 37 297 89 351
rect 119 297 173 497
rect 203 485 257 497
rect 203 351 213 485
rect 247 351 257 485
rect 203 297 257 351
rect 287 297 341 497
rect 371 485 423 497
rect 371 351 381 485
rect 415 351 423 485
rect 371 297 423 351
<< ndiffc >>
rect 45 59 79 93
rect 129 75 163 145
rect 213 59 247 93
<< pdiffc >>
rect 45 351 79 485
rect 213 351 247 485
rect 381 351 415 485
<< poly >>
rect 89 497 119 523
rect 173 497 203 523
rect 257 497 287 523
rect 341 497 371 523
rect 89 265 119 297
rect 173 265 203 297
rect 257 265 287 297
rect 341 265 371 297
rect 77 249 131 265
rect 77 215 87 249
rect 121 215 131 249
rect 77 199 131 215
rect 173 249 287 265
rect 173 215 213 249
rect 247 215 287 249
rect 173 199 287 215
rect 329 249 383 265
rect 329 215 339 249
rect 373 215 383 249
rect 329 199 383 215
rect 89 177 119 199
rect 173 177 203 199
rect 89 21 119 47
rect 173 21 203 47
<< polycont >>
rect 87 215 121 249
rect 213 215 247 249
rect 339 215 373 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 197 485 263 527
rect 17 351 45 485
rect 79 351 95 485
rect 197 351 213 485
rect 247 351 263 485
rect 365 351 381 485
rect 415 351 443 485
rect 17 161 51 351
rect 87 283 373 317
rect 87 249 121 283
rect 339 249 373 283
rect 87 199 121 215
rect 197 215 213 249
rect 247 215 263 249
rect 197 195 263 215
rect 339 199 373 215
rect 409 161 443 351
rect 17 145 443 161
rect 17 127 129 145
rect 29 59 45 93
rect 79 59 95 93
rect 163 127 443 145
rect 129 59 163 75
rect 197 59 213 93
rect 247 59 263 93
rect 29 17 95 59
rect 197 17 263 59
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
flabel locali 213 215 247 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 121 283 155 317 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel pwell 310 60 344 94 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 310 262 344 296 0 FreeSans 320 0 0 0 VPB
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
