magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 576 666
<< pwell >>
rect 0 0 576 289
<< ndiff >>
rect 101 56 237 166
rect 291 56 513 204
<< pdiff >>
rect 101 410 237 610
rect 291 386 513 610
<< nmos >>
rect 154 56 184 166
rect 344 56 374 204
rect 430 56 460 204
<< pmoshvt >>
rect 154 410 184 610
rect 344 386 374 610
rect 430 386 460 610
<< poly >>
rect 117 242 184 308
rect 154 30 184 636
rect 226 242 460 308
rect 344 30 374 636
rect 430 30 460 636
<< ndiffc >>
rect 109 68 143 154
rect 195 68 229 154
rect 299 68 333 192
rect 385 68 419 192
rect 471 68 505 192
<< pdiffc >>
rect 109 422 143 598
rect 195 422 229 598
rect 299 398 333 598
rect 385 398 419 598
rect 471 398 505 598
<< polycont >>
rect 127 258 161 292
rect 236 258 270 292
<< locali >>
rect 0 -17 576 17
rect 0 649 576 683
rect 31 242 161 308
rect 109 0 143 170
rect 109 406 143 666
rect 195 52 229 308
rect 195 242 229 614
rect 195 242 270 308
rect 299 0 333 208
rect 299 382 333 666
rect 385 52 419 308
rect 385 242 419 614
rect 385 242 545 308
rect 471 0 505 208
rect 471 382 505 666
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
rect 511 -17 545 17
rect 511 649 545 683
<< metal1 >>
rect 0 -48 576 48
rect 0 618 576 714
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 576 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 288 144 288 144 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 288 477 288 477 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 576 714 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 432 259 432 259 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 576 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 576 666
string MASKHINTS_NSDM 0 0 576 360
string MASKHINTS_PSDM 0 360 576 666
<< end >>
