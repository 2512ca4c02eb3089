magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 768 666
<< pwell >>
rect 0 0 768 289
<< ndiff >>
rect 101 56 237 204
rect 291 56 685 204
<< pdiff >>
rect 101 386 237 610
rect 291 386 685 610
<< nmos >>
rect 154 56 184 204
rect 344 56 374 204
rect 430 56 460 204
rect 516 56 546 204
rect 602 56 632 204
<< pmoshvt >>
rect 154 386 184 610
rect 344 386 374 610
rect 430 386 460 610
rect 516 386 546 610
rect 602 386 632 610
<< poly >>
rect 117 242 184 308
rect 154 30 184 636
rect 226 242 632 308
rect 344 30 374 636
rect 430 30 460 636
rect 516 30 546 636
rect 602 30 632 636
<< ndiffc >>
rect 109 68 143 192
rect 195 68 229 192
rect 299 68 333 192
rect 385 68 419 192
rect 471 68 505 192
rect 557 68 591 192
rect 643 68 677 192
<< pdiffc >>
rect 109 398 143 598
rect 195 398 229 598
rect 299 398 333 598
rect 385 398 419 598
rect 471 398 505 598
rect 557 398 591 598
rect 643 398 677 598
<< polycont >>
rect 127 258 161 292
rect 236 258 270 292
<< locali >>
rect 0 -17 768 17
rect 0 649 768 683
rect 31 242 161 308
rect 109 0 143 208
rect 109 382 143 666
rect 195 52 229 308
rect 195 242 229 614
rect 195 242 270 308
rect 299 0 333 208
rect 299 382 333 666
rect 385 52 419 308
rect 385 242 419 614
rect 385 242 591 308
rect 471 0 505 208
rect 471 382 505 666
rect 557 52 591 308
rect 557 242 591 614
rect 643 0 677 208
rect 643 382 677 666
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
rect 703 -17 737 17
rect 703 649 737 683
<< metal1 >>
rect 0 -48 768 48
rect 0 618 768 714
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 768 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 384 144 384 144 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 384 477 384 477 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 768 714 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 432 259 432 259 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 768 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 768 666
string MASKHINTS_NSDM 0 0 768 360
string MASKHINTS_PSDM 0 360 768 666
<< end >>
