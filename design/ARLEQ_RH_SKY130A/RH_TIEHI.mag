magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 192 666
<< pwell >>
rect 0 0 192 289
<< ndiff >>
rect 27 56 163 140
<< pdiff >>
rect 27 442 163 610
<< nmos >>
rect 80 56 110 140
<< pmoshvt >>
rect 80 442 110 610
<< poly >>
rect 80 30 110 636
rect 80 242 134 308
<< ndiffc >>
rect 35 68 69 128
rect 121 68 155 128
<< pdiffc >>
rect 35 454 69 598
rect 121 454 155 598
<< polycont >>
rect 90 258 124 292
<< locali >>
rect 0 -17 192 17
rect 0 649 192 683
rect 35 0 69 144
rect 35 438 69 666
rect 90 242 155 308
rect 121 52 155 308
rect 121 438 161 614
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
<< metal1 >>
rect 0 -48 192 48
rect 0 618 192 714
<< labels >>
flabel metal1 s 0 -48 192 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 96 144 96 144 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 96 477 96 477 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 618 192 714 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
flabel locali s 144 481 144 481 0 FreeSans 200 0 0 0 HI
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 192 666
string MASKHINTS_NSDM 0 0 192 360
string MASKHINTS_PSDM 0 360 192 666
<< end >>
