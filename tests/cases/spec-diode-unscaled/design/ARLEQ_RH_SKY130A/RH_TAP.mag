magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 192 666
<< pwell >>
rect 0 0 192 289
<< psubdiff >>
rect 27 101 165 201
<< nsubdiff >>
rect 36 461 156 565
<< psubdiffcont >>
rect 35 125 157 177
<< nsubdiffcont >>
rect 44 485 148 541
<< locali >>
rect 0 -17 192 17
rect 0 649 192 683
rect 35 0 157 193
rect 44 469 148 666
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
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE WELLTAP
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 192 666
string MASKHINTS_NSDM 0 0 192 76 0 436 192 590
string MASKHINTS_PSDM 0 76 192 436 0 590 192 666
<< end >>
