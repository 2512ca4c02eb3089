magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 3264 666
<< pwell >>
rect 0 0 3264 289
<< ndiff >>
rect 167 56 313 140
rect 551 56 793 140
rect 1031 56 1273 140
rect 1511 56 1753 160
rect 1991 56 2233 160
rect 2471 56 2713 140
rect 2951 56 3193 160
<< pdiff >>
rect 167 482 313 610
rect 551 482 793 610
rect 1031 526 1273 610
rect 2471 526 2713 610
rect 2951 442 3193 610
<< nmos >>
rect 225 56 255 140
rect 609 56 639 140
rect 705 56 735 140
rect 1089 56 1119 140
rect 1185 56 1215 140
rect 1569 56 1599 160
rect 1665 56 1695 160
rect 2049 56 2079 160
rect 2145 56 2175 160
rect 2529 56 2559 140
rect 2625 56 2655 140
rect 3009 56 3039 160
rect 3105 56 3135 160
<< pmoshvt >>
rect 225 482 255 610
rect 609 482 639 610
rect 705 482 735 610
rect 1089 526 1119 610
rect 1185 526 1215 610
rect 2529 526 2559 610
rect 2625 526 2655 610
rect 3009 442 3039 610
rect 3105 442 3135 610
<< poly >>
rect 213 226 267 292
rect 225 30 255 636
rect 225 244 255 274
rect 597 226 651 292
rect 609 30 639 636
rect 609 156 735 186
rect 609 186 639 226
rect 609 186 651 226
rect 609 226 639 244
rect 609 244 639 274
rect 705 30 735 636
rect 1071 168 1137 222
rect 1089 30 1119 636
rect 1089 180 1119 210
rect 1185 30 1215 636
rect 1185 184 1331 214
rect 1289 166 1343 232
rect 1443 188 1509 242
rect 1461 200 1491 380
rect 1461 352 1687 382
rect 1551 256 1617 310
rect 1569 30 1599 200
rect 1569 170 1599 206
rect 1569 176 1599 298
rect 1573 176 1695 206
rect 1659 256 1725 310
rect 1661 268 1707 298
rect 1661 270 1691 382
rect 1665 30 1695 200
rect 1665 170 1695 204
rect 1665 176 2079 206
rect 1899 256 1965 310
rect 1917 248 2243 278
rect 1917 250 1947 298
rect 2049 30 2079 200
rect 2049 170 2079 204
rect 2049 176 2175 206
rect 2145 30 2175 200
rect 2145 170 2175 204
rect 2217 176 2275 206
rect 2217 178 2247 278
rect 2247 176 2249 178
rect 2247 176 2259 178
rect 2247 178 2249 206
rect 2249 132 2307 162
rect 2249 134 2279 206
rect 2249 162 2259 174
rect 2249 162 2259 176
rect 2249 162 2275 176
rect 2249 174 2259 176
rect 2249 174 2259 178
rect 2249 176 2259 178
rect 2259 120 2325 174
rect 2259 162 2275 174
rect 2259 174 2275 176
rect 2383 120 2449 174
rect 2383 256 2449 310
rect 2401 132 2431 298
rect 2511 256 2577 310
rect 2529 30 2559 636
rect 2529 268 2559 298
rect 2625 30 2655 636
rect 2625 306 2771 336
rect 2729 288 2783 354
rect 2881 288 2935 354
rect 2893 306 3039 336
rect 3009 30 3039 636
rect 3087 188 3153 242
rect 3105 30 3135 636
rect 3105 200 3135 230
<< ndiffc >>
rect 175 68 209 128
rect 271 68 305 128
rect 559 68 593 128
rect 655 68 689 128
rect 751 68 785 128
rect 1039 68 1073 128
rect 1135 68 1169 128
rect 1231 68 1265 128
rect 1519 68 1553 148
rect 1615 68 1649 148
rect 1711 68 1745 148
rect 1999 68 2033 148
rect 2095 68 2129 148
rect 2191 68 2225 148
rect 2479 68 2513 128
rect 2575 68 2609 128
rect 2671 68 2705 128
rect 2959 68 2993 148
rect 3055 68 3089 148
rect 3151 68 3185 148
<< pdiffc >>
rect 175 494 209 598
rect 271 494 305 598
rect 559 494 593 598
rect 655 494 689 598
rect 751 494 785 598
rect 1039 538 1073 598
rect 1135 538 1169 598
rect 1231 538 1265 598
rect 2479 538 2513 598
rect 2575 538 2609 598
rect 2671 538 2705 598
rect 2959 454 2993 598
rect 3055 454 3089 598
rect 3151 454 3185 598
<< polycont >>
rect 223 242 257 276
rect 607 242 641 276
rect 1087 178 1121 212
rect 1299 182 1333 216
rect 1459 198 1493 232
rect 1567 266 1601 300
rect 1675 266 1709 300
rect 1915 266 1949 300
rect 2275 130 2309 164
rect 2399 130 2433 164
rect 2399 266 2433 300
rect 2527 266 2561 300
rect 2739 304 2773 338
rect 2891 304 2925 338
rect 3103 198 3137 232
<< locali >>
rect 0 -17 3264 17
rect 0 649 3264 683
rect 155 158 189 416
rect 155 384 209 418
rect 159 158 209 192
rect 175 52 209 144
rect 175 110 209 190
rect 175 144 189 158
rect 175 144 209 158
rect 175 384 321 418
rect 175 386 209 512
rect 175 478 209 614
rect 223 226 257 292
rect 223 242 257 276
rect 223 258 257 350
rect 223 276 257 292
rect 223 292 257 316
rect 223 316 257 350
rect 271 0 305 144
rect 271 478 305 666
rect 291 326 705 360
rect 291 328 325 418
rect 291 360 321 384
rect 527 258 569 292
rect 527 394 593 428
rect 539 158 589 192
rect 539 160 573 292
rect 559 52 593 144
rect 559 110 593 192
rect 559 144 573 158
rect 559 144 573 160
rect 559 144 589 158
rect 559 158 573 160
rect 559 396 593 512
rect 559 410 717 444
rect 559 478 593 614
rect 607 226 641 292
rect 607 242 641 276
rect 607 242 737 276
rect 655 0 689 144
rect 655 478 689 666
rect 675 310 801 344
rect 675 312 709 360
rect 703 242 737 276
rect 751 52 785 144
rect 751 110 785 156
rect 751 124 969 158
rect 751 378 869 412
rect 751 380 785 512
rect 751 478 785 614
rect 771 266 1601 300
rect 771 268 805 344
rect 771 300 801 310
rect 819 446 1005 480
rect 839 124 873 232
rect 839 334 873 412
rect 971 448 1005 488
rect 975 454 1033 488
rect 1003 110 1037 232
rect 1003 334 1069 368
rect 1007 110 1073 144
rect 1037 110 1039 144
rect 1039 52 1073 144
rect 1039 334 1073 418
rect 1039 368 1069 386
rect 1039 386 1253 420
rect 1039 522 1073 614
rect 1039 522 1097 556
rect 1067 454 1329 488
rect 1067 456 1101 556
rect 1071 178 1137 212
rect 1087 178 1265 212
rect 1135 0 1169 144
rect 1135 522 1169 666
rect 1231 52 1265 144
rect 1231 52 1553 86
rect 1231 86 1265 110
rect 1231 110 1265 210
rect 1231 522 1265 614
rect 1231 522 1741 556
rect 1299 166 1333 232
rect 1299 182 1333 232
rect 1299 334 1333 488
rect 1299 334 2033 368
rect 1367 124 1401 230
rect 1367 198 1493 232
rect 1367 408 1401 486
rect 1367 454 1665 488
rect 1443 198 1509 232
rect 1519 52 1553 164
rect 1519 130 1581 164
rect 1547 132 1581 232
rect 1551 198 2705 232
rect 1551 266 1617 300
rect 1615 52 1649 164
rect 1615 130 1649 164
rect 1659 266 1725 300
rect 1675 266 1949 300
rect 1711 52 1745 164
rect 1711 130 1745 164
rect 1711 402 1745 436
rect 1711 402 2097 436
rect 1711 404 1745 556
rect 1779 470 2165 504
rect 1779 472 1813 510
rect 1899 266 1965 300
rect 1999 52 2033 164
rect 1999 130 2033 164
rect 1999 266 2033 366
rect 1999 266 2433 300
rect 2067 334 2513 368
rect 2067 336 2101 436
rect 2095 52 2129 164
rect 2095 130 2145 164
rect 2111 538 2445 572
rect 2135 402 2225 436
rect 2135 404 2169 504
rect 2169 404 2191 436
rect 2191 52 2225 164
rect 2191 130 2225 164
rect 2191 402 2513 436
rect 2259 130 2325 164
rect 2275 130 2349 164
rect 2383 130 2449 164
rect 2383 266 2449 300
rect 2399 130 2513 164
rect 2449 130 2479 144
rect 2449 130 2479 162
rect 2479 52 2513 144
rect 2479 110 2513 162
rect 2479 402 2581 436
rect 2479 404 2513 556
rect 2479 522 2513 614
rect 2483 266 2561 300
rect 2483 268 2517 368
rect 2511 266 2577 300
rect 2517 268 2527 300
rect 2527 266 2637 300
rect 2551 340 2637 374
rect 2551 342 2585 436
rect 2551 374 2581 402
rect 2575 0 2609 144
rect 2575 522 2609 666
rect 2643 110 2677 164
rect 2647 110 2705 144
rect 2671 52 2705 144
rect 2671 198 3137 232
rect 2671 200 2705 556
rect 2671 522 2705 614
rect 2739 288 2773 354
rect 2739 304 2773 374
rect 2739 408 2837 442
rect 2739 410 2773 448
rect 2739 538 2993 572
rect 2807 304 2925 338
rect 2807 306 2841 442
rect 2891 288 2925 354
rect 2959 52 2993 164
rect 2959 130 2993 164
rect 2959 266 2993 472
rect 2959 438 2993 614
rect 3055 0 3089 164
rect 3055 438 3089 666
rect 3087 198 3153 232
rect 3151 52 3185 164
rect 3151 130 3221 164
rect 3151 266 3217 300
rect 3151 268 3185 472
rect 3151 438 3185 614
rect 3185 132 3187 164
rect 3185 268 3187 276
rect 3185 268 3187 300
rect 3185 268 3199 276
rect 3187 132 3221 300
rect 3187 164 3199 168
rect 3187 164 3221 168
rect 3187 168 3233 202
rect 3187 242 3233 276
rect 3187 268 3199 276
rect 3199 164 3221 168
rect 3199 168 3233 202
rect 3199 242 3233 276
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
rect 527 258 561 292
rect 527 394 561 428
rect 607 -17 641 17
rect 607 649 641 683
rect 683 410 717 444
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 819 446 853 480
rect 839 198 873 232
rect 839 334 873 368
rect 895 -17 929 17
rect 895 649 929 683
rect 935 124 969 158
rect 991 -17 1025 17
rect 991 649 1025 683
rect 999 454 1033 488
rect 1003 198 1037 232
rect 1003 334 1037 368
rect 1087 -17 1121 17
rect 1087 649 1121 683
rect 1183 -17 1217 17
rect 1183 649 1217 683
rect 1219 386 1253 420
rect 1279 -17 1313 17
rect 1279 649 1313 683
rect 1299 198 1333 232
rect 1299 334 1333 368
rect 1367 124 1401 158
rect 1367 408 1401 442
rect 1375 -17 1409 17
rect 1375 649 1409 683
rect 1471 -17 1505 17
rect 1471 649 1505 683
rect 1567 -17 1601 17
rect 1567 649 1601 683
rect 1615 130 1649 164
rect 1631 454 1665 488
rect 1663 -17 1697 17
rect 1663 649 1697 683
rect 1711 130 1745 164
rect 1711 402 1745 436
rect 1759 -17 1793 17
rect 1759 649 1793 683
rect 1779 476 1813 510
rect 1855 -17 1889 17
rect 1855 649 1889 683
rect 1951 -17 1985 17
rect 1951 649 1985 683
rect 1999 130 2033 164
rect 1999 266 2033 300
rect 2047 -17 2081 17
rect 2047 649 2081 683
rect 2111 130 2145 164
rect 2111 538 2145 572
rect 2143 -17 2177 17
rect 2143 649 2177 683
rect 2191 130 2225 164
rect 2191 402 2225 436
rect 2239 -17 2273 17
rect 2239 649 2273 683
rect 2315 130 2349 164
rect 2335 -17 2369 17
rect 2335 649 2369 683
rect 2411 538 2445 572
rect 2431 -17 2465 17
rect 2431 649 2465 683
rect 2527 -17 2561 17
rect 2527 649 2561 683
rect 2603 266 2637 300
rect 2603 340 2637 374
rect 2623 -17 2657 17
rect 2623 649 2657 683
rect 2643 130 2677 164
rect 2719 -17 2753 17
rect 2719 649 2753 683
rect 2739 340 2773 374
rect 2739 414 2773 448
rect 2739 538 2773 572
rect 2815 -17 2849 17
rect 2815 649 2849 683
rect 2911 -17 2945 17
rect 2911 649 2945 683
rect 2959 130 2993 164
rect 2959 266 2993 300
rect 3007 -17 3041 17
rect 3007 649 3041 683
rect 3103 -17 3137 17
rect 3103 649 3137 683
rect 3199 -17 3233 17
rect 3199 649 3233 683
<< metal1 >>
rect 0 -48 3264 48
rect 0 618 3264 714
rect 515 388 573 434
rect 521 246 567 304
rect 530 261 558 425
rect 671 404 729 450
rect 686 413 714 477
rect 690 449 850 477
rect 807 440 865 486
rect 827 192 885 238
rect 827 328 885 374
rect 842 201 870 365
rect 923 118 981 164
rect 938 127 1398 155
rect 987 448 1045 494
rect 991 192 1049 238
rect 991 328 1049 374
rect 1002 457 1030 505
rect 1006 201 1034 365
rect 1006 477 1470 505
rect 1213 374 1259 432
rect 1222 389 1254 417
rect 1230 389 1258 429
rect 1230 403 1394 431
rect 1287 192 1345 238
rect 1287 328 1345 374
rect 1302 201 1330 365
rect 1355 118 1413 164
rect 1355 402 1413 448
rect 1370 403 1398 439
rect 1442 133 1470 503
rect 1446 133 1646 161
rect 1603 124 1661 170
rect 1625 442 1671 500
rect 1634 457 1666 485
rect 1642 457 1670 497
rect 1642 471 1806 499
rect 1699 124 1757 170
rect 1699 396 1757 442
rect 1714 133 1742 433
rect 1767 470 1825 516
rect 1782 471 1810 507
rect 1987 124 2045 170
rect 1987 260 2045 306
rect 2002 133 2030 297
rect 2099 532 2157 578
rect 2105 118 2151 176
rect 2114 133 2142 569
rect 2179 124 2237 170
rect 2179 396 2237 442
rect 2194 133 2222 433
rect 2303 124 2361 170
rect 2318 133 2558 161
rect 2399 532 2457 578
rect 2414 541 2770 569
rect 2534 133 2562 435
rect 2534 409 2766 437
rect 2591 260 2649 306
rect 2591 334 2649 380
rect 2606 133 2634 297
rect 2606 343 2770 371
rect 2610 133 2674 161
rect 2631 124 2689 170
rect 2727 334 2785 380
rect 2727 408 2785 454
rect 2727 532 2785 578
rect 2742 409 2770 445
rect 2947 124 3005 170
rect 2947 260 3005 306
rect 2962 133 2990 297
<< labels >>
flabel locali s 624 259 624 259 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 240 259 240 259 0 FreeSans 200 0 0 0 GATE_N
port 2 nsew signal input
flabel metal1 s 0 -48 3264 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 1632 144 1632 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 1632 477 1632 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 3264 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 3216 185 3216 185 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3264 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 3264 666
string MASKHINTS_NSDM 0 0 3264 360
string MASKHINTS_PSDM 0 360 3264 666
<< end >>
