magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 576 666
<< pwell >>
rect 0 0 576 289
<< ndiff >>
rect 71 56 505 184
<< pdiff >>
rect 71 498 505 610
<< nmos >>
rect 129 56 159 184
rect 225 56 255 184
rect 321 56 351 184
rect 417 56 447 184
<< pmoshvt >>
rect 129 498 159 610
rect 225 498 255 610
rect 321 498 351 610
rect 417 498 447 610
<< poly >>
rect 117 288 171 354
rect 129 30 159 636
rect 129 306 159 336
rect 213 226 267 292
rect 225 30 255 636
rect 225 200 351 230
rect 225 230 255 244
rect 225 244 255 274
rect 321 30 351 636
rect 405 288 459 354
rect 417 30 447 636
rect 417 306 447 336
<< ndiffc >>
rect 79 68 113 172
rect 271 68 305 172
rect 463 68 497 172
<< pdiffc >>
rect 79 510 113 598
rect 175 510 209 598
rect 271 510 305 598
rect 367 510 401 598
rect 463 510 497 598
<< polycont >>
rect 127 304 161 338
rect 223 242 257 276
rect 415 304 449 338
<< locali >>
rect 0 -17 576 17
rect 0 649 576 683
rect 31 316 65 350
rect 31 316 93 350
rect 31 388 93 422
rect 31 390 65 424
rect 59 222 93 420
rect 59 388 117 422
rect 65 390 87 424
rect 65 394 87 424
rect 79 0 113 188
rect 79 494 113 666
rect 87 388 121 426
rect 87 394 233 428
rect 127 288 161 354
rect 127 304 189 338
rect 147 168 189 202
rect 155 158 189 200
rect 155 306 189 360
rect 159 158 305 192
rect 159 326 449 360
rect 175 494 209 614
rect 175 494 237 528
rect 203 394 237 460
rect 203 426 237 526
rect 207 426 373 460
rect 223 226 257 292
rect 223 242 257 276
rect 223 242 353 276
rect 271 52 305 188
rect 271 154 305 190
rect 271 494 305 666
rect 319 242 353 276
rect 339 428 373 528
rect 343 494 401 528
rect 367 494 401 614
rect 415 288 449 354
rect 415 304 449 358
rect 463 0 497 188
rect 463 494 497 666
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 59 222 93 256
rect 127 -17 161 17
rect 127 649 161 683
rect 147 168 181 202
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
<< metal1 >>
rect 0 -48 576 48
rect 0 618 576 714
rect 47 216 105 262
rect 62 171 90 253
rect 66 171 178 199
rect 66 199 105 216
rect 135 162 193 208
<< labels >>
flabel locali s 144 333 144 333 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 240 259 240 259 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 576 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 288 144 288 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 288 477 288 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 576 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 48 333 48 333 0 FreeSans 200 0 0 0 Y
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
