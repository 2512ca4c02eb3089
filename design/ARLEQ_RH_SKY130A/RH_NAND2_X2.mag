magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 960 666
<< pwell >>
rect 0 0 960 289
<< ndiff >>
rect 71 56 889 184
<< pdiff >>
rect 71 498 889 610
<< nmos >>
rect 129 56 159 184
rect 225 56 255 184
rect 321 56 351 184
rect 417 56 447 184
rect 513 56 543 184
rect 609 56 639 184
rect 705 56 735 184
rect 801 56 831 184
<< pmoshvt >>
rect 129 498 159 610
rect 225 498 255 610
rect 321 498 351 610
rect 417 498 447 610
rect 513 498 543 610
rect 609 498 639 610
rect 705 498 735 610
rect 801 498 831 610
<< poly >>
rect 111 212 177 266
rect 129 30 159 636
rect 129 224 159 254
rect 225 30 255 636
rect 225 200 351 230
rect 255 280 291 334
rect 255 292 291 322
rect 291 280 321 334
rect 291 280 357 334
rect 291 292 309 322
rect 291 292 321 322
rect 309 292 321 322
rect 309 292 351 322
rect 321 30 351 636
rect 399 212 465 266
rect 417 30 447 636
rect 417 200 543 230
rect 417 224 447 254
rect 513 30 543 636
rect 591 280 657 334
rect 609 30 639 636
rect 609 200 735 230
rect 609 292 639 322
rect 705 30 735 636
rect 783 212 849 266
rect 801 30 831 636
rect 801 224 831 254
<< ndiffc >>
rect 79 68 113 172
rect 271 68 305 172
rect 463 68 497 172
rect 655 68 689 172
rect 847 68 881 172
<< pdiffc >>
rect 79 510 113 598
rect 175 510 209 598
rect 271 510 305 598
rect 367 510 401 598
rect 463 510 497 598
rect 559 510 593 598
rect 655 510 689 598
rect 751 510 785 598
rect 847 510 881 598
<< polycont >>
rect 127 222 161 256
rect 307 290 341 324
rect 415 222 449 256
rect 607 290 641 324
rect 799 222 833 256
<< locali >>
rect 0 -17 960 17
rect 0 649 960 683
rect 79 0 113 188
rect 79 494 113 666
rect 111 222 177 256
rect 127 222 161 276
rect 127 222 449 256
rect 127 242 161 276
rect 175 494 209 614
rect 175 494 237 528
rect 203 426 237 526
rect 207 426 373 460
rect 223 222 257 276
rect 223 242 257 276
rect 271 52 305 188
rect 271 82 429 116
rect 271 494 305 666
rect 291 290 357 324
rect 305 82 319 128
rect 305 94 319 128
rect 307 290 641 324
rect 319 82 353 128
rect 319 94 353 128
rect 319 290 353 350
rect 319 316 353 350
rect 339 426 565 460
rect 339 428 373 528
rect 343 494 401 528
rect 367 494 401 614
rect 399 222 465 256
rect 415 222 833 256
rect 415 290 449 350
rect 415 316 449 350
rect 463 0 497 188
rect 463 494 497 666
rect 531 82 689 116
rect 531 426 757 460
rect 531 428 565 528
rect 535 494 593 528
rect 559 494 593 614
rect 591 290 657 324
rect 607 82 641 128
rect 607 94 641 128
rect 641 82 655 128
rect 641 94 655 128
rect 641 116 655 128
rect 641 128 655 154
rect 655 52 689 188
rect 655 154 725 188
rect 655 494 689 666
rect 691 290 725 460
rect 723 428 757 528
rect 727 494 785 528
rect 751 494 785 614
rect 783 222 849 256
rect 847 0 881 188
rect 847 494 881 666
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 395 82 429 116
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
rect 531 82 565 116
rect 607 -17 641 17
rect 607 649 641 683
rect 691 154 725 188
rect 691 290 725 324
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 895 -17 929 17
rect 895 649 929 683
<< metal1 >>
rect 0 -48 960 48
rect 0 618 960 714
rect 383 76 441 122
rect 398 85 562 113
rect 519 76 577 122
rect 679 148 737 194
rect 679 284 737 330
rect 694 157 722 321
<< labels >>
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 336 333 336 333 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 960 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 480 144 480 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 480 477 480 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 960 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 336 111 336 111 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 960 666
string MASKHINTS_NSDM 0 0 960 360
string MASKHINTS_PSDM 0 360 960 666
<< end >>
