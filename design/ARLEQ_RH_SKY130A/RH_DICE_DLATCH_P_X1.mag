magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 2880 666
<< pwell >>
rect 0 0 2880 289
<< ndiff >>
rect 167 56 409 140
rect 647 56 889 140
rect 1127 56 1369 160
rect 1607 56 1849 160
rect 2087 56 2329 140
rect 2567 56 2809 160
<< pdiff >>
rect 167 482 409 610
rect 647 526 889 610
rect 2087 526 2329 610
rect 2567 442 2809 610
<< nmos >>
rect 225 56 255 140
rect 321 56 351 140
rect 705 56 735 140
rect 801 56 831 140
rect 1185 56 1215 160
rect 1281 56 1311 160
rect 1665 56 1695 160
rect 1761 56 1791 160
rect 2145 56 2175 140
rect 2241 56 2271 140
rect 2625 56 2655 160
rect 2721 56 2751 160
<< pmoshvt >>
rect 225 482 255 610
rect 321 482 351 610
rect 705 526 735 610
rect 801 526 831 610
rect 2145 526 2175 610
rect 2241 526 2271 610
rect 2625 442 2655 610
rect 2721 442 2751 610
<< poly >>
rect 213 226 267 292
rect 225 30 255 636
rect 225 156 351 186
rect 225 186 255 226
rect 225 186 267 226
rect 225 226 255 244
rect 225 244 255 274
rect 321 30 351 636
rect 687 168 753 222
rect 705 30 735 636
rect 705 180 735 210
rect 789 288 843 354
rect 801 30 831 636
rect 801 306 831 336
rect 1059 294 1125 348
rect 1077 306 1107 380
rect 1077 348 1125 352
rect 1077 352 1303 382
rect 1167 256 1233 310
rect 1185 30 1215 200
rect 1185 170 1215 206
rect 1185 176 1215 298
rect 1189 176 1311 206
rect 1277 302 1379 332
rect 1277 304 1307 382
rect 1277 332 1303 352
rect 1281 30 1311 200
rect 1281 170 1311 204
rect 1281 176 1695 206
rect 1303 332 1307 350
rect 1303 332 1337 350
rect 1303 350 1307 352
rect 1303 350 1337 352
rect 1307 304 1337 350
rect 1307 332 1337 350
rect 1337 284 1391 350
rect 1665 30 1695 200
rect 1665 170 1695 204
rect 1665 176 1791 206
rect 1761 30 1791 200
rect 1761 170 1791 204
rect 1999 120 2065 174
rect 1999 256 2065 310
rect 2017 132 2047 298
rect 2127 256 2193 310
rect 2145 30 2175 636
rect 2145 268 2175 298
rect 2241 30 2271 636
rect 2241 306 2387 336
rect 2345 288 2399 354
rect 2479 120 2545 174
rect 2479 256 2545 310
rect 2497 132 2527 298
rect 2613 288 2667 354
rect 2625 30 2655 636
rect 2625 306 2655 336
rect 2703 188 2769 242
rect 2721 30 2751 636
rect 2721 200 2751 230
<< ndiffc >>
rect 175 68 209 128
rect 271 68 305 128
rect 367 68 401 128
rect 655 68 689 128
rect 751 68 785 128
rect 847 68 881 128
rect 1135 68 1169 148
rect 1231 68 1265 148
rect 1327 68 1361 148
rect 1615 68 1649 148
rect 1711 68 1745 148
rect 1807 68 1841 148
rect 2095 68 2129 128
rect 2191 68 2225 128
rect 2287 68 2321 128
rect 2575 68 2609 148
rect 2671 68 2705 148
rect 2767 68 2801 148
<< pdiffc >>
rect 175 494 209 598
rect 271 494 305 598
rect 367 494 401 598
rect 655 538 689 598
rect 751 538 785 598
rect 847 538 881 598
rect 2095 538 2129 598
rect 2191 538 2225 598
rect 2287 538 2321 598
rect 2575 454 2609 598
rect 2671 454 2705 598
rect 2767 454 2801 598
<< polycont >>
rect 223 242 257 276
rect 703 178 737 212
rect 799 304 833 338
rect 1075 304 1109 338
rect 1183 266 1217 300
rect 1347 300 1381 334
rect 2015 130 2049 164
rect 2015 266 2049 300
rect 2143 266 2177 300
rect 2355 304 2389 338
rect 2495 130 2529 164
rect 2495 266 2529 300
rect 2623 304 2657 338
rect 2719 198 2753 232
<< locali >>
rect 0 -17 2880 17
rect 0 649 2880 683
rect 155 158 205 192
rect 155 160 189 360
rect 159 326 209 360
rect 175 52 209 144
rect 175 106 237 140
rect 175 110 209 192
rect 175 140 189 144
rect 175 140 189 158
rect 175 140 189 160
rect 175 140 205 144
rect 175 140 205 158
rect 175 144 189 158
rect 175 144 189 160
rect 175 144 205 158
rect 175 158 189 160
rect 175 328 209 512
rect 175 478 209 614
rect 223 226 257 292
rect 223 242 257 276
rect 223 242 353 276
rect 271 0 305 144
rect 271 478 305 666
rect 319 242 353 276
rect 367 52 401 144
rect 367 110 401 206
rect 367 144 401 174
rect 367 174 417 208
rect 367 314 621 348
rect 367 316 401 512
rect 367 478 401 614
rect 387 144 401 174
rect 387 174 421 348
rect 435 106 585 140
rect 551 108 585 154
rect 619 110 653 278
rect 619 246 685 280
rect 623 110 689 144
rect 653 110 655 144
rect 653 246 655 278
rect 655 52 689 144
rect 655 246 689 418
rect 655 386 765 420
rect 655 522 689 614
rect 655 522 713 556
rect 683 454 829 488
rect 683 456 717 556
rect 687 178 753 212
rect 703 178 881 212
rect 751 0 785 144
rect 751 522 785 666
rect 799 288 833 354
rect 799 304 833 488
rect 799 354 833 384
rect 799 384 1649 418
rect 847 52 881 144
rect 847 52 1169 86
rect 847 86 881 110
rect 847 110 881 210
rect 847 522 881 614
rect 847 522 1357 556
rect 867 304 1109 338
rect 867 306 901 348
rect 867 452 901 486
rect 867 454 1293 488
rect 915 120 1101 154
rect 1059 304 1125 338
rect 1135 52 1169 164
rect 1135 130 1197 164
rect 1163 132 1197 232
rect 1167 198 2321 232
rect 1167 266 1233 300
rect 1183 266 1217 350
rect 1183 300 1217 316
rect 1183 300 1233 316
rect 1183 316 1217 350
rect 1183 316 1313 350
rect 1231 52 1265 164
rect 1231 120 1265 154
rect 1279 316 1313 350
rect 1327 52 1361 164
rect 1327 130 1385 164
rect 1327 452 1713 486
rect 1327 454 1361 556
rect 1347 284 1381 350
rect 1347 300 1381 348
rect 1347 316 1569 350
rect 1351 452 1385 486
rect 1395 520 1781 554
rect 1395 522 1429 560
rect 1615 52 1649 164
rect 1615 130 1649 164
rect 1615 266 1649 416
rect 1615 266 2049 300
rect 1683 334 2129 368
rect 1683 336 1717 486
rect 1711 52 1745 164
rect 1711 130 1761 164
rect 1751 402 1841 436
rect 1751 404 1785 554
rect 1785 404 1807 436
rect 1807 52 1841 164
rect 1807 130 1841 164
rect 1807 402 2129 436
rect 1819 476 2061 510
rect 1819 550 2061 584
rect 1999 130 2065 164
rect 1999 266 2065 300
rect 2015 130 2129 164
rect 2065 130 2095 144
rect 2065 130 2095 162
rect 2095 52 2129 144
rect 2095 110 2129 162
rect 2095 402 2197 436
rect 2095 404 2129 556
rect 2095 522 2129 614
rect 2099 266 2177 300
rect 2099 268 2133 368
rect 2127 266 2193 300
rect 2133 268 2143 300
rect 2143 266 2253 300
rect 2167 340 2253 374
rect 2167 342 2201 436
rect 2167 374 2197 402
rect 2191 0 2225 144
rect 2191 522 2225 666
rect 2259 110 2293 164
rect 2263 110 2321 144
rect 2287 52 2321 144
rect 2287 198 2753 232
rect 2287 200 2321 556
rect 2287 522 2321 614
rect 2355 288 2389 354
rect 2355 304 2389 374
rect 2355 476 2609 510
rect 2355 544 2541 578
rect 2355 546 2389 584
rect 2479 130 2545 164
rect 2479 266 2545 300
rect 2495 130 2609 164
rect 2495 266 2529 510
rect 2545 130 2575 164
rect 2563 334 2609 368
rect 2563 336 2597 404
rect 2575 52 2609 164
rect 2575 438 2609 614
rect 2579 304 2657 338
rect 2579 306 2613 368
rect 2597 336 2609 354
rect 2597 336 2613 354
rect 2597 336 2623 354
rect 2609 334 2613 354
rect 2609 334 2623 354
rect 2609 336 2613 354
rect 2609 336 2623 354
rect 2613 306 2623 354
rect 2613 334 2623 354
rect 2613 336 2623 354
rect 2623 288 2657 354
rect 2671 0 2705 164
rect 2671 438 2705 666
rect 2703 198 2769 232
rect 2767 52 2801 164
rect 2767 130 2837 164
rect 2767 266 2833 300
rect 2767 268 2801 472
rect 2767 438 2801 614
rect 2801 132 2803 164
rect 2801 268 2803 276
rect 2801 268 2803 300
rect 2801 268 2815 276
rect 2803 132 2837 300
rect 2803 164 2815 168
rect 2803 164 2837 168
rect 2803 168 2849 202
rect 2803 242 2849 276
rect 2803 268 2815 276
rect 2815 164 2837 168
rect 2815 168 2849 202
rect 2815 242 2849 276
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 203 106 237 140
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 415 -17 449 17
rect 415 649 449 683
rect 435 106 469 140
rect 511 -17 545 17
rect 511 649 545 683
rect 551 120 585 154
rect 587 314 621 348
rect 607 -17 641 17
rect 607 649 641 683
rect 703 -17 737 17
rect 703 649 737 683
rect 731 386 765 420
rect 799 -17 833 17
rect 799 649 833 683
rect 867 314 901 348
rect 867 452 901 486
rect 895 -17 929 17
rect 895 649 929 683
rect 915 120 949 154
rect 991 -17 1025 17
rect 991 649 1025 683
rect 1067 120 1101 154
rect 1087 -17 1121 17
rect 1087 649 1121 683
rect 1183 -17 1217 17
rect 1183 649 1217 683
rect 1231 120 1265 154
rect 1259 454 1293 488
rect 1279 -17 1313 17
rect 1279 649 1313 683
rect 1351 130 1385 164
rect 1351 452 1385 486
rect 1375 -17 1409 17
rect 1375 649 1409 683
rect 1395 526 1429 560
rect 1471 -17 1505 17
rect 1471 649 1505 683
rect 1535 316 1569 350
rect 1567 -17 1601 17
rect 1567 649 1601 683
rect 1615 130 1649 164
rect 1615 266 1649 300
rect 1663 -17 1697 17
rect 1663 649 1697 683
rect 1727 130 1761 164
rect 1759 -17 1793 17
rect 1759 649 1793 683
rect 1807 130 1841 164
rect 1807 402 1841 436
rect 1819 476 1853 510
rect 1819 550 1853 584
rect 1855 -17 1889 17
rect 1855 649 1889 683
rect 1951 -17 1985 17
rect 1951 649 1985 683
rect 2027 476 2061 510
rect 2027 550 2061 584
rect 2047 -17 2081 17
rect 2047 649 2081 683
rect 2143 -17 2177 17
rect 2143 649 2177 683
rect 2219 266 2253 300
rect 2219 340 2253 374
rect 2239 -17 2273 17
rect 2239 649 2273 683
rect 2259 130 2293 164
rect 2335 -17 2369 17
rect 2335 649 2369 683
rect 2355 340 2389 374
rect 2355 476 2389 510
rect 2355 550 2389 584
rect 2431 -17 2465 17
rect 2431 649 2465 683
rect 2507 544 2541 578
rect 2527 -17 2561 17
rect 2527 649 2561 683
rect 2563 370 2597 404
rect 2623 -17 2657 17
rect 2623 649 2657 683
rect 2719 -17 2753 17
rect 2719 649 2753 683
rect 2815 -17 2849 17
rect 2815 649 2849 683
<< metal1 >>
rect 0 -48 2880 48
rect 0 618 2880 714
rect 191 100 249 146
rect 206 109 466 137
rect 423 100 481 146
rect 539 114 597 160
rect 554 123 946 151
rect 575 308 633 354
rect 590 317 898 345
rect 719 380 777 426
rect 734 389 894 417
rect 855 308 913 354
rect 855 446 913 492
rect 870 389 898 483
rect 903 114 961 160
rect 1055 114 1113 160
rect 1070 123 1262 151
rect 1219 114 1277 160
rect 1247 448 1305 494
rect 1262 457 1306 485
rect 1282 457 1310 547
rect 1282 485 1305 494
rect 1282 494 1305 521
rect 1282 521 1422 549
rect 1339 124 1397 170
rect 1339 446 1397 492
rect 1354 133 1382 483
rect 1383 520 1441 566
rect 1398 521 1426 557
rect 1529 304 1575 362
rect 1538 319 1570 347
rect 1546 319 1574 361
rect 1546 335 1698 363
rect 1603 124 1661 170
rect 1603 260 1661 306
rect 1618 133 1646 297
rect 1674 335 1702 561
rect 1674 535 1774 563
rect 1721 118 1767 176
rect 1730 133 1758 507
rect 1734 479 1850 507
rect 1750 535 1778 571
rect 1750 545 1846 573
rect 1795 124 1853 170
rect 1795 396 1853 442
rect 1807 470 1865 516
rect 1807 544 1865 590
rect 1810 133 1838 433
rect 1822 545 1850 581
rect 2015 470 2073 516
rect 2015 544 2073 590
rect 2030 479 2386 507
rect 2030 553 2386 581
rect 2207 260 2265 306
rect 2207 334 2265 380
rect 2222 133 2250 297
rect 2222 343 2386 371
rect 2226 133 2290 161
rect 2247 124 2305 170
rect 2343 334 2401 380
rect 2343 470 2401 516
rect 2343 544 2401 590
rect 2495 538 2553 584
rect 2510 547 2590 575
rect 2551 364 2609 410
rect 2553 538 2566 575
rect 2566 373 2594 575
<< labels >>
flabel locali s 240 259 240 259 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 1200 333 1200 333 0 FreeSans 200 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -48 2880 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 1440 144 1440 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 1440 477 1440 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 2880 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 2832 185 2832 185 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2880 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 2880 666
string MASKHINTS_NSDM 0 0 2880 360
string MASKHINTS_PSDM 0 360 2880 666
<< end >>
