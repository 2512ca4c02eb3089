magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 576 666
<< pwell >>
rect 0 0 576 289
<< ndiff >>
rect 71 56 505 184
<< pdiff >>
rect 71 498 505 610
<< nmos >>
rect 129 56 159 184
rect 225 56 255 184
rect 321 56 351 184
rect 417 56 447 184
<< pmoshvt >>
rect 129 498 159 610
rect 225 498 255 610
rect 321 498 351 610
rect 417 498 447 610
<< poly >>
rect 111 212 177 266
rect 129 30 159 636
rect 129 224 159 254
rect 225 30 255 636
rect 225 200 351 230
rect 255 294 291 348
rect 255 306 291 336
rect 291 294 321 348
rect 291 294 357 348
rect 291 306 309 336
rect 291 306 321 336
rect 309 306 321 336
rect 309 306 351 336
rect 321 30 351 636
rect 399 212 465 266
rect 417 30 447 636
rect 417 224 447 254
<< ndiffc >>
rect 79 68 113 172
rect 271 68 305 172
rect 463 68 497 172
<< pdiffc >>
rect 79 510 113 598
rect 175 510 209 598
rect 271 510 305 598
rect 367 510 401 598
rect 463 510 497 598
<< polycont >>
rect 127 222 161 256
rect 307 304 341 338
rect 415 222 449 256
<< locali >>
rect 0 -17 576 17
rect 0 649 576 683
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
rect 223 310 321 344
rect 223 312 257 350
rect 223 316 257 350
rect 271 52 305 188
rect 271 154 429 188
rect 271 494 305 666
rect 291 304 341 338
rect 291 304 357 338
rect 291 306 325 344
rect 319 304 353 350
rect 319 316 353 350
rect 319 390 353 424
rect 319 390 373 424
rect 319 424 353 426
rect 319 424 373 426
rect 339 384 373 460
rect 339 424 353 426
rect 339 424 353 428
rect 339 424 373 426
rect 339 424 373 428
rect 339 426 353 428
rect 339 426 373 428
rect 339 428 373 528
rect 343 384 421 418
rect 343 418 353 424
rect 343 418 353 426
rect 343 418 373 424
rect 343 418 373 426
rect 343 418 373 428
rect 343 424 353 426
rect 343 424 353 428
rect 343 424 373 426
rect 343 424 373 428
rect 343 426 353 428
rect 343 426 373 428
rect 343 494 401 528
rect 353 390 373 406
rect 353 390 373 416
rect 353 390 373 418
rect 353 406 373 416
rect 353 406 373 418
rect 353 406 373 424
rect 353 406 373 426
rect 353 406 373 428
rect 353 416 373 418
rect 353 416 373 424
rect 353 416 373 426
rect 353 416 373 428
rect 353 418 373 424
rect 353 418 373 426
rect 353 418 373 428
rect 353 424 373 426
rect 353 424 373 428
rect 353 426 373 428
rect 367 494 401 614
rect 373 384 387 406
rect 373 384 387 416
rect 373 384 387 418
rect 373 384 391 406
rect 373 386 387 406
rect 373 386 387 416
rect 373 386 387 418
rect 373 386 391 406
rect 373 390 387 406
rect 373 390 387 416
rect 373 390 387 418
rect 373 390 391 406
rect 373 406 387 416
rect 373 406 387 418
rect 373 406 387 424
rect 373 406 387 426
rect 373 406 387 428
rect 373 406 391 416
rect 373 406 391 418
rect 373 406 391 424
rect 373 406 391 426
rect 373 406 391 428
rect 373 416 387 418
rect 373 416 387 424
rect 373 416 387 426
rect 373 416 387 428
rect 373 416 391 418
rect 373 416 391 424
rect 373 416 391 426
rect 373 416 391 428
rect 373 418 387 424
rect 373 418 387 426
rect 373 418 387 428
rect 373 418 391 424
rect 373 418 391 426
rect 373 418 391 428
rect 373 424 387 426
rect 373 424 387 428
rect 373 424 391 426
rect 373 424 391 428
rect 387 372 421 416
rect 387 384 391 406
rect 387 384 449 418
rect 387 386 391 406
rect 387 386 415 406
rect 387 386 415 416
rect 387 386 415 418
rect 387 390 391 406
rect 387 390 415 406
rect 387 390 415 416
rect 387 390 415 418
rect 387 406 391 416
rect 387 406 391 418
rect 387 406 391 424
rect 387 406 415 416
rect 387 406 415 418
rect 387 406 415 424
rect 387 416 391 418
rect 387 416 391 424
rect 387 416 415 418
rect 387 416 415 424
rect 387 418 391 424
rect 387 418 415 424
rect 391 290 425 406
rect 391 386 415 406
rect 391 390 415 406
rect 391 406 415 416
rect 391 406 415 418
rect 391 406 415 424
rect 391 416 415 418
rect 391 416 415 424
rect 391 418 415 424
rect 395 290 433 324
rect 399 222 465 256
rect 415 386 449 424
rect 415 390 449 424
rect 463 0 497 188
rect 463 494 497 666
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 395 154 429 188
rect 399 290 433 324
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
<< metal1 >>
rect 0 -48 576 48
rect 0 618 576 714
rect 383 148 441 194
rect 393 278 439 336
rect 398 157 426 185
rect 402 157 430 321
<< labels >>
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 240 333 240 333 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 0 -48 576 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 288 144 288 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 288 477 288 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 576 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 336 407 336 407 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 576 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 576 666
string MASKHINTS_NSDM 0 0 576 360
string MASKHINTS_PSDM 0 360 576 666
<< end >>
