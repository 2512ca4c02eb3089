magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 289 1920 666
<< pwell >>
rect 0 0 1920 289
<< ndiff >>
rect 71 56 409 140
rect 551 56 985 184
rect 1127 56 1561 140
rect 1703 56 1849 160
<< pdiff >>
rect 71 482 409 610
rect 551 442 985 610
rect 1127 482 1561 610
rect 1703 442 1849 610
<< nmos >>
rect 129 56 159 140
rect 225 56 255 140
rect 321 56 351 140
rect 609 56 639 184
rect 705 56 735 184
rect 801 56 831 184
rect 897 56 927 184
rect 1185 56 1215 140
rect 1281 56 1311 140
rect 1377 56 1407 140
rect 1473 56 1503 140
rect 1761 56 1791 160
<< pmoshvt >>
rect 129 482 159 610
rect 225 482 255 610
rect 321 482 351 610
rect 609 442 639 610
rect 705 442 735 610
rect 801 442 831 610
rect 897 442 927 610
rect 1185 482 1215 610
rect 1281 482 1311 610
rect 1377 482 1407 610
rect 1473 482 1503 610
rect 1761 442 1791 610
<< poly >>
rect 117 288 171 354
rect 129 30 159 636
rect 129 306 159 336
rect 213 226 267 292
rect 225 30 255 636
rect 225 244 255 274
rect 309 178 363 244
rect 321 30 351 180
rect 321 150 351 226
rect 321 286 351 472
rect 321 442 351 636
rect 325 286 435 316
rect 405 182 459 248
rect 405 200 435 314
rect 405 248 435 286
rect 409 200 639 230
rect 409 230 435 248
rect 409 248 435 286
rect 417 200 447 230
rect 417 230 435 248
rect 417 248 435 286
rect 589 288 643 354
rect 601 306 631 426
rect 605 396 639 426
rect 609 30 639 224
rect 609 194 639 228
rect 609 398 639 432
rect 609 402 639 636
rect 685 288 739 354
rect 697 306 735 336
rect 705 30 735 636
rect 783 212 849 266
rect 801 30 831 636
rect 801 224 831 254
rect 897 30 927 636
rect 897 200 1031 230
rect 1001 112 1031 228
rect 1005 112 1059 142
rect 1011 100 1077 154
rect 1167 168 1233 222
rect 1185 30 1215 636
rect 1185 156 1311 186
rect 1185 180 1215 210
rect 1281 30 1311 636
rect 1359 168 1425 222
rect 1377 30 1407 636
rect 1377 156 1503 186
rect 1377 180 1407 210
rect 1473 30 1503 636
rect 1681 288 1735 354
rect 1693 306 1791 336
rect 1735 288 1761 354
rect 1761 30 1791 636
<< ndiffc >>
rect 79 68 113 128
rect 175 68 209 128
rect 271 68 305 128
rect 367 68 401 128
rect 559 68 593 172
rect 655 68 689 172
rect 751 68 785 172
rect 847 68 881 172
rect 943 68 977 172
rect 1135 68 1169 128
rect 1231 68 1265 128
rect 1327 68 1361 128
rect 1423 68 1457 128
rect 1519 68 1553 128
rect 1711 68 1745 148
rect 1807 68 1841 148
<< pdiffc >>
rect 79 494 113 598
rect 175 494 209 598
rect 271 494 305 598
rect 367 494 401 598
rect 559 454 593 598
rect 655 454 689 598
rect 751 454 785 598
rect 847 454 881 598
rect 943 454 977 598
rect 1135 494 1169 598
rect 1231 494 1265 598
rect 1327 494 1361 598
rect 1423 494 1457 598
rect 1519 494 1553 598
rect 1711 454 1745 598
rect 1807 454 1841 598
<< polycont >>
rect 127 304 161 338
rect 223 242 257 276
rect 319 194 353 228
rect 415 198 449 232
rect 599 304 633 338
rect 695 304 729 338
rect 799 222 833 256
rect 1027 110 1061 144
rect 1183 178 1217 212
rect 1375 178 1409 212
rect 1691 304 1725 338
<< locali >>
rect 0 -17 1920 17
rect 0 649 1920 683
rect 59 220 109 254
rect 59 222 93 422
rect 63 388 113 422
rect 79 52 113 144
rect 79 110 113 210
rect 79 178 113 254
rect 79 178 177 212
rect 79 210 93 212
rect 79 210 93 220
rect 79 210 93 222
rect 79 210 109 212
rect 79 210 109 220
rect 79 212 93 220
rect 79 212 93 222
rect 79 212 109 220
rect 79 220 93 222
rect 79 390 113 512
rect 79 478 113 614
rect 127 288 161 354
rect 127 304 189 338
rect 155 306 189 418
rect 159 338 161 354
rect 159 354 161 384
rect 159 384 353 418
rect 175 0 209 144
rect 175 478 209 666
rect 223 226 257 292
rect 223 242 257 276
rect 223 258 257 350
rect 223 276 257 292
rect 223 292 257 316
rect 223 316 257 350
rect 271 52 305 144
rect 271 478 305 614
rect 319 178 353 244
rect 319 194 353 416
rect 319 304 633 338
rect 367 52 401 144
rect 367 52 593 86
rect 367 478 401 614
rect 367 478 593 512
rect 399 178 433 230
rect 399 198 449 232
rect 415 182 449 248
rect 531 220 589 254
rect 531 222 565 270
rect 531 372 565 472
rect 531 472 565 478
rect 535 438 593 472
rect 535 472 593 478
rect 559 52 593 188
rect 559 86 593 110
rect 559 110 621 144
rect 559 144 593 154
rect 559 154 593 254
rect 559 188 565 220
rect 559 188 589 220
rect 559 220 565 222
rect 559 438 593 614
rect 599 288 633 354
rect 655 52 689 188
rect 655 438 689 614
rect 695 288 729 354
rect 695 304 909 338
rect 751 52 785 188
rect 751 438 785 614
rect 783 222 849 256
rect 799 222 977 256
rect 847 0 881 188
rect 847 438 881 666
rect 943 52 977 188
rect 943 154 977 254
rect 943 178 1217 212
rect 943 188 977 212
rect 943 212 977 222
rect 943 222 977 472
rect 943 438 977 614
rect 1011 110 1061 144
rect 1011 110 1077 144
rect 1011 304 1553 338
rect 1135 52 1169 144
rect 1135 110 1197 144
rect 1135 372 1373 406
rect 1135 374 1169 512
rect 1135 478 1169 614
rect 1167 178 1233 212
rect 1231 52 1265 144
rect 1231 478 1265 614
rect 1267 178 1409 212
rect 1327 0 1361 144
rect 1327 478 1361 666
rect 1339 178 1373 270
rect 1359 178 1425 212
rect 1423 52 1457 144
rect 1423 478 1457 614
rect 1519 52 1553 144
rect 1519 110 1553 338
rect 1519 306 1553 512
rect 1519 478 1553 614
rect 1587 438 1677 472
rect 1643 320 1725 404
rect 1643 370 1677 470
rect 1647 370 1725 404
rect 1677 370 1691 402
rect 1691 288 1725 354
rect 1691 304 1725 402
rect 1691 354 1725 370
rect 1711 0 1745 164
rect 1711 438 1745 666
rect 1759 242 1793 276
rect 1759 242 1841 276
rect 1759 316 1793 350
rect 1759 316 1841 350
rect 1793 242 1807 276
rect 1793 316 1807 350
rect 1807 52 1841 164
rect 1807 130 1841 472
rect 1807 438 1841 614
<< viali >>
rect 31 -17 65 17
rect 31 649 65 683
rect 127 -17 161 17
rect 127 649 161 683
rect 143 178 177 212
rect 223 -17 257 17
rect 223 649 257 683
rect 319 -17 353 17
rect 319 649 353 683
rect 399 178 433 212
rect 415 -17 449 17
rect 415 649 449 683
rect 511 -17 545 17
rect 511 649 545 683
rect 531 236 565 270
rect 531 372 565 406
rect 587 110 621 144
rect 607 -17 641 17
rect 607 649 641 683
rect 703 -17 737 17
rect 703 649 737 683
rect 799 -17 833 17
rect 799 649 833 683
rect 875 304 909 338
rect 895 -17 929 17
rect 895 649 929 683
rect 991 -17 1025 17
rect 991 649 1025 683
rect 1011 110 1045 144
rect 1011 304 1045 338
rect 1087 -17 1121 17
rect 1087 649 1121 683
rect 1163 110 1197 144
rect 1183 -17 1217 17
rect 1183 649 1217 683
rect 1267 178 1301 212
rect 1279 -17 1313 17
rect 1279 649 1313 683
rect 1339 236 1373 270
rect 1339 372 1373 406
rect 1375 -17 1409 17
rect 1375 649 1409 683
rect 1471 -17 1505 17
rect 1471 649 1505 683
rect 1567 -17 1601 17
rect 1567 649 1601 683
rect 1587 438 1621 472
rect 1663 -17 1697 17
rect 1663 649 1697 683
rect 1759 -17 1793 17
rect 1759 649 1793 683
rect 1855 -17 1889 17
rect 1855 649 1889 683
<< metal1 >>
rect 0 -48 1920 48
rect 0 618 1920 714
rect 137 166 183 224
rect 146 181 182 209
rect 154 179 426 207
rect 393 166 439 224
rect 402 179 430 209
rect 519 230 577 276
rect 519 366 577 412
rect 534 239 562 403
rect 575 104 633 150
rect 590 113 1042 141
rect 863 298 921 344
rect 878 307 1042 335
rect 999 104 1057 150
rect 999 298 1057 344
rect 1014 113 1042 269
rect 1018 241 1114 269
rect 1086 243 1114 469
rect 1090 441 1618 469
rect 1151 104 1209 150
rect 1166 113 1294 141
rect 1255 172 1313 218
rect 1270 113 1298 209
rect 1285 190 1355 258
rect 1327 230 1385 276
rect 1327 366 1385 412
rect 1342 239 1370 403
rect 1575 432 1633 478
<< labels >>
flabel locali s 240 259 240 259 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 144 333 144 333 0 FreeSans 200 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -48 1920 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 960 144 960 144 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 960 477 960 477 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 618 1920 714 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 1776 259 1776 259 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1920 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 289 1920 666
string MASKHINTS_NSDM 0 0 1920 360
string MASKHINTS_PSDM 0 360 1920 666
<< end >>
