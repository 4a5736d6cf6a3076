magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -873 2734 2465 2826
rect -873 2726 2823 2734
rect -1067 2642 2823 2726
rect -1200 2550 2823 2642
rect -1200 2518 3048 2550
rect -1200 1436 3128 2518
rect -1200 -1044 3168 1436
rect -952 -1148 3168 -1044
rect -952 -1156 2744 -1148
rect -747 -1240 2744 -1156
rect -666 -1248 2744 -1240
<< nwell >>
rect 882 136 1868 1258
<< mvpsubdiff >>
rect 60 1153 160 1178
rect 60 241 85 1153
rect 135 241 160 1153
rect 60 216 160 241
<< mvnsubdiff >>
rect 1688 1153 1788 1178
rect 1688 241 1713 1153
rect 1763 241 1788 1153
rect 1688 216 1788 241
<< mvpsubdiffcont >>
rect 85 241 135 1153
<< mvnsubdiffcont >>
rect 1713 241 1763 1153
<< locali >>
rect 60 1153 160 1178
rect 60 1148 85 1153
rect 135 1148 160 1153
rect 60 246 80 1148
rect 140 246 160 1148
rect 60 241 85 246
rect 135 241 160 246
rect 60 216 160 241
rect 1688 1153 1788 1178
rect 1688 1148 1713 1153
rect 1763 1148 1788 1153
rect 1688 246 1708 1148
rect 1768 246 1788 1148
rect 1688 241 1713 246
rect 1763 241 1788 246
rect 1688 216 1788 241
<< viali >>
rect 80 246 85 1148
rect 85 246 135 1148
rect 135 246 140 1148
rect 1708 246 1713 1148
rect 1713 246 1763 1148
rect 1763 246 1768 1148
<< metal1 >>
rect 387 1552 467 1566
rect 387 1500 401 1552
rect 453 1500 467 1552
rect 387 1486 467 1500
rect 1125 1552 1205 1566
rect 1125 1500 1139 1552
rect 1191 1500 1205 1552
rect 1125 1486 1205 1500
rect 60 1368 160 1382
rect 60 1316 84 1368
rect 136 1316 160 1368
rect 60 1148 160 1316
rect 229 1368 309 1382
rect 229 1316 243 1368
rect 295 1316 309 1368
rect 229 1302 309 1316
rect 60 246 80 1148
rect 140 246 160 1148
rect 246 316 292 1302
rect 404 316 450 1486
rect 673 1460 753 1474
rect 673 1408 687 1460
rect 739 1408 753 1460
rect 673 1394 753 1408
rect 515 1368 595 1382
rect 515 1316 529 1368
rect 581 1316 595 1368
rect 515 1302 595 1316
rect 532 316 578 1302
rect 690 316 736 1394
rect 967 1276 1047 1290
rect 967 1224 981 1276
rect 1033 1224 1047 1276
rect 967 1210 1047 1224
rect 984 328 1030 1210
rect 1142 328 1188 1486
rect 1483 1460 1563 1474
rect 1483 1408 1497 1460
rect 1549 1408 1563 1460
rect 1483 1394 1563 1408
rect 1325 1276 1405 1290
rect 1325 1224 1339 1276
rect 1391 1224 1405 1276
rect 1325 1210 1405 1224
rect 1342 328 1388 1210
rect 1500 328 1546 1394
rect 1688 1276 1788 1290
rect 1688 1224 1712 1276
rect 1764 1224 1788 1276
rect 1688 1148 1788 1224
rect 60 226 160 246
rect 325 184 371 266
rect 308 170 388 184
rect 308 118 322 170
rect 374 118 388 170
rect 308 104 388 118
rect 611 92 657 266
rect 1063 184 1109 269
rect 1046 170 1126 184
rect 1046 118 1060 170
rect 1112 118 1126 170
rect 1046 104 1126 118
rect 1421 92 1467 269
rect 1688 246 1708 1148
rect 1768 246 1788 1148
rect 1688 226 1788 246
rect 594 78 674 92
rect 594 26 608 78
rect 660 26 674 78
rect 594 12 674 26
rect 1404 78 1484 92
rect 1404 26 1418 78
rect 1470 26 1484 78
rect 1404 12 1484 26
<< via1 >>
rect 401 1500 453 1552
rect 1139 1500 1191 1552
rect 84 1316 136 1368
rect 243 1316 295 1368
rect 687 1408 739 1460
rect 529 1316 581 1368
rect 981 1224 1033 1276
rect 1497 1408 1549 1460
rect 1339 1224 1391 1276
rect 1712 1224 1764 1276
rect 322 118 374 170
rect 1060 118 1112 170
rect 608 26 660 78
rect 1418 26 1470 78
<< metal2 >>
rect 387 1552 1205 1558
rect 387 1500 401 1552
rect 453 1500 1139 1552
rect 1191 1500 1205 1552
rect 387 1494 1205 1500
rect 193 1460 1563 1466
rect 193 1408 687 1460
rect 739 1408 1497 1460
rect 1549 1408 1563 1460
rect 193 1402 1563 1408
rect 70 1368 1460 1374
rect 70 1316 84 1368
rect 136 1316 243 1368
rect 295 1316 529 1368
rect 581 1316 1460 1368
rect 70 1310 1460 1316
rect 353 1276 1778 1282
rect 353 1224 981 1276
rect 1033 1224 1339 1276
rect 1391 1224 1712 1276
rect 1764 1224 1778 1276
rect 353 1218 1778 1224
rect 308 170 1908 176
rect 308 118 322 170
rect 374 118 1060 170
rect 1112 118 1908 170
rect 308 112 1908 118
rect 513 78 1484 84
rect 513 26 608 78
rect 660 26 1418 78
rect 1470 26 1484 78
rect 513 20 1484 26
use dtcdev_n_w0p84_l0p5_f1  XMCKN1_0
timestamp 0
transform 1 0 348 0 1 357
box -108 -141 108 141
use dtcdev_n_w2_l0p5_f1  XMCKN2_0
timestamp 0
transform 1 0 634 0 1 473
box -108 -257 108 257
use dtcdev_p_w1p68_l0p5_f1  XMCKP1_0
timestamp 0
transform 1 0 1086 0 1 448
box -144 -232 144 266
use dtcdev_p_w4_l0p5_f1  XMCKP2_0
timestamp 0
transform 1 0 1444 0 1 680
box -144 -464 144 498
<< labels >>
rlabel metal2 321 124 361 164 7 CLK
port 1 w
rlabel metal2 518 32 558 72 7 CLKB
port 2 w
rlabel metal2 400 1506 440 1546 7 CLKB
rlabel metal2 198 1414 238 1454 7 CLKI
port 3 w
rlabel metal2 358 1230 398 1270 7 VDD
port 4 w
rlabel metal2 83 1322 123 1362 7 VSS
port 5 w
<< end >>
