magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -321 3290 2279 3298
rect -1260 3058 2279 3290
rect -1260 2690 2504 3058
rect -1260 2666 2572 2690
rect -1260 1584 2584 2666
rect -1260 -1000 2732 1584
rect -1260 -1120 2572 -1000
rect -1260 -1240 2412 -1120
rect -902 -1248 1698 -1240
<< nwell >>
rect 696 284 1324 1406
<< mvpsubdiff >>
rect 60 1301 160 1326
rect 60 389 85 1301
rect 135 389 160 1301
rect 60 364 160 389
<< mvnsubdiff >>
rect 1144 1301 1244 1326
rect 1144 389 1169 1301
rect 1219 389 1244 1301
rect 1144 364 1244 389
<< mvpsubdiffcont >>
rect 85 389 135 1301
<< mvnsubdiffcont >>
rect 1169 389 1219 1301
<< locali >>
rect 60 1301 160 1326
rect 60 1296 85 1301
rect 135 1296 160 1301
rect 60 394 80 1296
rect 140 394 160 1296
rect 60 389 85 394
rect 135 389 160 394
rect 60 364 160 389
rect 1144 1301 1244 1326
rect 1144 1296 1169 1301
rect 1219 1296 1244 1301
rect 1144 394 1164 1296
rect 1224 394 1244 1296
rect 1144 389 1169 394
rect 1219 389 1244 394
rect 1144 364 1244 389
<< viali >>
rect 80 394 85 1296
rect 85 394 135 1296
rect 135 394 140 1296
rect 1164 394 1169 1296
rect 1169 394 1219 1296
rect 1219 394 1224 1296
<< metal1 >>
rect 939 2024 1019 2038
rect 939 1972 953 2024
rect 1005 1972 1019 2024
rect 939 1958 1019 1972
rect 487 1904 567 1918
rect 487 1852 501 1904
rect 553 1852 567 1904
rect 487 1838 567 1852
rect 60 1664 160 1678
rect 60 1612 84 1664
rect 136 1612 160 1664
rect 60 1296 160 1612
rect 229 1664 309 1678
rect 229 1612 243 1664
rect 295 1612 309 1664
rect 229 1598 309 1612
rect 60 394 80 1296
rect 140 394 160 1296
rect 246 464 292 1598
rect 504 464 550 1838
rect 781 1784 861 1798
rect 781 1732 795 1784
rect 847 1732 861 1784
rect 781 1718 861 1732
rect 798 476 844 1718
rect 956 476 1002 1958
rect 1144 1784 1244 1798
rect 1144 1732 1168 1784
rect 1220 1732 1244 1784
rect 1144 1296 1244 1732
rect 60 374 160 394
rect 375 92 421 414
rect 877 212 923 417
rect 1144 394 1164 1296
rect 1224 394 1244 1296
rect 1144 374 1244 394
rect 860 198 940 212
rect 860 146 874 198
rect 926 146 940 198
rect 860 132 940 146
rect 358 78 438 92
rect 358 26 372 78
rect 424 26 438 78
rect 358 12 438 26
<< via1 >>
rect 953 1972 1005 2024
rect 501 1852 553 1904
rect 84 1612 136 1664
rect 243 1612 295 1664
rect 795 1732 847 1784
rect 1168 1732 1220 1784
rect 874 146 926 198
rect 372 26 424 78
<< metal2 >>
rect 0 2024 1019 2030
rect 0 1972 953 2024
rect 1005 1972 1019 2024
rect 0 1966 1019 1972
rect 0 1904 992 1910
rect 0 1852 501 1904
rect 553 1852 992 1904
rect 0 1846 992 1852
rect 0 1784 1234 1790
rect 0 1732 795 1784
rect 847 1732 1168 1784
rect 1220 1732 1234 1784
rect 0 1726 1234 1732
rect 0 1664 512 1670
rect 0 1612 84 1664
rect 136 1612 243 1664
rect 295 1612 512 1664
rect 0 1606 512 1612
rect 0 1486 1152 1550
rect 0 1366 1312 1430
rect 0 260 1472 324
rect 0 198 1312 204
rect 0 146 874 198
rect 926 146 1312 198
rect 0 140 1312 146
rect 0 78 1152 84
rect 0 26 372 78
rect 424 26 1152 78
rect 0 20 1152 26
use dtcdev_n_w3_l1_f1  XMtail1_0
timestamp 0
transform 1 0 398 0 1 721
box -158 -357 158 357
use dtcdev_p_w4_l0p5_f1  XMtail2_0
timestamp 0
transform 1 0 900 0 1 828
box -144 -464 144 498
<< labels >>
rlabel metal2 5 272 45 312 7 CLK
port 1 w
rlabel metal2 5 152 45 192 7 CLKB
port 2 w
rlabel metal2 5 32 45 72 7 CLKI
port 3 w
rlabel metal2 5 1378 45 1418 7 CLKB
rlabel metal2 5 1498 45 1538 7 CLKI
rlabel metal2 5 1858 45 1898 7 TAIL
port 4 w
rlabel metal2 5 1978 45 2018 7 TL
port 5 w
rlabel metal2 5 1738 45 1778 7 VDD
port 6 w
rlabel metal2 5 1618 45 1658 7 VSS
port 7 w
<< end >>
