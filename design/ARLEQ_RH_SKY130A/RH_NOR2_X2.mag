magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 960 666
<< pwell >>
rect 0 0 960 289
<< ndiff >>
rect 71 56 889 140
<< pdiff >>
rect 71 386 889 610
<< nmos >>
rect 129 56 159 140
rect 225 56 255 140
rect 321 56 351 140
rect 417 56 447 140
rect 513 56 543 140
rect 609 56 639 140
rect 705 56 735 140
rect 801 56 831 140
<< pmoshvt >>
rect 129 386 159 610
rect 225 386 255 610
rect 321 386 351 610
rect 417 386 447 610
rect 513 386 543 610
rect 609 386 639 610
rect 705 386 735 610
rect 801 386 831 610
<< poly >>
rect 111 168 177 222
rect 129 30 159 636
rect 129 180 159 210
rect 225 30 255 636
rect 225 156 351 186
rect 303 264 369 318
rect 321 30 351 636
rect 321 276 351 306
rect 399 168 465 222
rect 417 30 447 636
rect 417 156 543 186
rect 417 180 447 210
rect 513 30 543 636
rect 597 258 651 324
rect 609 30 639 636
rect 609 156 735 186
rect 609 276 639 306
rect 705 30 735 636
rect 783 168 849 222
rect 801 30 831 636
rect 801 180 831 210
<< ndiffc >>
rect 79 68 113 128
rect 175 68 209 128
rect 271 68 305 128
rect 367 68 401 128
rect 463 68 497 128
rect 559 68 593 128
rect 655 68 689 128
rect 751 68 785 128
rect 847 68 881 128
<< pdiffc >>
rect 79 398 113 598
rect 271 398 305 598
rect 463 398 497 598
rect 655 398 689 598
rect 847 398 881 598
<< polycont >>
rect 127 178 161 212
rect 319 274 353 308
rect 415 178 449 212
rect 607 274 641 308
rect 799 178 833 212
<< locali >>
rect 0 -17 960 17
rect 0 649 960 683
rect 31 242 65 276
rect 31 242 65 342
rect 31 310 321 344
rect 79 0 113 144
rect 79 382 113 666
rect 111 178 177 212
rect 127 178 161 276
rect 127 178 449 212
rect 127 212 161 242
rect 127 242 161 276
rect 175 52 209 144
rect 175 82 237 116
rect 223 178 257 276
rect 223 212 257 242
rect 223 242 257 276
rect 223 390 257 424
rect 223 390 305 424
rect 257 390 271 416
rect 257 390 271 424
rect 271 0 305 144
rect 271 382 305 614
rect 271 382 429 416
rect 291 274 337 308
rect 291 276 325 344
rect 291 308 321 310
rect 303 274 369 308
rect 303 308 321 310
rect 305 382 319 424
rect 305 390 319 424
rect 319 274 641 308
rect 319 308 321 310
rect 319 382 353 424
rect 319 390 353 424
rect 339 82 401 116
rect 367 52 401 144
rect 399 178 465 212
rect 415 178 833 212
rect 463 0 497 144
rect 463 382 497 666
rect 531 82 593 116
rect 531 382 689 416
rect 559 52 593 144
rect 607 258 641 324
rect 607 258 929 292
rect 655 0 689 144
rect 655 358 705 392
rect 655 360 689 416
rect 655 382 689 614
rect 675 326 709 392
rect 723 82 785 116
rect 751 52 785 144
rect 783 178 849 212
rect 847 0 881 144
rect 847 382 881 666
rect 895 242 929 276
rect 895 242 929 290
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 203 82 237 116
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 339 82 373 116
rect 395 382 429 416
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
rect 531 82 565 116
rect 531 382 565 416
rect 607 -17 641 17
rect 607 649 641 683
rect 675 326 709 360
rect 703 -17 737 17
rect 703 649 737 683
rect 723 82 757 116
rect 799 -17 833 17
rect 799 649 833 683
rect 895 -17 929 17
rect 895 649 929 683
<< metal1 >>
rect 0 -48 960 48
rect 0 618 960 714
rect 191 76 249 122
rect 206 85 370 113
rect 327 76 385 122
rect 342 85 562 113
rect 383 376 441 422
rect 398 385 562 413
rect 519 76 577 122
rect 519 376 577 422
rect 534 85 754 113
rect 663 320 721 366
rect 678 85 706 357
rect 706 85 711 122
rect 711 76 769 122
<< labels >>
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 960 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 480 144 480 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 480 477 480 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 960 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 240 407 240 407 0 FreeSans 200 0 0 0 Y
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
