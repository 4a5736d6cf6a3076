magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -873 2818 2465 2826
rect -977 2734 2465 2818
rect -1200 2726 2465 2734
rect -1200 2642 2720 2726
rect -1200 2542 3048 2642
rect -1260 -42 3168 2542
rect -1200 -1044 3168 -42
rect -977 -1148 3168 -1044
rect -952 -1240 3168 -1148
rect -952 -1248 2386 -1240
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
rect 60 1460 160 1474
rect 60 1408 84 1460
rect 136 1408 160 1460
rect 60 1148 160 1408
rect 229 1460 309 1474
rect 229 1408 243 1460
rect 295 1408 309 1460
rect 229 1394 309 1408
rect 60 246 80 1148
rect 140 246 160 1148
rect 246 316 292 1394
rect 404 316 450 1486
rect 515 1460 595 1474
rect 515 1408 529 1460
rect 581 1408 595 1460
rect 515 1394 595 1408
rect 532 316 578 1394
rect 967 1368 1047 1382
rect 967 1316 981 1368
rect 1033 1316 1047 1368
rect 967 1302 1047 1316
rect 673 1276 753 1290
rect 673 1224 687 1276
rect 739 1224 753 1276
rect 673 1210 753 1224
rect 690 316 736 1210
rect 984 328 1030 1302
rect 1142 328 1188 1486
rect 1325 1368 1405 1382
rect 1325 1316 1339 1368
rect 1391 1316 1405 1368
rect 1325 1302 1405 1316
rect 1688 1368 1788 1382
rect 1688 1316 1712 1368
rect 1764 1316 1788 1368
rect 1342 328 1388 1302
rect 1483 1276 1563 1290
rect 1483 1224 1497 1276
rect 1549 1224 1563 1276
rect 1483 1210 1563 1224
rect 1500 328 1546 1210
rect 1688 1148 1788 1316
rect 60 226 160 246
rect 325 92 371 266
rect 611 184 657 266
rect 594 170 674 184
rect 594 118 608 170
rect 660 118 674 170
rect 594 104 674 118
rect 1063 92 1109 269
rect 1421 184 1467 269
rect 1688 246 1708 1148
rect 1768 246 1788 1148
rect 1688 226 1788 246
rect 1404 170 1484 184
rect 1404 118 1418 170
rect 1470 118 1484 170
rect 1404 104 1484 118
rect 308 78 388 92
rect 308 26 322 78
rect 374 26 388 78
rect 308 12 388 26
rect 1046 78 1126 92
rect 1046 26 1060 78
rect 1112 26 1126 78
rect 1046 12 1126 26
<< via1 >>
rect 401 1500 453 1552
rect 1139 1500 1191 1552
rect 84 1408 136 1460
rect 243 1408 295 1460
rect 529 1408 581 1460
rect 981 1316 1033 1368
rect 687 1224 739 1276
rect 1339 1316 1391 1368
rect 1712 1316 1764 1368
rect 1497 1224 1549 1276
rect 608 118 660 170
rect 1418 118 1470 170
rect 322 26 374 78
rect 1060 26 1112 78
<< metal2 >>
rect 283 1552 1205 1558
rect 283 1500 401 1552
rect 453 1500 1139 1552
rect 1191 1500 1205 1552
rect 283 1494 1205 1500
rect 70 1460 1460 1466
rect 70 1408 84 1460
rect 136 1408 243 1460
rect 295 1408 529 1460
rect 581 1408 1460 1460
rect 70 1402 1460 1408
rect 123 1368 1778 1374
rect 123 1316 981 1368
rect 1033 1316 1339 1368
rect 1391 1316 1712 1368
rect 1764 1316 1778 1368
rect 123 1310 1778 1316
rect 0 1276 1908 1282
rect 0 1224 687 1276
rect 739 1224 1497 1276
rect 1549 1224 1908 1276
rect 0 1218 1908 1224
rect 283 170 1908 176
rect 283 118 608 170
rect 660 118 1418 170
rect 1470 118 1908 170
rect 283 112 1908 118
rect 308 78 1908 84
rect 308 26 322 78
rect 374 26 1060 78
rect 1112 26 1908 78
rect 308 20 1908 26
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
rlabel metal2 321 32 361 72 7 CLK
port 1 w
rlabel metal2 288 124 328 164 7 CLKB
port 2 w
rlabel metal2 288 1506 328 1546 7 CLKB
rlabel metal2 5 1230 45 1270 7 CLKI
port 3 w
rlabel metal2 128 1322 168 1362 7 VDD
port 4 w
rlabel metal2 83 1414 123 1454 7 VSS
port 5 w
<< end >>
