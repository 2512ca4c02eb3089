magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 2496 666
<< pwell >>
rect 0 0 2496 289
<< ndiff >>
rect 71 56 313 140
rect 551 56 793 140
rect 935 56 1177 160
rect 1319 56 1561 160
rect 1799 56 2041 140
rect 2183 56 2425 160
<< pdiff >>
rect 71 482 313 610
rect 551 526 793 610
rect 1799 526 2041 610
rect 2183 442 2425 610
<< nmos >>
rect 129 56 159 140
rect 225 56 255 140
rect 609 56 639 140
rect 705 56 735 140
rect 993 56 1023 160
rect 1089 56 1119 160
rect 1377 56 1407 160
rect 1473 56 1503 160
rect 1857 56 1887 140
rect 1953 56 1983 140
rect 2241 56 2271 160
rect 2337 56 2367 160
<< pmoshvt >>
rect 129 482 159 610
rect 225 482 255 610
rect 609 526 639 610
rect 705 526 735 610
rect 1857 526 1887 610
rect 1953 526 1983 610
rect 2241 442 2271 610
rect 2337 442 2367 610
<< poly >>
rect 117 226 171 292
rect 129 30 159 636
rect 129 156 255 186
rect 129 186 159 226
rect 129 186 171 226
rect 129 226 159 244
rect 129 244 159 274
rect 225 30 255 636
rect 481 162 535 228
rect 493 180 639 210
rect 609 30 639 636
rect 687 256 753 310
rect 705 30 735 636
rect 705 268 735 298
rect 705 446 1359 476
rect 815 120 881 174
rect 821 174 851 194
rect 821 174 851 196
rect 821 174 859 194
rect 821 194 851 196
rect 821 194 859 224
rect 821 196 851 404
rect 825 374 1159 404
rect 833 132 863 224
rect 893 266 947 332
rect 905 284 1019 314
rect 993 30 1023 200
rect 993 170 1023 206
rect 993 176 1023 314
rect 997 176 1119 206
rect 1089 30 1119 200
rect 1089 170 1119 204
rect 1089 176 1407 206
rect 1111 256 1177 310
rect 1129 268 1159 402
rect 1329 248 1359 474
rect 1333 248 1575 278
rect 1377 30 1407 200
rect 1377 170 1407 204
rect 1377 176 1503 206
rect 1473 30 1503 200
rect 1473 170 1503 204
rect 1545 200 1575 276
rect 1549 200 1607 230
rect 1549 230 1575 248
rect 1559 188 1625 242
rect 1559 230 1575 242
rect 1559 242 1575 248
rect 1729 162 1783 228
rect 1741 180 1887 210
rect 1857 30 1887 636
rect 1935 168 2001 222
rect 1953 30 1983 636
rect 1953 180 1983 210
rect 2091 188 2157 242
rect 2109 200 2271 230
rect 2241 30 2271 636
rect 2325 288 2379 354
rect 2337 30 2367 636
rect 2337 306 2367 336
<< ndiffc >>
rect 79 68 113 128
rect 175 68 209 128
rect 271 68 305 128
rect 559 68 593 128
rect 655 68 689 128
rect 751 68 785 128
rect 943 68 977 148
rect 1039 68 1073 148
rect 1135 68 1169 148
rect 1327 68 1361 148
rect 1423 68 1457 148
rect 1519 68 1553 148
rect 1807 68 1841 128
rect 1903 68 1937 128
rect 1999 68 2033 128
rect 2191 68 2225 148
rect 2287 68 2321 148
rect 2383 68 2417 148
<< pdiffc >>
rect 79 494 113 598
rect 175 494 209 598
rect 271 494 305 598
rect 559 538 593 598
rect 655 538 689 598
rect 751 538 785 598
rect 1807 538 1841 598
rect 1903 538 1937 598
rect 1999 538 2033 598
rect 2191 454 2225 598
rect 2287 454 2321 598
rect 2383 454 2417 598
<< polycont >>
rect 127 242 161 276
rect 491 178 525 212
rect 703 266 737 300
rect 831 130 865 164
rect 903 282 937 316
rect 1127 266 1161 300
rect 1575 198 1609 232
rect 1739 178 1773 212
rect 1951 178 1985 212
rect 2107 198 2141 232
rect 2335 304 2369 338
<< locali >>
rect 0 -17 2496 17
rect 0 649 2496 683
rect 59 158 109 192
rect 59 160 93 418
rect 63 384 113 418
rect 79 52 113 144
rect 79 110 113 192
rect 79 144 93 158
rect 79 144 93 160
rect 79 144 109 158
rect 79 158 93 160
rect 79 386 113 512
rect 79 478 113 614
rect 79 512 113 536
rect 79 536 141 570
rect 127 226 161 292
rect 127 242 161 276
rect 127 258 161 350
rect 127 276 161 292
rect 127 292 161 316
rect 127 316 161 350
rect 175 0 209 144
rect 175 478 209 666
rect 271 52 305 144
rect 271 110 305 488
rect 271 454 525 488
rect 271 456 305 512
rect 271 478 305 614
rect 339 536 525 570
rect 423 62 457 294
rect 423 262 521 296
rect 427 62 593 96
rect 491 130 525 212
rect 491 162 525 228
rect 491 262 525 300
rect 559 52 593 144
rect 559 198 1521 232
rect 559 200 593 556
rect 559 522 593 614
rect 627 266 737 300
rect 627 454 849 488
rect 655 0 689 144
rect 655 522 689 666
rect 687 266 753 300
rect 723 130 785 164
rect 751 52 785 144
rect 751 52 977 86
rect 751 86 785 110
rect 751 110 785 130
rect 751 110 785 162
rect 751 522 785 614
rect 751 544 1541 578
rect 785 86 815 110
rect 785 110 815 130
rect 785 130 815 144
rect 785 130 815 162
rect 785 130 815 164
rect 815 86 831 110
rect 815 110 831 130
rect 815 130 831 144
rect 815 130 831 162
rect 815 130 831 164
rect 815 130 881 164
rect 819 454 853 490
rect 819 458 1185 492
rect 831 52 865 164
rect 903 266 937 332
rect 903 282 937 368
rect 907 332 937 334
rect 907 334 1025 368
rect 943 52 977 164
rect 971 266 1077 300
rect 991 336 1025 424
rect 991 368 1025 390
rect 991 390 1025 424
rect 991 390 1121 424
rect 1039 52 1073 164
rect 1039 130 1077 164
rect 1087 390 1121 424
rect 1111 266 1177 300
rect 1127 266 1377 300
rect 1135 52 1169 164
rect 1135 130 1193 164
rect 1155 334 2069 368
rect 1155 336 1189 492
rect 1159 526 1193 578
rect 1263 130 1361 164
rect 1263 402 1305 436
rect 1275 402 1309 502
rect 1275 470 1609 504
rect 1327 52 1361 164
rect 1343 402 2033 436
rect 1423 52 1457 164
rect 1423 130 1457 164
rect 1423 266 2225 300
rect 1491 130 1553 164
rect 1491 132 1525 232
rect 1519 52 1553 164
rect 1519 52 1841 86
rect 1559 198 1625 232
rect 1575 198 1609 232
rect 1575 470 1609 556
rect 1579 504 1609 522
rect 1579 522 1841 556
rect 1659 178 1773 212
rect 1659 180 1693 232
rect 1739 120 1773 212
rect 1739 162 1773 228
rect 1807 52 1841 144
rect 1807 86 1841 110
rect 1807 110 1841 210
rect 1807 178 1985 212
rect 1807 522 1841 614
rect 1903 0 1937 144
rect 1903 522 1937 666
rect 1935 178 2001 212
rect 1971 110 2033 144
rect 1999 52 2033 144
rect 1999 402 2157 436
rect 1999 404 2033 556
rect 1999 522 2033 614
rect 2035 198 2141 232
rect 2091 198 2157 232
rect 2123 370 2157 434
rect 2191 52 2225 164
rect 2191 130 2225 298
rect 2191 266 2225 472
rect 2191 438 2225 614
rect 2259 370 2369 404
rect 2287 0 2321 164
rect 2287 438 2321 666
rect 2335 288 2369 354
rect 2335 304 2369 402
rect 2335 354 2369 370
rect 2383 52 2417 164
rect 2383 130 2417 254
rect 2383 438 2417 614
rect 2383 438 2433 472
rect 2387 220 2437 254
rect 2403 222 2437 472
rect 2403 242 2465 276
rect 2403 316 2465 350
rect 2417 242 2431 254
rect 2431 242 2465 276
rect 2431 316 2465 350
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 107 536 141 570
rect 127 -17 161 17
rect 127 649 161 683
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 339 536 373 570
rect 415 -17 449 17
rect 415 649 449 683
rect 491 130 525 164
rect 491 266 525 300
rect 491 454 525 488
rect 491 536 525 570
rect 511 -17 545 17
rect 511 649 545 683
rect 607 -17 641 17
rect 607 649 641 683
rect 627 266 661 300
rect 627 454 661 488
rect 703 -17 737 17
rect 703 649 737 683
rect 723 130 757 164
rect 799 -17 833 17
rect 799 649 833 683
rect 895 -17 929 17
rect 895 649 929 683
rect 971 266 1005 300
rect 991 -17 1025 17
rect 991 649 1025 683
rect 1043 130 1077 164
rect 1043 266 1077 300
rect 1087 -17 1121 17
rect 1087 649 1121 683
rect 1159 130 1193 164
rect 1159 526 1193 560
rect 1183 -17 1217 17
rect 1183 649 1217 683
rect 1263 130 1297 164
rect 1263 402 1297 436
rect 1279 -17 1313 17
rect 1279 649 1313 683
rect 1343 266 1377 300
rect 1343 402 1377 436
rect 1375 -17 1409 17
rect 1375 649 1409 683
rect 1423 130 1457 164
rect 1423 266 1457 300
rect 1471 -17 1505 17
rect 1471 649 1505 683
rect 1507 544 1541 578
rect 1567 -17 1601 17
rect 1567 649 1601 683
rect 1575 198 1609 232
rect 1575 470 1609 504
rect 1659 198 1693 232
rect 1663 -17 1697 17
rect 1663 649 1697 683
rect 1739 120 1773 154
rect 1759 -17 1793 17
rect 1759 649 1793 683
rect 1855 -17 1889 17
rect 1855 649 1889 683
rect 1951 -17 1985 17
rect 1951 649 1985 683
rect 1971 110 2005 144
rect 2035 198 2069 232
rect 2035 334 2069 368
rect 2047 -17 2081 17
rect 2047 649 2081 683
rect 2123 370 2157 404
rect 2143 -17 2177 17
rect 2143 649 2177 683
rect 2239 -17 2273 17
rect 2239 649 2273 683
rect 2259 370 2293 404
rect 2335 -17 2369 17
rect 2335 649 2369 683
rect 2431 -17 2465 17
rect 2431 649 2465 683
<< metal1 >>
rect 0 -48 2496 48
rect 0 618 2496 714
rect 95 530 153 576
rect 110 539 370 567
rect 327 530 385 576
rect 479 124 537 170
rect 479 260 537 306
rect 479 448 537 494
rect 479 530 537 576
rect 494 133 754 161
rect 494 269 658 297
rect 494 457 658 485
rect 494 539 922 567
rect 615 260 673 306
rect 615 448 673 494
rect 711 124 769 170
rect 894 269 922 565
rect 898 269 1002 297
rect 959 260 1017 306
rect 1002 269 1017 297
rect 1017 260 1031 297
rect 1017 260 1031 306
rect 1017 269 1031 297
rect 1031 124 1089 170
rect 1031 260 1046 297
rect 1031 260 1089 306
rect 1031 269 1046 297
rect 1046 133 1074 297
rect 1147 124 1205 170
rect 1147 520 1205 566
rect 1162 133 1190 557
rect 1251 124 1309 170
rect 1257 390 1303 448
rect 1266 133 1294 433
rect 1331 396 1389 442
rect 1337 254 1383 312
rect 1346 269 1374 433
rect 1411 124 1469 170
rect 1411 260 1469 306
rect 1426 133 1454 297
rect 1495 538 1553 584
rect 1510 547 1686 575
rect 1563 192 1621 238
rect 1563 464 1621 510
rect 1578 201 1606 501
rect 1653 186 1699 244
rect 1662 201 1690 575
rect 1727 114 1785 160
rect 1742 113 1770 151
rect 1746 113 2002 141
rect 1959 104 2017 150
rect 2023 192 2081 238
rect 2023 328 2081 374
rect 2038 201 2066 365
rect 2111 364 2169 410
rect 2126 373 2290 401
rect 2247 364 2305 410
<< labels >>
flabel locali s 144 259 144 259 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 1008 407 1008 407 0 FreeSans 200 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -48 2496 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 1248 144 1248 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 1248 477 1248 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 2496 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 2448 259 2448 259 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2496 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 2496 666
string MASKHINTS_NSDM 0 0 2496 360
string MASKHINTS_PSDM 0 360 2496 666
<< end >>
