magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 672 666
<< pwell >>
rect 0 0 672 289
<< ndiff >>
rect 27 56 163 204
rect 217 56 611 204
<< pdiff >>
rect 27 346 163 610
rect 217 386 611 610
<< nmos >>
rect 80 56 110 204
rect 270 56 300 204
rect 356 56 386 204
rect 442 56 472 204
rect 528 56 558 204
<< pmoshvt >>
rect 80 346 110 610
rect 270 386 300 610
rect 356 386 386 610
rect 442 386 472 610
rect 528 386 558 610
<< poly >>
rect 37 242 110 308
rect 80 30 110 636
rect 152 242 558 308
rect 270 30 300 636
rect 356 30 386 636
rect 442 30 472 636
rect 528 30 558 636
<< ndiffc >>
rect 35 68 69 192
rect 121 68 155 192
rect 225 68 259 192
rect 311 68 345 192
rect 397 68 431 192
rect 483 68 517 192
rect 569 68 603 192
<< pdiffc >>
rect 35 358 69 598
rect 121 358 155 598
rect 225 398 259 598
rect 311 398 345 598
rect 397 398 431 598
rect 483 398 517 598
rect 569 398 603 598
<< polycont >>
rect 47 258 81 292
rect 162 258 196 292
<< locali >>
rect 0 -17 672 17
rect 0 649 672 683
rect 31 242 81 308
rect 35 0 69 208
rect 35 342 69 666
rect 121 52 155 308
rect 121 242 155 614
rect 121 242 196 308
rect 225 0 259 208
rect 225 382 259 666
rect 311 52 345 308
rect 311 242 345 614
rect 311 242 517 308
rect 397 0 431 208
rect 397 382 431 666
rect 483 52 517 308
rect 483 242 517 614
rect 569 0 603 208
rect 569 382 603 666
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
rect 607 -17 641 17
rect 607 649 641 683
<< metal1 >>
rect 0 -48 672 48
rect 0 618 672 714
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 672 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 336 144 336 144 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 336 477 336 477 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 672 714 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 336 259 336 259 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 672 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 672 666
string MASKHINTS_NSDM 0 0 672 318
string MASKHINTS_PSDM 0 318 672 666
<< end >>
