magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 192 666
<< pwell >>
rect 0 0 192 289
<< ndiff >>
rect 27 56 163 204
<< pdiff >>
rect 27 386 163 610
<< nmos >>
rect 80 56 110 204
<< pmoshvt >>
rect 80 386 110 610
<< poly >>
rect 37 242 110 308
rect 80 30 110 636
<< ndiffc >>
rect 35 68 69 192
rect 121 68 155 192
<< pdiffc >>
rect 35 398 69 598
rect 121 398 155 598
<< polycont >>
rect 47 258 81 292
<< locali >>
rect 0 -17 192 17
rect 0 649 192 683
rect 31 242 81 308
rect 35 0 69 208
rect 35 382 69 666
rect 121 52 155 308
rect 121 242 155 614
rect 121 242 161 308
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
<< metal1 >>
rect 0 -48 192 48
rect 0 618 192 714
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 192 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 96 144 96 144 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 96 477 96 477 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 192 714 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 192 666
string MASKHINTS_NSDM 0 0 192 318
string MASKHINTS_PSDM 0 318 192 666
<< end >>
