magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 960 666
<< pwell >>
rect 0 0 960 289
<< ndiff >>
rect 71 56 601 140
rect 655 56 897 160
<< pdiff >>
rect 71 482 601 610
rect 655 442 897 610
<< nmos >>
rect 129 56 159 140
rect 225 56 255 140
rect 321 56 351 140
rect 417 56 447 140
rect 513 56 543 140
rect 713 56 743 160
rect 809 56 839 160
<< pmoshvt >>
rect 129 482 159 610
rect 225 482 255 610
rect 321 482 351 610
rect 417 482 447 610
rect 513 482 543 610
rect 713 442 743 610
rect 809 442 839 610
<< poly >>
rect 117 226 171 292
rect 129 30 159 636
rect 129 156 255 186
rect 129 186 159 226
rect 129 186 171 226
rect 129 226 159 244
rect 129 244 159 274
rect 225 30 255 636
rect 309 288 363 354
rect 321 30 351 636
rect 321 306 351 336
rect 405 226 459 292
rect 417 30 447 636
rect 417 244 447 274
rect 501 288 555 354
rect 513 30 543 636
rect 513 306 543 336
rect 681 198 735 264
rect 693 216 743 246
rect 713 30 743 636
rect 713 176 839 206
rect 713 206 743 216
rect 809 30 839 636
<< ndiffc >>
rect 79 68 113 128
rect 175 68 209 128
rect 271 68 305 128
rect 367 68 401 128
rect 463 68 497 128
rect 559 68 593 128
rect 663 68 697 148
rect 759 68 793 148
rect 855 68 889 148
<< pdiffc >>
rect 79 494 113 598
rect 175 494 209 598
rect 271 494 305 598
rect 367 494 401 598
rect 463 494 497 598
rect 559 494 593 598
rect 663 454 697 598
rect 759 454 793 598
rect 855 454 889 598
<< polycont >>
rect 127 242 161 276
rect 319 304 353 338
rect 415 242 449 276
rect 511 304 545 338
rect 691 214 725 248
<< locali >>
rect 0 -17 960 17
rect 0 649 960 683
rect 47 178 93 212
rect 59 180 93 360
rect 63 326 209 360
rect 79 52 113 144
rect 79 82 141 116
rect 79 478 113 614
rect 79 478 141 512
rect 127 226 161 292
rect 127 242 161 276
rect 127 242 257 276
rect 175 52 209 144
rect 175 110 209 190
rect 175 144 209 158
rect 175 158 225 192
rect 175 328 209 512
rect 175 478 209 614
rect 195 144 209 158
rect 195 144 209 168
rect 195 158 209 168
rect 195 158 229 200
rect 195 168 237 202
rect 223 242 257 276
rect 271 52 305 144
rect 271 478 305 614
rect 319 288 353 354
rect 319 304 381 338
rect 347 306 381 418
rect 351 338 353 354
rect 351 354 353 384
rect 351 384 545 418
rect 367 0 401 144
rect 367 478 401 666
rect 415 226 449 292
rect 415 242 449 276
rect 415 258 449 350
rect 415 276 449 292
rect 415 292 449 316
rect 415 316 449 350
rect 435 82 497 116
rect 435 478 497 512
rect 463 52 497 144
rect 463 478 497 614
rect 495 178 593 212
rect 511 288 545 354
rect 511 304 545 416
rect 511 354 545 384
rect 559 52 593 144
rect 559 110 593 246
rect 559 212 593 214
rect 559 214 725 248
rect 559 452 609 486
rect 559 454 593 512
rect 559 478 593 614
rect 579 212 593 214
rect 579 214 613 486
rect 663 0 697 164
rect 663 438 697 666
rect 691 198 725 264
rect 759 52 793 164
rect 759 130 793 472
rect 759 242 833 276
rect 759 316 833 350
rect 759 438 793 614
rect 793 242 799 276
rect 793 316 799 350
rect 799 242 833 276
rect 799 316 833 350
rect 855 0 889 164
rect 855 438 889 666
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 47 178 81 212
rect 107 82 141 116
rect 107 478 141 512
rect 127 -17 161 17
rect 127 649 161 683
rect 203 168 237 202
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 415 -17 449 17
rect 415 649 449 683
rect 435 82 469 116
rect 435 478 469 512
rect 495 178 529 212
rect 511 -17 545 17
rect 511 649 545 683
rect 607 -17 641 17
rect 607 649 641 683
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 895 -17 929 17
rect 895 649 929 683
<< metal1 >>
rect 0 -48 960 48
rect 0 618 960 714
rect 41 166 87 224
rect 50 181 86 209
rect 58 179 230 207
rect 95 76 153 122
rect 95 472 153 518
rect 110 85 466 113
rect 110 481 466 509
rect 191 162 249 208
rect 206 171 234 207
rect 206 171 522 199
rect 423 76 481 122
rect 423 472 481 518
rect 489 166 535 224
rect 498 171 526 209
<< labels >>
flabel locali s 336 333 336 333 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 432 259 432 259 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel metal1 s 0 -48 960 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 480 144 480 144 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 480 477 480 477 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 618 960 714 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 816 259 816 259 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 960 666
string MASKHINTS_NSDM 0 0 960 360
string MASKHINTS_PSDM 0 360 960 666
<< end >>
