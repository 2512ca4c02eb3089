magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 864 666
<< pwell >>
rect 0 0 864 289
<< ndiff >>
rect 71 56 601 140
rect 655 56 801 160
<< pdiff >>
rect 71 482 601 610
rect 655 442 801 610
<< nmos >>
rect 129 56 159 140
rect 225 56 255 140
rect 321 56 351 140
rect 417 56 447 140
rect 513 56 543 140
rect 713 56 743 160
<< pmoshvt >>
rect 129 482 159 610
rect 225 482 255 610
rect 321 482 351 610
rect 417 482 447 610
rect 513 482 543 610
rect 713 442 743 610
<< poly >>
rect 77 226 131 292
rect 89 244 159 274
rect 129 30 159 636
rect 129 274 159 280
rect 129 280 255 310
rect 225 30 255 636
rect 309 276 363 342
rect 321 30 351 636
rect 321 294 351 324
rect 405 192 459 258
rect 417 30 447 636
rect 417 210 447 240
rect 501 276 555 342
rect 513 30 543 636
rect 513 294 543 324
rect 681 288 735 354
rect 693 306 743 336
rect 713 30 743 636
<< ndiffc >>
rect 79 68 113 128
rect 175 68 209 128
rect 271 68 305 128
rect 367 68 401 128
rect 463 68 497 128
rect 559 68 593 128
rect 663 68 697 148
rect 759 68 793 148
<< pdiffc >>
rect 79 494 113 598
rect 175 494 209 598
rect 271 494 305 598
rect 367 494 401 598
rect 463 494 497 598
rect 559 494 593 598
rect 663 454 697 598
rect 759 454 793 598
<< polycont >>
rect 87 242 121 276
rect 319 292 353 326
rect 415 208 449 242
rect 511 292 545 326
rect 691 304 725 338
<< locali >>
rect 0 -17 864 17
rect 0 649 864 683
rect 31 242 65 276
rect 31 242 65 350
rect 31 242 121 276
rect 31 316 65 350
rect 65 242 87 276
rect 65 242 87 292
rect 65 276 87 292
rect 65 292 87 316
rect 79 52 113 144
rect 79 90 121 124
rect 79 478 113 614
rect 79 478 141 512
rect 87 226 121 292
rect 107 410 141 510
rect 111 410 497 444
rect 155 140 189 342
rect 155 310 205 344
rect 159 140 209 174
rect 175 52 209 144
rect 175 110 209 172
rect 175 310 209 376
rect 175 478 209 512
rect 175 478 209 614
rect 175 550 237 584
rect 223 208 449 242
rect 223 210 257 276
rect 223 242 257 276
rect 271 52 305 144
rect 271 478 305 614
rect 319 276 353 342
rect 319 292 545 326
rect 319 308 353 350
rect 319 316 353 350
rect 367 0 401 144
rect 367 478 401 666
rect 415 192 449 258
rect 415 208 641 242
rect 435 90 497 124
rect 463 52 497 144
rect 463 412 497 512
rect 463 478 497 614
rect 511 276 545 342
rect 511 308 545 350
rect 511 316 545 350
rect 531 550 593 584
rect 559 52 593 144
rect 559 110 593 172
rect 559 140 629 174
rect 559 384 609 418
rect 559 386 593 512
rect 559 478 593 614
rect 579 310 705 344
rect 579 312 613 418
rect 607 210 641 276
rect 607 242 641 276
rect 663 0 697 164
rect 663 438 697 666
rect 675 304 725 338
rect 675 306 709 344
rect 687 198 721 338
rect 691 288 725 354
rect 759 52 793 164
rect 759 94 833 128
rect 759 128 793 130
rect 759 130 793 472
rect 759 164 793 168
rect 759 168 833 202
rect 759 438 793 614
rect 793 94 799 128
rect 793 128 799 130
rect 793 164 799 168
rect 793 168 799 202
rect 799 94 833 128
rect 799 168 833 202
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 87 90 121 124
rect 127 -17 161 17
rect 127 649 161 683
rect 175 342 209 376
rect 175 478 209 512
rect 203 550 237 584
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 415 -17 449 17
rect 415 649 449 683
rect 435 90 469 124
rect 511 -17 545 17
rect 511 649 545 683
rect 531 550 565 584
rect 595 140 629 174
rect 607 -17 641 17
rect 607 649 641 683
rect 687 198 721 232
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
<< metal1 >>
rect 0 -48 864 48
rect 0 618 864 714
rect 75 84 133 130
rect 90 93 466 121
rect 163 336 221 382
rect 163 472 221 518
rect 178 345 206 509
rect 191 509 206 518
rect 191 518 206 544
rect 191 518 221 544
rect 191 544 249 590
rect 206 518 221 544
rect 206 544 221 553
rect 206 553 562 581
rect 423 84 481 130
rect 519 544 577 590
rect 583 134 641 180
rect 598 143 714 171
rect 681 171 714 186
rect 681 186 727 244
rect 690 143 718 229
<< labels >>
flabel locali s 336 333 336 333 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 240 259 240 259 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel metal1 s 0 -48 864 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 432 144 432 144 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 432 477 432 477 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 618 864 714 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 816 111 816 111 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 864 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 864 666
string MASKHINTS_NSDM 0 0 864 360
string MASKHINTS_PSDM 0 360 864 666
<< end >>
