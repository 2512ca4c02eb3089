magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 192 666
<< pwell >>
rect 0 0 192 289
<< ndiode >>
rect 27 56 165 221
<< ndiodec >>
rect 35 68 157 209
<< locali >>
rect 0 -17 192 17
rect 0 649 192 683
rect 31 52 161 615
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
<< metal1 >>
rect 0 -48 192 48
rect 0 618 192 714
<< labels >>
flabel locali s 48 111 48 111 0 FreeSans 200 0 0 0 DIODE
port 1 nsew signal input
flabel metal1 s 0 -48 192 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 96 144 96 144 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 96 477 96 477 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 618 192 714 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE ANTENNACELL
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 192 666
string MASKHINTS_NSDM 0 0 192 360
string MASKHINTS_PSDM 0 360 192 666
<< end >>
