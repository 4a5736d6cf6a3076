magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -303 2362 4103 2370
rect -432 2250 4232 2362
rect -980 2098 4780 2250
rect -1060 1344 4860 2098
rect -1072 -1240 4872 1344
rect -676 -1248 4476 -1240
<< nwell >>
rect 200 164 828 838
rect 2972 164 3600 838
<< mvpsubdiff >>
rect 1850 733 1950 758
rect 1850 269 1875 733
rect 1925 269 1950 733
rect 1850 244 1950 269
<< mvnsubdiff >>
rect 280 733 380 758
rect 280 269 305 733
rect 355 269 380 733
rect 280 244 380 269
rect 3420 733 3520 758
rect 3420 269 3445 733
rect 3495 269 3520 733
rect 3420 244 3520 269
<< mvpsubdiffcont >>
rect 1875 269 1925 733
<< mvnsubdiffcont >>
rect 305 269 355 733
rect 3445 269 3495 733
<< locali >>
rect 280 733 380 758
rect 280 728 305 733
rect 355 728 380 733
rect 280 274 300 728
rect 360 274 380 728
rect 280 269 305 274
rect 355 269 380 274
rect 280 244 380 269
rect 1850 733 1950 758
rect 1850 728 1875 733
rect 1925 728 1950 733
rect 1850 274 1870 728
rect 1930 274 1950 728
rect 1850 269 1875 274
rect 1925 269 1950 274
rect 1850 244 1950 269
rect 3420 733 3520 758
rect 3420 728 3445 733
rect 3495 728 3520 733
rect 3420 274 3440 728
rect 3500 274 3520 728
rect 3420 269 3445 274
rect 3495 269 3520 274
rect 3420 244 3520 269
<< viali >>
rect 300 274 305 728
rect 305 274 355 728
rect 355 274 360 728
rect 1870 274 1875 728
rect 1875 274 1925 728
rect 1925 274 1930 728
rect 3440 274 3445 728
rect 3445 274 3495 728
rect 3495 274 3500 728
<< metal1 >>
rect 957 1096 1037 1110
rect 957 1044 971 1096
rect 1023 1044 1037 1096
rect 957 1030 1037 1044
rect 1415 1096 1495 1110
rect 1415 1044 1429 1096
rect 1481 1044 1495 1096
rect 1415 1030 1495 1044
rect 1543 1096 1623 1110
rect 1543 1044 1557 1096
rect 1609 1044 1623 1096
rect 1543 1030 1623 1044
rect 1850 1096 1950 1110
rect 1850 1044 1874 1096
rect 1926 1044 1950 1096
rect 280 976 380 990
rect 280 924 304 976
rect 356 924 380 976
rect 280 728 380 924
rect 505 976 585 990
rect 505 924 519 976
rect 571 924 585 976
rect 505 910 585 924
rect 280 274 300 728
rect 360 274 380 728
rect 522 356 568 910
rect 663 856 743 870
rect 663 804 677 856
rect 729 804 743 856
rect 663 790 743 804
rect 680 356 726 790
rect 974 344 1020 1030
rect 1432 344 1478 1030
rect 1560 344 1606 1030
rect 1701 856 1781 870
rect 1701 804 1715 856
rect 1767 804 1781 856
rect 1701 790 1781 804
rect 1718 344 1764 790
rect 1850 728 1950 1044
rect 2177 1096 2257 1110
rect 2177 1044 2191 1096
rect 2243 1044 2257 1096
rect 2177 1030 2257 1044
rect 2305 1096 2385 1110
rect 2305 1044 2319 1096
rect 2371 1044 2385 1096
rect 2305 1030 2385 1044
rect 2763 1096 2843 1110
rect 2763 1044 2777 1096
rect 2829 1044 2843 1096
rect 2763 1030 2843 1044
rect 2019 856 2099 870
rect 2019 804 2033 856
rect 2085 804 2099 856
rect 2019 790 2099 804
rect 280 254 380 274
rect 601 92 647 297
rect 1203 212 1249 294
rect 1639 212 1685 294
rect 1850 274 1870 728
rect 1930 274 1950 728
rect 2036 344 2082 790
rect 2194 344 2240 1030
rect 2322 344 2368 1030
rect 2780 344 2826 1030
rect 3215 976 3295 990
rect 3215 924 3229 976
rect 3281 924 3295 976
rect 3215 910 3295 924
rect 3420 976 3520 990
rect 3420 924 3444 976
rect 3496 924 3520 976
rect 3057 856 3137 870
rect 3057 804 3071 856
rect 3123 804 3137 856
rect 3057 790 3137 804
rect 3074 356 3120 790
rect 3232 356 3278 910
rect 3420 728 3520 924
rect 1850 254 1950 274
rect 2115 212 2161 294
rect 2551 212 2597 294
rect 1186 198 1266 212
rect 1186 146 1200 198
rect 1252 146 1266 198
rect 1186 132 1266 146
rect 1622 198 1702 212
rect 1622 146 1636 198
rect 1688 146 1702 198
rect 1622 132 1702 146
rect 2098 198 2178 212
rect 2098 146 2112 198
rect 2164 146 2178 198
rect 2098 132 2178 146
rect 2534 198 2614 212
rect 2534 146 2548 198
rect 2600 146 2614 198
rect 2534 132 2614 146
rect 3153 92 3199 297
rect 3420 274 3440 728
rect 3500 274 3520 728
rect 3420 254 3520 274
rect 584 78 664 92
rect 584 26 598 78
rect 650 26 664 78
rect 584 12 664 26
rect 3136 78 3216 92
rect 3136 26 3150 78
rect 3202 26 3216 78
rect 3136 12 3216 26
<< via1 >>
rect 971 1044 1023 1096
rect 1429 1044 1481 1096
rect 1557 1044 1609 1096
rect 1874 1044 1926 1096
rect 304 924 356 976
rect 519 924 571 976
rect 677 804 729 856
rect 1715 804 1767 856
rect 2191 1044 2243 1096
rect 2319 1044 2371 1096
rect 2777 1044 2829 1096
rect 2033 804 2085 856
rect 3229 924 3281 976
rect 3444 924 3496 976
rect 3071 804 3123 856
rect 1200 146 1252 198
rect 1636 146 1688 198
rect 2112 146 2164 198
rect 2548 146 2600 198
rect 598 26 650 78
rect 3150 26 3202 78
<< metal2 >>
rect 828 1096 2972 1102
rect 828 1044 971 1096
rect 1023 1044 1429 1096
rect 1481 1044 1557 1096
rect 1609 1044 1874 1096
rect 1926 1044 2191 1096
rect 2243 1044 2319 1096
rect 2371 1044 2777 1096
rect 2829 1044 2972 1096
rect 828 1038 2972 1044
rect 290 976 3510 982
rect 290 924 304 976
rect 356 924 519 976
rect 571 924 3229 976
rect 3281 924 3444 976
rect 3496 924 3510 976
rect 290 918 3510 924
rect 663 856 1052 862
rect 663 804 677 856
rect 729 804 1052 856
rect 663 798 1052 804
rect 1628 856 1781 862
rect 1628 804 1715 856
rect 1767 804 1781 856
rect 1628 798 1781 804
rect 2019 856 2172 862
rect 2019 804 2033 856
rect 2085 804 2172 856
rect 2019 798 2172 804
rect 2748 856 3137 862
rect 2748 804 3071 856
rect 3123 804 3137 856
rect 2748 798 3137 804
rect 988 198 1702 204
rect 988 146 1200 198
rect 1252 146 1636 198
rect 1688 146 1702 198
rect 988 140 1702 146
rect 2098 198 2812 204
rect 2098 146 2112 198
rect 2164 146 2548 198
rect 2600 146 2812 198
rect 2098 140 2812 146
rect 188 78 3612 84
rect 188 26 598 78
rect 650 26 3150 78
rect 3202 26 3612 78
rect 188 20 3612 26
use dtcdev_p_w1_l0p5_f1  XM3_0
timestamp 0
transform 1 0 624 0 1 408
box -144 -164 144 198
use dtcdev_p_w1_l0p5_f1  XM4_0
timestamp 0
transform 1 0 3176 0 1 408
box -144 -164 144 198
use dtcdev_n_w0p42_l2_f1  XMCAP1_0
timestamp 0
transform 1 0 1226 0 1 343
box -258 -99 258 99
use dtcdev_n_w0p42_l2_f1  XMCAP2_0
timestamp 0
transform 1 0 2574 0 1 343
box -258 -99 258 99
use dtcdev_n_w2_l0p5_f1  XMR1_0
timestamp 0
transform 1 0 1662 0 1 501
box -108 -257 108 257
use dtcdev_n_w2_l0p5_f1  XMR2_0
timestamp 0
transform 1 0 2138 0 1 501
box -108 -257 108 257
<< labels >>
rlabel metal2 193 32 233 72 7 CLKI
port 1 w
rlabel metal2 993 152 1033 192 7 FN
port 2 w
rlabel metal2 2111 152 2151 192 7 FP
port 3 w
rlabel metal2 676 810 716 850 7 FN
rlabel metal2 2753 810 2793 850 7 FP
rlabel metal2 2032 810 2072 850 7 OUTN
port 4 w
rlabel metal2 1633 810 1673 850 7 OUTP
port 5 w
rlabel metal2 303 930 343 970 7 VDD
port 6 w
rlabel metal2 833 1050 873 1090 7 VSS
port 7 w
<< end >>
