magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 293 3010 4355 3102
rect -1200 2910 5848 3010
rect -1260 326 5908 2910
rect -1200 -768 5848 326
rect -802 -880 5450 -768
rect -104 -1240 4752 -880
<< nwell >>
rect 1468 412 3180 1534
<< mvpsubdiff >>
rect 60 1429 160 1454
rect 60 517 85 1429
rect 135 517 160 1429
rect 60 492 160 517
rect 4488 1429 4588 1454
rect 4488 517 4513 1429
rect 4563 517 4588 1429
rect 4488 492 4588 517
<< mvnsubdiff >>
rect 2274 1429 2374 1454
rect 2274 517 2299 1429
rect 2349 517 2374 1429
rect 2274 492 2374 517
<< mvpsubdiffcont >>
rect 85 517 135 1429
rect 4513 517 4563 1429
<< mvnsubdiffcont >>
rect 2299 517 2349 1429
<< locali >>
rect 60 1429 160 1454
rect 60 1424 85 1429
rect 135 1424 160 1429
rect 60 522 80 1424
rect 140 522 160 1424
rect 60 517 85 522
rect 135 517 160 522
rect 60 492 160 517
rect 2274 1429 2374 1454
rect 2274 1424 2299 1429
rect 2349 1424 2374 1429
rect 2274 522 2294 1424
rect 2354 522 2374 1424
rect 2274 517 2299 522
rect 2349 517 2374 522
rect 2274 492 2374 517
rect 4488 1429 4588 1454
rect 4488 1424 4513 1429
rect 4563 1424 4588 1429
rect 4488 522 4508 1424
rect 4568 522 4588 1424
rect 4488 517 4513 522
rect 4563 517 4588 522
rect 4488 492 4588 517
<< viali >>
rect 80 522 85 1424
rect 85 522 135 1424
rect 135 522 140 1424
rect 2294 522 2299 1424
rect 2299 522 2349 1424
rect 2349 522 2354 1424
rect 4508 522 4513 1424
rect 4513 522 4563 1424
rect 4563 522 4568 1424
<< metal1 >>
rect 1553 1828 1633 1842
rect 1553 1776 1567 1828
rect 1619 1776 1633 1828
rect 1553 1762 1633 1776
rect 2069 1828 2149 1842
rect 2069 1776 2083 1828
rect 2135 1776 2149 1828
rect 2069 1762 2149 1776
rect 2499 1828 2579 1842
rect 2499 1776 2513 1828
rect 2565 1776 2579 1828
rect 2499 1762 2579 1776
rect 3015 1828 3095 1842
rect 3015 1776 3029 1828
rect 3081 1776 3095 1828
rect 3015 1762 3095 1776
rect 60 1736 160 1750
rect 60 1684 84 1736
rect 136 1684 160 1736
rect 60 1424 160 1684
rect 229 1736 309 1750
rect 229 1684 243 1736
rect 295 1684 309 1736
rect 229 1670 309 1684
rect 687 1736 767 1750
rect 687 1684 701 1736
rect 753 1684 767 1736
rect 687 1670 767 1684
rect 815 1736 895 1750
rect 815 1684 829 1736
rect 881 1684 895 1736
rect 815 1670 895 1684
rect 1101 1736 1181 1750
rect 1101 1684 1115 1736
rect 1167 1684 1181 1736
rect 1101 1670 1181 1684
rect 60 522 80 1424
rect 140 522 160 1424
rect 246 592 292 1670
rect 704 592 750 1670
rect 832 592 878 1670
rect 973 1552 1053 1566
rect 973 1500 987 1552
rect 1039 1500 1053 1552
rect 973 1486 1053 1500
rect 990 592 1036 1486
rect 1118 592 1164 1670
rect 1259 1552 1339 1566
rect 1259 1500 1273 1552
rect 1325 1500 1339 1552
rect 1259 1486 1339 1500
rect 1276 592 1322 1486
rect 1570 604 1616 1762
rect 1911 1644 1991 1658
rect 1911 1592 1925 1644
rect 1977 1592 1991 1644
rect 1911 1578 1991 1592
rect 1711 1552 1791 1566
rect 1711 1500 1725 1552
rect 1777 1500 1791 1552
rect 1711 1486 1791 1500
rect 1728 604 1774 1486
rect 1928 604 1974 1578
rect 2086 604 2132 1762
rect 2274 1644 2374 1658
rect 2274 1592 2298 1644
rect 2350 1592 2374 1644
rect 2274 1424 2374 1592
rect 60 502 160 522
rect 475 460 521 542
rect 911 460 957 542
rect 458 446 538 460
rect 458 394 472 446
rect 524 394 538 446
rect 458 380 538 394
rect 894 446 974 460
rect 894 394 908 446
rect 960 394 974 446
rect 894 380 974 394
rect 1197 184 1243 542
rect 1649 184 1695 545
rect 2007 460 2053 545
rect 2274 522 2294 1424
rect 2354 522 2374 1424
rect 2516 604 2562 1762
rect 2657 1644 2737 1658
rect 2657 1592 2671 1644
rect 2723 1592 2737 1644
rect 2657 1578 2737 1592
rect 2674 604 2720 1578
rect 2857 1552 2937 1566
rect 2857 1500 2871 1552
rect 2923 1500 2937 1552
rect 2857 1486 2937 1500
rect 2874 604 2920 1486
rect 3032 604 3078 1762
rect 3467 1736 3547 1750
rect 3467 1684 3481 1736
rect 3533 1684 3547 1736
rect 3467 1670 3547 1684
rect 3753 1736 3833 1750
rect 3753 1684 3767 1736
rect 3819 1684 3833 1736
rect 3753 1670 3833 1684
rect 3881 1736 3961 1750
rect 3881 1684 3895 1736
rect 3947 1684 3961 1736
rect 3881 1670 3961 1684
rect 4339 1736 4419 1750
rect 4339 1684 4353 1736
rect 4405 1684 4419 1736
rect 4339 1670 4419 1684
rect 4488 1736 4588 1750
rect 4488 1684 4512 1736
rect 4564 1684 4588 1736
rect 3309 1552 3389 1566
rect 3309 1500 3323 1552
rect 3375 1500 3389 1552
rect 3309 1486 3389 1500
rect 3326 592 3372 1486
rect 3484 592 3530 1670
rect 3595 1552 3675 1566
rect 3595 1500 3609 1552
rect 3661 1500 3675 1552
rect 3595 1486 3675 1500
rect 3612 592 3658 1486
rect 3770 592 3816 1670
rect 3898 592 3944 1670
rect 4356 592 4402 1670
rect 4488 1424 4588 1684
rect 2274 502 2374 522
rect 2595 460 2641 545
rect 1990 446 2070 460
rect 1990 394 2004 446
rect 2056 394 2070 446
rect 1990 380 2070 394
rect 2578 446 2658 460
rect 2578 394 2592 446
rect 2644 394 2658 446
rect 2578 380 2658 394
rect 2953 276 2999 545
rect 3405 276 3451 542
rect 3691 460 3737 542
rect 4127 460 4173 542
rect 4488 522 4508 1424
rect 4568 522 4588 1424
rect 4488 502 4588 522
rect 3674 446 3754 460
rect 3674 394 3688 446
rect 3740 394 3754 446
rect 3674 380 3754 394
rect 4110 446 4190 460
rect 4110 394 4124 446
rect 4176 394 4190 446
rect 4110 380 4190 394
rect 2936 262 3016 276
rect 2936 210 2950 262
rect 3002 210 3016 262
rect 2936 196 3016 210
rect 3388 262 3468 276
rect 3388 210 3402 262
rect 3454 210 3468 262
rect 3388 196 3468 210
rect 1180 170 1260 184
rect 1180 118 1194 170
rect 1246 118 1260 170
rect 1180 104 1260 118
rect 1632 170 1712 184
rect 1632 118 1646 170
rect 1698 118 1712 170
rect 1632 104 1712 118
<< via1 >>
rect 1567 1776 1619 1828
rect 2083 1776 2135 1828
rect 2513 1776 2565 1828
rect 3029 1776 3081 1828
rect 84 1684 136 1736
rect 243 1684 295 1736
rect 701 1684 753 1736
rect 829 1684 881 1736
rect 1115 1684 1167 1736
rect 987 1500 1039 1552
rect 1273 1500 1325 1552
rect 1925 1592 1977 1644
rect 1725 1500 1777 1552
rect 2298 1592 2350 1644
rect 472 394 524 446
rect 908 394 960 446
rect 2671 1592 2723 1644
rect 2871 1500 2923 1552
rect 3481 1684 3533 1736
rect 3767 1684 3819 1736
rect 3895 1684 3947 1736
rect 4353 1684 4405 1736
rect 4512 1684 4564 1736
rect 3323 1500 3375 1552
rect 3609 1500 3661 1552
rect 2004 394 2056 446
rect 2592 394 2644 446
rect 3688 394 3740 446
rect 4124 394 4176 446
rect 2950 210 3002 262
rect 3402 210 3454 262
rect 1194 118 1246 170
rect 1646 118 1698 170
<< metal2 >>
rect 1553 1828 3095 1834
rect 1553 1776 1567 1828
rect 1619 1776 2083 1828
rect 2135 1776 2513 1828
rect 2565 1776 3029 1828
rect 3081 1776 3095 1828
rect 1553 1770 3095 1776
rect 70 1736 4578 1742
rect 70 1684 84 1736
rect 136 1684 243 1736
rect 295 1684 701 1736
rect 753 1684 829 1736
rect 881 1684 1115 1736
rect 1167 1684 3481 1736
rect 3533 1684 3767 1736
rect 3819 1684 3895 1736
rect 3947 1684 4353 1736
rect 4405 1684 4512 1736
rect 4564 1684 4578 1736
rect 70 1678 4578 1684
rect 0 1644 4648 1650
rect 0 1592 1925 1644
rect 1977 1592 2298 1644
rect 2350 1592 2671 1644
rect 2723 1592 4648 1644
rect 0 1586 4648 1592
rect 973 1552 2116 1558
rect 973 1500 987 1552
rect 1039 1500 1273 1552
rect 1325 1500 1725 1552
rect 1777 1500 2116 1552
rect 973 1494 2116 1500
rect 2532 1552 3675 1558
rect 2532 1500 2871 1552
rect 2923 1500 3323 1552
rect 3375 1500 3609 1552
rect 3661 1500 3675 1552
rect 2532 1494 3675 1500
rect 458 446 2070 452
rect 458 394 472 446
rect 524 394 908 446
rect 960 394 2004 446
rect 2056 394 2070 446
rect 458 388 2070 394
rect 2578 446 4190 452
rect 2578 394 2592 446
rect 2644 394 3688 446
rect 3740 394 4124 446
rect 4176 394 4190 446
rect 2578 388 4190 394
rect 1156 296 3492 360
rect 2052 262 3468 268
rect 2052 210 2950 262
rect 3002 210 3402 262
rect 3454 210 3468 262
rect 2052 204 3468 210
rect 1180 170 2596 176
rect 1180 118 1194 170
rect 1246 118 1646 170
rect 1698 118 2596 170
rect 1180 112 2596 118
rect 1156 20 3492 84
use dtcdev_p_w4_l0p5_f1  XM7_0
timestamp 0
transform 1 0 1672 0 1 956
box -144 -464 144 498
use dtcdev_p_w4_l0p5_f1  XM8_0
timestamp 0
transform 1 0 2976 0 1 956
box -144 -464 144 498
use dtcdev_n_w1_l0p5_f1  XM9_0
timestamp 0
transform 1 0 1220 0 1 649
box -108 -157 108 157
use dtcdev_n_w1_l0p5_f1  XM10_0
timestamp 0
transform 1 0 3428 0 1 649
box -108 -157 108 157
use dtcdev_n_w0p42_l2_f1  XMCAP1_0
timestamp 0
transform 1 0 498 0 1 591
box -258 -99 258 99
use dtcdev_n_w0p42_l2_f1  XMCAP2_0
timestamp 0
transform 1 0 4150 0 1 591
box -258 -99 258 99
use dtcdev_n_w2_l0p5_f1  XMR1_0
timestamp 0
transform 1 0 934 0 1 749
box -108 -257 108 257
use dtcdev_n_w2_l0p5_f1  XMR2_0
timestamp 0
transform 1 0 3714 0 1 749
box -108 -257 108 257
use dtcdev_p_w4_l0p5_f1  XMtail2_0
timestamp 0
transform 1 0 2030 0 1 956
box -144 -464 144 498
use dtcdev_p_w4_l0p5_f1  XMtail3_0
timestamp 0
transform 1 0 2618 0 1 956
box -144 -464 144 498
<< labels >>
rlabel metal2 471 400 511 440 7 FN
port 1 w
rlabel metal2 2591 400 2631 440 7 FP
port 2 w
rlabel metal2 1193 124 1233 164 7 OUTN
port 3 w
rlabel metal2 2057 216 2097 256 7 OUTP
port 4 w
rlabel metal2 1161 308 1201 348 7 VSS
port 5 w
rlabel metal2 1161 32 1201 72 7 VSS
rlabel metal2 2537 1506 2577 1546 7 OUTN
rlabel metal2 986 1506 1026 1546 7 OUTP
rlabel metal2 1566 1782 1606 1822 7 TL
port 6 w
rlabel metal2 5 1598 45 1638 7 VDD
port 7 w
rlabel metal2 83 1690 123 1730 7 VSS
<< end >>
