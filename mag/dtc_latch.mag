magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -303 3170 2931 3178
rect -1018 3050 3646 3170
rect -1178 2930 3806 3050
rect -1260 346 3888 2930
rect -1060 -856 3688 346
rect -1018 -1240 3646 -856
<< nwell >>
rect 200 404 828 1526
rect 1800 404 2428 1526
<< mvpsubdiff >>
rect 1264 1421 1364 1446
rect 1264 509 1289 1421
rect 1339 509 1364 1421
rect 1264 484 1364 509
<< mvnsubdiff >>
rect 280 1421 380 1446
rect 280 509 305 1421
rect 355 509 380 1421
rect 280 484 380 509
rect 2248 1421 2348 1446
rect 2248 509 2273 1421
rect 2323 509 2348 1421
rect 2248 484 2348 509
<< mvpsubdiffcont >>
rect 1289 509 1339 1421
<< mvnsubdiffcont >>
rect 305 509 355 1421
rect 2273 509 2323 1421
<< locali >>
rect 280 1421 380 1446
rect 280 1416 305 1421
rect 355 1416 380 1421
rect 280 514 300 1416
rect 360 514 380 1416
rect 280 509 305 514
rect 355 509 380 514
rect 280 484 380 509
rect 1264 1421 1364 1446
rect 1264 1416 1289 1421
rect 1339 1416 1364 1421
rect 1264 514 1284 1416
rect 1344 514 1364 1416
rect 1264 509 1289 514
rect 1339 509 1364 514
rect 1264 484 1364 509
rect 2248 1421 2348 1446
rect 2248 1416 2273 1421
rect 2323 1416 2348 1421
rect 2248 514 2268 1416
rect 2328 514 2348 1416
rect 2248 509 2273 514
rect 2323 509 2348 514
rect 2248 484 2348 509
<< viali >>
rect 300 514 305 1416
rect 305 514 355 1416
rect 355 514 360 1416
rect 1284 514 1289 1416
rect 1289 514 1339 1416
rect 1339 514 1344 1416
rect 2268 514 2273 1416
rect 2273 514 2323 1416
rect 2323 514 2328 1416
<< metal1 >>
rect 957 1904 1037 1918
rect 957 1852 971 1904
rect 1023 1852 1037 1904
rect 957 1838 1037 1852
rect 1264 1904 1364 1918
rect 1264 1852 1288 1904
rect 1340 1852 1364 1904
rect 280 1784 380 1798
rect 280 1732 304 1784
rect 356 1732 380 1784
rect 280 1416 380 1732
rect 505 1664 585 1678
rect 505 1612 519 1664
rect 571 1612 585 1664
rect 505 1598 585 1612
rect 280 514 300 1416
rect 360 514 380 1416
rect 522 596 568 1598
rect 663 1544 743 1558
rect 663 1492 677 1544
rect 729 1492 743 1544
rect 663 1478 743 1492
rect 680 596 726 1478
rect 974 584 1020 1838
rect 1115 1544 1195 1558
rect 1115 1492 1129 1544
rect 1181 1492 1195 1544
rect 1115 1478 1195 1492
rect 1132 584 1178 1478
rect 1264 1416 1364 1852
rect 1591 1904 1671 1918
rect 1591 1852 1605 1904
rect 1657 1852 1671 1904
rect 1591 1838 1671 1852
rect 1433 1544 1513 1558
rect 1433 1492 1447 1544
rect 1499 1492 1513 1544
rect 1433 1478 1513 1492
rect 280 494 380 514
rect 601 212 647 537
rect 1053 212 1099 534
rect 1264 514 1284 1416
rect 1344 514 1364 1416
rect 1450 584 1496 1478
rect 1608 584 1654 1838
rect 2248 1784 2348 1798
rect 2248 1732 2272 1784
rect 2324 1732 2348 1784
rect 2043 1664 2123 1678
rect 2043 1612 2057 1664
rect 2109 1612 2123 1664
rect 2043 1598 2123 1612
rect 1885 1544 1965 1558
rect 1885 1492 1899 1544
rect 1951 1492 1965 1544
rect 1885 1478 1965 1492
rect 1902 596 1948 1478
rect 2060 596 2106 1598
rect 2248 1416 2348 1732
rect 1264 494 1364 514
rect 1529 332 1575 534
rect 1981 332 2027 537
rect 2248 514 2268 1416
rect 2328 514 2348 1416
rect 2248 494 2348 514
rect 1512 318 1592 332
rect 1512 266 1526 318
rect 1578 266 1592 318
rect 1512 252 1592 266
rect 1964 318 2044 332
rect 1964 266 1978 318
rect 2030 266 2044 318
rect 1964 252 2044 266
rect 584 198 664 212
rect 584 146 598 198
rect 650 146 664 198
rect 584 132 664 146
rect 1036 198 1116 212
rect 1036 146 1050 198
rect 1102 146 1116 198
rect 1036 132 1116 146
<< via1 >>
rect 971 1852 1023 1904
rect 1288 1852 1340 1904
rect 304 1732 356 1784
rect 519 1612 571 1664
rect 677 1492 729 1544
rect 1129 1492 1181 1544
rect 1605 1852 1657 1904
rect 1447 1492 1499 1544
rect 2272 1732 2324 1784
rect 2057 1612 2109 1664
rect 1899 1492 1951 1544
rect 1526 266 1578 318
rect 1978 266 2030 318
rect 598 146 650 198
rect 1050 146 1102 198
<< metal2 >>
rect 242 1904 2386 1910
rect 242 1852 971 1904
rect 1023 1852 1288 1904
rect 1340 1852 1605 1904
rect 1657 1852 2386 1904
rect 242 1846 2386 1852
rect 82 1784 2546 1790
rect 82 1732 304 1784
rect 356 1732 2272 1784
rect 2324 1732 2546 1784
rect 82 1726 2546 1732
rect 0 1664 2628 1670
rect 0 1612 519 1664
rect 571 1612 2057 1664
rect 2109 1612 2628 1664
rect 0 1606 2628 1612
rect 663 1544 1195 1550
rect 663 1492 677 1544
rect 729 1492 1129 1544
rect 1181 1492 1195 1544
rect 663 1486 1195 1492
rect 1433 1544 1965 1550
rect 1433 1492 1447 1544
rect 1499 1492 1899 1544
rect 1951 1492 1965 1544
rect 1433 1486 1965 1492
rect 242 380 2386 444
rect 1042 318 2044 324
rect 1042 266 1526 318
rect 1578 266 1978 318
rect 2030 266 2044 318
rect 1042 260 2044 266
rect 584 198 1586 204
rect 584 146 598 198
rect 650 146 1050 198
rect 1102 146 1586 198
rect 584 140 1586 146
rect 242 20 2386 84
use dtcdev_p_w4_l0p5_f1  XM7_0
timestamp 0
transform 1 0 624 0 1 948
box -144 -464 144 498
use dtcdev_p_w4_l0p5_f1  XM8_0
timestamp 0
transform 1 0 2004 0 1 948
box -144 -464 144 498
use dtcdev_n_w1_l0p5_f1  XM9_0
timestamp 0
transform 1 0 1076 0 1 641
box -108 -157 108 157
use dtcdev_n_w1_l0p5_f1  XM10_0
timestamp 0
transform 1 0 1552 0 1 641
box -108 -157 108 157
<< labels >>
rlabel metal2 597 152 637 192 7 OUTN
port 1 w
rlabel metal2 1047 272 1087 312 7 OUTP
port 2 w
rlabel metal2 247 392 287 432 7 VSS
port 3 w
rlabel metal2 247 32 287 72 7 VSS
rlabel metal2 1446 1498 1486 1538 7 OUTN
rlabel metal2 676 1498 716 1538 7 OUTP
rlabel metal2 5 1618 45 1658 7 TL
port 4 w
rlabel metal2 87 1738 127 1778 7 VDD
port 5 w
rlabel metal2 247 1858 287 1898 7 VSS
<< end >>
