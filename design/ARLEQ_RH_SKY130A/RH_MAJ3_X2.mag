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
rect 117 288 171 354
rect 129 30 159 636
rect 129 156 255 186
rect 129 306 159 336
rect 225 30 255 636
rect 309 246 363 312
rect 321 30 351 636
rect 321 264 351 294
rect 405 288 459 354
rect 417 30 447 636
rect 417 306 447 336
rect 501 246 555 312
rect 513 30 543 636
rect 513 264 543 294
rect 681 288 735 354
rect 693 306 743 336
rect 713 30 743 636
rect 713 176 839 206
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
rect 127 304 161 338
rect 319 262 353 296
rect 415 304 449 338
rect 511 262 545 296
rect 691 304 725 338
<< locali >>
rect 0 -17 960 17
rect 0 649 960 683
rect 79 52 113 144
rect 79 110 141 144
rect 79 478 113 614
rect 79 478 141 512
rect 107 112 141 212
rect 107 410 141 510
rect 111 178 497 212
rect 111 410 369 444
rect 127 288 161 354
rect 127 304 161 350
rect 127 316 161 350
rect 127 316 257 350
rect 175 52 209 144
rect 175 82 237 116
rect 175 478 209 614
rect 175 530 237 564
rect 223 316 257 350
rect 271 52 305 144
rect 271 478 305 614
rect 319 246 353 312
rect 319 262 369 296
rect 335 250 369 294
rect 367 0 401 144
rect 367 478 401 666
rect 415 288 449 354
rect 415 304 449 350
rect 415 316 449 350
rect 415 320 449 424
rect 415 390 449 424
rect 435 464 497 498
rect 463 52 497 144
rect 463 110 497 210
rect 463 466 497 512
rect 463 478 497 614
rect 495 250 545 284
rect 511 246 545 312
rect 511 246 641 280
rect 511 252 545 296
rect 511 278 545 424
rect 511 390 545 424
rect 531 82 593 116
rect 531 530 593 564
rect 559 52 593 144
rect 559 110 593 200
rect 559 116 593 144
rect 559 144 593 168
rect 559 168 629 202
rect 559 458 609 492
rect 559 460 593 512
rect 559 478 593 614
rect 559 492 593 512
rect 559 512 593 530
rect 579 314 705 348
rect 579 316 613 492
rect 579 492 593 512
rect 579 512 593 530
rect 607 242 641 276
rect 607 242 641 278
rect 663 0 697 164
rect 663 438 697 666
rect 675 304 725 338
rect 675 306 709 348
rect 687 198 721 338
rect 691 288 725 354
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
rect 127 -17 161 17
rect 127 649 161 683
rect 203 82 237 116
rect 203 530 237 564
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 335 250 369 284
rect 335 410 369 444
rect 415 -17 449 17
rect 415 649 449 683
rect 435 464 469 498
rect 495 250 529 284
rect 511 -17 545 17
rect 511 649 545 683
rect 531 82 565 116
rect 531 530 565 564
rect 595 168 629 202
rect 607 -17 641 17
rect 607 649 641 683
rect 687 198 721 232
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 895 -17 929 17
rect 895 649 929 683
<< metal1 >>
rect 0 -48 960 48
rect 0 618 960 714
rect 191 76 249 122
rect 191 524 249 570
rect 206 85 562 113
rect 206 533 562 561
rect 329 238 375 296
rect 329 398 375 456
rect 338 253 526 281
rect 338 413 366 495
rect 342 456 375 467
rect 342 467 466 495
rect 423 458 481 504
rect 489 238 535 296
rect 519 76 577 122
rect 519 524 577 570
rect 583 162 641 208
rect 598 171 714 199
rect 681 186 727 244
rect 690 171 718 229
<< labels >>
flabel locali s 528 407 528 407 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 144 333 144 333 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 432 333 432 333 0 FreeSans 200 0 0 0 C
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
