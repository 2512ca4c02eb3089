magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 288 666
<< pwell >>
rect 0 0 288 289
<< ndiff >>
rect 109 56 245 204
<< pdiff >>
rect 109 386 245 610
<< nmos >>
rect 162 56 192 204
<< pmoshvt >>
rect 162 386 192 610
<< poly >>
rect 117 242 192 308
rect 162 30 192 636
<< ndiffc >>
rect 117 68 151 192
rect 203 68 237 192
<< pdiffc >>
rect 117 398 151 598
rect 203 398 237 598
<< polycont >>
rect 127 258 161 292
<< locali >>
rect 0 -17 288 17
rect 0 649 288 683
rect 31 242 161 308
rect 117 0 151 208
rect 117 382 151 666
rect 203 52 257 308
rect 203 242 257 308
rect 203 242 257 614
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
<< metal1 >>
rect 0 -48 288 48
rect 0 618 288 714
<< labels >>
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 288 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 144 144 144 144 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 144 477 144 477 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 288 714 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 240 111 240 111 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 288 666
string MASKHINTS_NSDM 0 0 288 318
string MASKHINTS_PSDM 0 318 288 666
<< end >>
