magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 768 666
<< pwell >>
rect 0 0 768 289
<< locali >>
rect 0 -17 768 17
rect 0 649 768 683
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
flabel metal1 s 0 -48 768 48 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 384 144 384 144 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 384 477 384 477 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 0 618 768 714 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 768 666
string LEFclass CORE SPACER
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 768 666
string MASKHINTS_NSDM 0 0 768 360
string MASKHINTS_PSDM 0 360 768 666
<< end >>
