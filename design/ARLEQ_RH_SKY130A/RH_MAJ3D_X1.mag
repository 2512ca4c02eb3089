magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 1728 666
<< pwell >>
rect 0 0 1728 289
<< ndiff >>
rect 71 56 217 160
rect 359 56 889 140
rect 943 56 1665 140
<< pdiff >>
rect 71 442 217 610
rect 359 482 889 610
rect 943 482 1665 610
<< nmos >>
rect 129 56 159 160
rect 417 56 447 140
rect 513 56 543 140
rect 609 56 639 140
rect 705 56 735 140
rect 801 56 831 140
rect 1001 56 1031 140
rect 1097 56 1127 140
rect 1193 56 1223 140
rect 1289 56 1319 140
rect 1385 56 1415 140
rect 1481 56 1511 140
rect 1577 56 1607 140
<< pmoshvt >>
rect 129 442 159 610
rect 417 482 447 610
rect 513 482 543 610
rect 609 482 639 610
rect 705 482 735 610
rect 801 482 831 610
rect 1001 482 1031 610
rect 1097 482 1127 610
rect 1193 482 1223 610
rect 1289 482 1319 610
rect 1385 482 1415 610
rect 1481 482 1511 610
rect 1577 482 1607 610
<< poly >>
rect 111 188 177 242
rect 129 30 159 636
rect 129 200 159 230
rect 405 220 459 286
rect 405 286 459 288
rect 405 288 459 354
rect 417 30 447 636
rect 417 238 447 268
rect 417 268 447 286
rect 417 268 447 288
rect 417 268 447 306
rect 417 286 447 288
rect 417 286 447 306
rect 417 288 447 306
rect 417 306 447 336
rect 513 30 543 636
rect 513 208 639 238
rect 597 288 651 354
rect 609 30 639 636
rect 609 306 639 336
rect 693 220 747 286
rect 693 286 747 288
rect 693 288 747 354
rect 705 30 735 636
rect 705 238 735 268
rect 705 268 735 286
rect 705 268 735 288
rect 705 268 735 306
rect 705 286 735 288
rect 705 286 735 306
rect 705 288 735 306
rect 705 306 735 336
rect 801 30 831 636
rect 801 298 947 328
rect 905 280 959 346
rect 947 168 1013 222
rect 965 180 995 236
rect 965 208 1031 238
rect 995 180 1001 236
rect 1001 30 1031 636
rect 1073 280 1127 346
rect 1077 212 1131 278
rect 1077 278 1127 280
rect 1085 278 1127 280
rect 1085 278 1127 298
rect 1085 280 1127 298
rect 1085 298 1127 328
rect 1089 230 1127 260
rect 1089 260 1127 278
rect 1089 260 1127 280
rect 1089 260 1127 298
rect 1089 278 1127 280
rect 1089 278 1127 298
rect 1089 280 1127 298
rect 1097 30 1127 636
rect 1173 288 1227 354
rect 1185 306 1223 336
rect 1193 30 1223 636
rect 1277 288 1331 354
rect 1289 30 1319 636
rect 1289 172 1415 202
rect 1289 306 1319 336
rect 1385 30 1415 636
rect 1469 288 1523 354
rect 1481 30 1511 636
rect 1481 306 1511 336
rect 1565 224 1619 290
rect 1577 30 1607 636
rect 1577 242 1607 272
<< ndiffc >>
rect 79 68 113 148
rect 175 68 209 148
rect 367 68 401 128
rect 463 68 497 128
rect 559 68 593 128
rect 655 68 689 128
rect 751 68 785 128
rect 847 68 881 128
rect 951 68 985 128
rect 1047 68 1081 128
rect 1335 68 1369 128
rect 1431 68 1465 128
rect 1527 68 1561 128
rect 1623 68 1657 128
<< pdiffc >>
rect 79 454 113 598
rect 175 454 209 598
rect 367 494 401 598
rect 463 494 497 598
rect 559 494 593 598
rect 655 494 689 598
rect 751 494 785 598
rect 847 494 881 598
rect 951 494 985 598
rect 1047 494 1081 598
rect 1143 494 1177 598
rect 1239 494 1273 598
rect 1335 494 1369 598
rect 1623 494 1657 598
<< polycont >>
rect 127 198 161 232
rect 415 236 449 270
rect 415 304 449 338
rect 607 304 641 338
rect 703 236 737 270
rect 703 304 737 338
rect 915 296 949 330
rect 963 178 997 212
rect 1083 296 1117 330
rect 1087 228 1121 262
rect 1183 304 1217 338
rect 1287 304 1321 338
rect 1479 304 1513 338
rect 1575 240 1609 274
<< locali >>
rect 0 -17 1728 17
rect 0 649 1728 683
rect 31 132 77 276
rect 31 242 65 276
rect 31 242 73 276
rect 31 538 65 572
rect 31 538 113 572
rect 43 124 113 164
rect 43 130 113 164
rect 43 132 77 276
rect 65 538 79 572
rect 77 132 79 158
rect 77 132 79 164
rect 79 52 113 164
rect 79 124 113 158
rect 79 438 113 472
rect 79 438 113 614
rect 111 198 177 232
rect 127 198 161 232
rect 175 0 209 164
rect 175 438 209 666
rect 367 52 401 144
rect 367 110 401 144
rect 367 478 401 512
rect 367 478 401 614
rect 415 220 449 286
rect 415 236 449 270
rect 415 270 449 286
rect 415 270 449 288
rect 415 270 449 304
rect 415 270 449 316
rect 415 286 449 288
rect 415 286 449 304
rect 415 286 449 316
rect 415 288 449 304
rect 415 288 449 316
rect 415 288 449 354
rect 415 304 449 316
rect 415 304 449 350
rect 415 316 449 350
rect 463 52 497 144
rect 463 106 497 140
rect 463 478 497 614
rect 463 544 497 578
rect 527 178 561 342
rect 531 52 593 212
rect 531 110 565 212
rect 535 110 593 144
rect 559 52 593 144
rect 559 478 593 512
rect 559 478 593 614
rect 607 288 641 354
rect 607 304 641 338
rect 607 320 641 424
rect 607 390 641 424
rect 655 52 689 144
rect 655 478 689 614
rect 703 220 737 286
rect 703 236 737 270
rect 703 270 737 286
rect 703 270 737 288
rect 703 270 737 304
rect 703 270 737 316
rect 703 286 737 288
rect 703 286 737 304
rect 703 286 737 316
rect 703 288 737 304
rect 703 288 737 316
rect 703 288 737 354
rect 703 304 737 316
rect 703 304 737 350
rect 703 316 737 350
rect 751 0 785 144
rect 751 478 785 666
rect 847 52 881 144
rect 847 106 881 140
rect 847 478 881 614
rect 847 544 881 578
rect 915 280 949 346
rect 915 280 1117 346
rect 915 296 1117 330
rect 947 178 1013 212
rect 951 0 985 144
rect 951 478 985 614
rect 951 526 985 560
rect 963 178 997 212
rect 1047 52 1081 144
rect 1047 110 1297 144
rect 1047 478 1081 614
rect 1047 516 1081 550
rect 1083 212 1121 346
rect 1083 280 1117 346
rect 1087 212 1121 278
rect 1087 228 1121 262
rect 1087 262 1117 278
rect 1087 262 1117 280
rect 1087 278 1117 280
rect 1087 278 1117 296
rect 1087 280 1117 296
rect 1143 478 1177 666
rect 1171 110 1205 202
rect 1171 110 1217 202
rect 1175 144 1217 168
rect 1175 168 1217 202
rect 1183 144 1217 168
rect 1183 168 1217 202
rect 1183 288 1217 354
rect 1183 304 1217 396
rect 1239 478 1273 614
rect 1239 516 1273 550
rect 1267 110 1301 210
rect 1267 178 1433 212
rect 1287 288 1321 354
rect 1287 304 1321 338
rect 1335 0 1369 144
rect 1335 478 1369 666
rect 1403 178 1437 498
rect 1403 464 1437 572
rect 1407 538 1505 572
rect 1431 52 1465 144
rect 1431 86 1465 120
rect 1471 320 1513 424
rect 1471 390 1505 424
rect 1471 390 1509 424
rect 1471 538 1505 572
rect 1479 288 1513 354
rect 1479 304 1513 338
rect 1479 320 1513 424
rect 1527 0 1561 144
rect 1555 224 1609 290
rect 1555 224 1609 350
rect 1555 240 1609 290
rect 1555 240 1609 350
rect 1555 256 1609 290
rect 1555 256 1609 424
rect 1555 258 1589 350
rect 1559 290 1601 316
rect 1559 316 1601 350
rect 1567 224 1609 424
rect 1567 290 1601 316
rect 1567 316 1601 350
rect 1567 316 1601 424
rect 1567 390 1601 424
rect 1575 224 1609 290
rect 1575 240 1609 274
rect 1575 274 1601 290
rect 1575 290 1601 316
rect 1623 52 1657 144
rect 1623 86 1657 120
rect 1623 478 1657 614
rect 1623 502 1657 536
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 79 124 113 158
rect 79 438 113 472
rect 127 -17 161 17
rect 127 198 161 232
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 367 110 401 144
rect 367 478 401 512
rect 415 -17 449 17
rect 415 236 449 270
rect 415 649 449 683
rect 463 106 497 140
rect 463 544 497 578
rect 511 -17 545 17
rect 511 649 545 683
rect 527 308 561 342
rect 559 478 593 512
rect 607 -17 641 17
rect 607 304 641 338
rect 607 649 641 683
rect 703 -17 737 17
rect 703 236 737 270
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 847 106 881 140
rect 847 544 881 578
rect 895 -17 929 17
rect 895 649 929 683
rect 951 526 985 560
rect 963 178 997 212
rect 991 -17 1025 17
rect 991 649 1025 683
rect 1047 516 1081 550
rect 1087 -17 1121 17
rect 1087 228 1121 262
rect 1087 649 1121 683
rect 1183 -17 1217 17
rect 1183 362 1217 396
rect 1183 649 1217 683
rect 1239 516 1273 550
rect 1279 -17 1313 17
rect 1279 649 1313 683
rect 1287 304 1321 338
rect 1375 -17 1409 17
rect 1375 649 1409 683
rect 1403 464 1437 498
rect 1431 86 1465 120
rect 1471 -17 1505 17
rect 1471 649 1505 683
rect 1479 304 1513 338
rect 1567 -17 1601 17
rect 1567 649 1601 683
rect 1575 240 1609 274
rect 1623 86 1657 120
rect 1623 502 1657 536
rect 1663 -17 1697 17
rect 1663 649 1697 683
<< metal1 >>
rect 0 -48 1728 48
rect 0 618 1728 714
rect 58 135 106 163
rect 58 137 86 295
rect 62 267 110 295
rect 67 118 125 164
rect 67 432 125 478
rect 82 127 110 163
rect 82 269 110 469
rect 115 192 173 238
rect 130 201 374 229
rect 346 173 374 227
rect 346 201 374 413
rect 350 173 398 201
rect 350 385 398 413
rect 355 104 413 150
rect 355 150 374 173
rect 355 150 398 173
rect 355 472 413 518
rect 370 113 398 199
rect 370 150 374 173
rect 370 173 374 199
rect 370 199 374 201
rect 370 387 398 509
rect 370 481 590 509
rect 403 230 461 276
rect 418 239 734 267
rect 451 100 509 146
rect 451 538 509 584
rect 466 109 878 137
rect 466 547 878 575
rect 521 296 567 354
rect 530 311 558 509
rect 547 472 605 518
rect 595 298 653 344
rect 610 307 662 335
rect 634 309 662 413
rect 638 385 1214 413
rect 691 230 749 276
rect 706 239 782 267
rect 734 241 749 267
rect 734 241 754 267
rect 734 267 749 276
rect 734 267 754 276
rect 749 241 754 267
rect 749 241 754 276
rect 749 267 754 276
rect 749 267 758 276
rect 749 276 758 299
rect 754 241 782 327
rect 754 267 758 276
rect 754 276 758 299
rect 758 299 1286 327
rect 835 100 893 146
rect 835 538 893 584
rect 922 443 950 555
rect 922 529 982 557
rect 926 443 1110 471
rect 939 520 997 566
rect 951 172 1009 218
rect 966 167 994 209
rect 970 157 998 195
rect 974 157 1014 185
rect 986 153 1014 183
rect 990 153 1142 181
rect 1035 510 1093 556
rect 1050 519 1270 547
rect 1075 222 1133 268
rect 1082 445 1110 481
rect 1086 453 1342 481
rect 1090 231 1118 265
rect 1094 237 1558 265
rect 1114 105 1142 179
rect 1118 105 1430 133
rect 1118 133 1142 153
rect 1171 356 1229 402
rect 1186 365 1214 411
rect 1186 373 1510 401
rect 1227 510 1285 556
rect 1258 301 1286 337
rect 1262 309 1318 337
rect 1275 298 1333 344
rect 1286 307 1290 327
rect 1286 307 1290 335
rect 1290 307 1318 335
rect 1314 455 1342 495
rect 1318 467 1434 495
rect 1391 458 1449 504
rect 1402 89 1430 131
rect 1406 89 1462 117
rect 1419 80 1477 126
rect 1430 89 1434 117
rect 1430 105 1434 117
rect 1434 89 1654 117
rect 1467 298 1525 344
rect 1482 307 1510 399
rect 1530 239 1558 269
rect 1534 241 1582 269
rect 1554 243 1606 271
rect 1558 237 1563 265
rect 1558 239 1563 269
rect 1563 234 1621 280
rect 1611 80 1669 126
rect 1611 496 1669 542
rect 1626 89 1686 117
rect 1626 505 1682 533
rect 1654 91 1658 117
rect 1658 91 1686 533
<< labels >>
flabel locali s 432 333 432 333 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 624 407 624 407 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 1584 333 1584 333 0 FreeSans 200 0 0 0 C
port 3 nsew signal input
flabel metal1 s 0 -48 1728 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 864 144 864 144 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 864 477 864 477 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 618 1728 714 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 48 259 48 259 0 FreeSans 200 0 0 0 X
port 8 nsew signal output
flabel locali s 1200 185 1200 185 0 FreeSans 200 0 0 0 DIS
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1728 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 1728 666
string MASKHINTS_NSDM 0 0 1728 360
string MASKHINTS_PSDM 0 360 1728 666
<< end >>
