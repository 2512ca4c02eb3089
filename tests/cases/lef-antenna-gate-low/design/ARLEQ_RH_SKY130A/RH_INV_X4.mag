magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 480 666
<< pwell >>
rect 0 0 480 289
<< ndiff >>
rect 27 56 421 204
<< pdiff >>
rect 27 386 421 610
<< nmos >>
rect 80 56 110 204
rect 166 56 196 204
rect 252 56 282 204
rect 338 56 368 204
<< pmoshvt >>
rect 80 386 110 610
rect 166 386 196 610
rect 252 386 282 610
rect 338 386 368 610
<< poly >>
rect 37 242 405 308
rect 80 30 110 636
rect 166 30 196 636
rect 252 30 282 636
rect 338 30 368 636
<< ndiffc >>
rect 35 68 69 192
rect 121 68 155 192
rect 207 68 241 192
rect 293 68 327 192
rect 379 68 413 192
<< pdiffc >>
rect 35 398 69 598
rect 121 398 155 598
rect 207 398 241 598
rect 293 398 327 598
rect 379 398 413 598
<< polycont >>
rect 47 258 81 292
rect 361 258 395 292
<< locali >>
rect 0 -17 480 17
rect 0 649 480 683
rect 31 242 81 308
rect 35 0 69 208
rect 35 382 69 666
rect 121 52 161 308
rect 121 242 161 614
rect 121 242 327 308
rect 207 0 241 208
rect 207 382 241 666
rect 293 52 327 308
rect 293 242 327 614
rect 361 242 449 308
rect 379 0 413 208
rect 379 382 413 666
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 415 -17 449 17
rect 415 649 449 683
<< metal1 >>
rect 0 -48 480 48
rect 0 618 480 714
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 432 259 432 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 480 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 240 144 240 144 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 240 477 240 477 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 480 714 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 144 111 144 111 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 480 666
string MASKHINTS_NSDM 0 0 480 318
string MASKHINTS_PSDM 0 318 480 666
<< end >>
