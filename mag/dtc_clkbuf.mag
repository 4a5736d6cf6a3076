magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -24 3170 3328 3290
rect -184 3058 3328 3170
rect -293 2938 3328 3058
rect -1200 -896 3328 2938
rect -952 -1008 3328 -896
rect -666 -1128 3328 -1008
rect -344 -1240 3328 -1128
<< nwell >>
rect 882 284 1868 1406
<< mvpsubdiff >>
rect 60 1301 160 1326
rect 60 389 85 1301
rect 135 389 160 1301
rect 60 364 160 389
<< mvnsubdiff >>
rect 1688 1301 1788 1326
rect 1688 389 1713 1301
rect 1763 389 1788 1301
rect 1688 364 1788 389
<< mvpsubdiffcont >>
rect 85 389 135 1301
<< mvnsubdiffcont >>
rect 1713 389 1763 1301
<< locali >>
rect 60 1301 160 1326
rect 60 1296 85 1301
rect 135 1296 160 1301
rect 60 394 80 1296
rect 140 394 160 1296
rect 60 389 85 394
rect 135 389 160 394
rect 60 364 160 389
rect 1688 1301 1788 1326
rect 1688 1296 1713 1301
rect 1763 1296 1788 1301
rect 1688 394 1708 1296
rect 1768 394 1788 1296
rect 1688 389 1713 394
rect 1763 389 1788 394
rect 1688 364 1788 389
<< viali >>
rect 80 394 85 1296
rect 85 394 135 1296
rect 135 394 140 1296
rect 1708 394 1713 1296
rect 1713 394 1763 1296
rect 1763 394 1768 1296
<< metal1 >>
rect 967 1784 1047 1798
rect 967 1732 981 1784
rect 1033 1732 1047 1784
rect 967 1718 1047 1732
rect 1325 1784 1405 1798
rect 1325 1732 1339 1784
rect 1391 1732 1405 1784
rect 1325 1718 1405 1732
rect 1688 1784 1788 1798
rect 1688 1732 1712 1784
rect 1764 1732 1788 1784
rect 60 1664 160 1678
rect 60 1612 84 1664
rect 136 1612 160 1664
rect 60 1296 160 1612
rect 229 1664 309 1678
rect 229 1612 243 1664
rect 295 1612 309 1664
rect 229 1598 309 1612
rect 515 1664 595 1678
rect 515 1612 529 1664
rect 581 1612 595 1664
rect 515 1598 595 1612
rect 60 394 80 1296
rect 140 394 160 1296
rect 246 464 292 1598
rect 387 1424 467 1438
rect 387 1372 401 1424
rect 453 1372 467 1424
rect 387 1358 467 1372
rect 404 464 450 1358
rect 532 464 578 1598
rect 673 1544 753 1558
rect 673 1492 687 1544
rect 739 1492 753 1544
rect 673 1478 753 1492
rect 690 464 736 1478
rect 984 476 1030 1718
rect 1125 1424 1205 1438
rect 1125 1372 1139 1424
rect 1191 1372 1205 1424
rect 1125 1358 1205 1372
rect 1142 476 1188 1358
rect 1342 476 1388 1718
rect 1483 1544 1563 1558
rect 1483 1492 1497 1544
rect 1549 1492 1563 1544
rect 1483 1478 1563 1492
rect 1500 476 1546 1478
rect 1688 1296 1788 1732
rect 60 374 160 394
rect 325 332 371 414
rect 308 318 388 332
rect 308 266 322 318
rect 374 266 388 318
rect 308 252 388 266
rect 611 212 657 414
rect 1063 332 1109 417
rect 1046 318 1126 332
rect 1046 266 1060 318
rect 1112 266 1126 318
rect 1046 252 1126 266
rect 1421 212 1467 417
rect 1688 394 1708 1296
rect 1768 394 1788 1296
rect 1688 374 1788 394
rect 594 198 674 212
rect 594 146 608 198
rect 660 146 674 198
rect 594 132 674 146
rect 1404 198 1484 212
rect 1404 146 1418 198
rect 1470 146 1484 198
rect 1404 132 1484 146
<< via1 >>
rect 981 1732 1033 1784
rect 1339 1732 1391 1784
rect 1712 1732 1764 1784
rect 84 1612 136 1664
rect 243 1612 295 1664
rect 529 1612 581 1664
rect 401 1372 453 1424
rect 687 1492 739 1544
rect 1139 1372 1191 1424
rect 1497 1492 1549 1544
rect 322 266 374 318
rect 1060 266 1112 318
rect 608 146 660 198
rect 1418 146 1470 198
<< metal2 >>
rect 1236 1966 2068 2030
rect 1076 1846 2068 1910
rect 967 1784 2068 1790
rect 967 1732 981 1784
rect 1033 1732 1339 1784
rect 1391 1732 1712 1784
rect 1764 1732 2068 1784
rect 967 1726 2068 1732
rect 70 1664 2068 1670
rect 70 1612 84 1664
rect 136 1612 243 1664
rect 295 1612 529 1664
rect 581 1612 2068 1664
rect 70 1606 2068 1612
rect 673 1544 2068 1550
rect 673 1492 687 1544
rect 739 1492 1497 1544
rect 1549 1492 2068 1544
rect 673 1486 2068 1492
rect 387 1424 2068 1430
rect 387 1372 401 1424
rect 453 1372 1139 1424
rect 1191 1372 2068 1424
rect 387 1366 2068 1372
rect 308 318 2068 324
rect 308 266 322 318
rect 374 266 1060 318
rect 1112 266 2068 318
rect 308 260 2068 266
rect 594 198 2068 204
rect 594 146 608 198
rect 660 146 1418 198
rect 1470 146 2068 198
rect 594 140 2068 146
rect 916 20 2068 84
use dtcdev_n_w0p84_l0p5_f1  XMCKN1_0
timestamp 0
transform 1 0 348 0 1 505
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMCKN2_0
timestamp 0
transform 1 0 634 0 1 505
box -108 -141 108 141
use dtcdev_p_w1p68_l0p5_f1  XMCKP1_0
timestamp 0
transform 1 0 1086 0 1 596
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMCKP2_0
timestamp 0
transform 1 0 1444 0 1 596
box -144 -232 144 266
<< labels >>
rlabel metal2 321 272 361 312 7 CLK
port 1 w
rlabel metal2 607 152 647 192 7 CLKB
port 2 w
rlabel metal2 921 32 961 72 7 CLKI
port 3 w
rlabel metal2 400 1378 440 1418 7 CLKB
rlabel metal2 686 1498 726 1538 7 CLKI
rlabel metal2 1081 1858 1121 1898 7 TAIL
port 4 w
rlabel metal2 1241 1978 1281 2018 7 TL
port 5 w
rlabel metal2 980 1738 1020 1778 7 VDD
port 6 w
rlabel metal2 83 1618 123 1658 7 VSS
port 7 w
<< end >>
