magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 576 666
<< pwell >>
rect 0 0 576 289
<< ndiff >>
rect 71 56 505 140
<< pdiff >>
rect 71 386 505 610
<< nmos >>
rect 129 56 159 140
rect 225 56 255 140
rect 321 56 351 140
rect 417 56 447 140
<< pmoshvt >>
rect 129 386 159 610
rect 225 386 255 610
rect 321 386 351 610
rect 417 386 447 610
<< poly >>
rect 111 168 177 222
rect 129 30 159 636
rect 129 180 159 210
rect 225 30 255 636
rect 225 156 351 186
rect 303 294 369 348
rect 321 30 351 636
rect 321 306 351 336
rect 399 168 465 222
rect 417 30 447 636
rect 417 180 447 210
<< ndiffc >>
rect 79 68 113 128
rect 175 68 209 128
rect 271 68 305 128
rect 367 68 401 128
rect 463 68 497 128
<< pdiffc >>
rect 79 398 113 598
rect 271 398 305 598
rect 463 398 497 598
<< polycont >>
rect 127 178 161 212
rect 319 304 353 338
rect 415 178 449 212
<< locali >>
rect 0 -17 576 17
rect 0 649 576 683
rect 31 242 65 276
rect 31 242 65 342
rect 31 310 321 344
rect 79 0 113 144
rect 79 382 113 666
rect 111 178 177 212
rect 127 178 161 276
rect 127 178 449 212
rect 127 212 161 242
rect 127 242 161 276
rect 175 52 209 144
rect 175 82 237 116
rect 223 178 257 276
rect 223 212 257 242
rect 223 242 257 276
rect 223 390 257 424
rect 223 390 305 424
rect 223 464 257 498
rect 223 464 305 498
rect 257 390 271 412
rect 257 390 271 416
rect 257 390 271 424
rect 257 464 271 498
rect 271 0 305 144
rect 271 378 329 412
rect 271 380 305 416
rect 271 382 305 614
rect 291 304 353 338
rect 291 306 325 344
rect 303 304 369 338
rect 321 310 325 338
rect 321 310 335 338
rect 325 306 335 338
rect 325 310 335 338
rect 335 304 545 338
rect 339 82 401 116
rect 367 52 401 144
rect 399 178 465 212
rect 463 0 497 144
rect 463 382 497 666
rect 511 242 545 276
rect 511 242 545 336
rect 511 276 545 304
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 203 82 237 116
rect 223 -17 257 17
rect 223 649 257 683
rect 295 378 329 412
rect 319 -17 353 17
rect 319 649 353 683
rect 339 82 373 116
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
<< metal1 >>
rect 0 -48 576 48
rect 0 618 576 714
rect 191 76 249 122
rect 206 85 370 113
rect 283 372 341 418
rect 298 85 326 409
rect 326 85 327 122
rect 327 76 385 122
<< labels >>
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 576 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 288 144 288 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 288 477 288 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 576 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 240 407 240 407 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 576 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 576 666
string MASKHINTS_NSDM 0 0 576 360
string MASKHINTS_PSDM 0 360 576 666
<< end >>
