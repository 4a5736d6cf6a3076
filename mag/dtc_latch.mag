magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 293 3094 4355 3194
rect -1051 3010 5699 3094
rect -1200 -676 5848 3010
rect -891 -1240 5539 -676
rect 730 -1248 3918 -1240
<< nwell >>
rect 1468 504 3180 1626
<< mvpsubdiff >>
rect 60 1521 160 1546
rect 60 609 85 1521
rect 135 609 160 1521
rect 60 584 160 609
rect 4488 1521 4588 1546
rect 4488 609 4513 1521
rect 4563 609 4588 1521
rect 4488 584 4588 609
<< mvnsubdiff >>
rect 2274 1521 2374 1546
rect 2274 609 2299 1521
rect 2349 609 2374 1521
rect 2274 584 2374 609
<< mvpsubdiffcont >>
rect 85 609 135 1521
rect 4513 609 4563 1521
<< mvnsubdiffcont >>
rect 2299 609 2349 1521
<< locali >>
rect 60 1521 160 1546
rect 60 1516 85 1521
rect 135 1516 160 1521
rect 60 614 80 1516
rect 140 614 160 1516
rect 60 609 85 614
rect 135 609 160 614
rect 60 584 160 609
rect 2274 1521 2374 1546
rect 2274 1516 2299 1521
rect 2349 1516 2374 1521
rect 2274 614 2294 1516
rect 2354 614 2374 1516
rect 2274 609 2299 614
rect 2349 609 2374 614
rect 2274 584 2374 609
rect 4488 1521 4588 1546
rect 4488 1516 4513 1521
rect 4563 1516 4588 1521
rect 4488 614 4508 1516
rect 4568 614 4588 1516
rect 4488 609 4513 614
rect 4563 609 4588 614
rect 4488 584 4588 609
<< viali >>
rect 80 614 85 1516
rect 85 614 135 1516
rect 135 614 140 1516
rect 2294 614 2299 1516
rect 2299 614 2349 1516
rect 2349 614 2354 1516
rect 4508 614 4513 1516
rect 4513 614 4563 1516
rect 4563 614 4568 1516
<< metal1 >>
rect 1553 1920 1633 1934
rect 1553 1868 1567 1920
rect 1619 1868 1633 1920
rect 1553 1854 1633 1868
rect 2069 1920 2149 1934
rect 2069 1868 2083 1920
rect 2135 1868 2149 1920
rect 2069 1854 2149 1868
rect 2499 1920 2579 1934
rect 2499 1868 2513 1920
rect 2565 1868 2579 1920
rect 2499 1854 2579 1868
rect 3015 1920 3095 1934
rect 3015 1868 3029 1920
rect 3081 1868 3095 1920
rect 3015 1854 3095 1868
rect 60 1736 160 1750
rect 60 1684 84 1736
rect 136 1684 160 1736
rect 60 1516 160 1684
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
rect 60 614 80 1516
rect 140 614 160 1516
rect 246 684 292 1670
rect 704 684 750 1670
rect 832 684 878 1670
rect 973 1644 1053 1658
rect 973 1592 987 1644
rect 1039 1592 1053 1644
rect 973 1578 1053 1592
rect 990 684 1036 1578
rect 1118 684 1164 1670
rect 1259 1644 1339 1658
rect 1259 1592 1273 1644
rect 1325 1592 1339 1644
rect 1259 1578 1339 1592
rect 1276 684 1322 1578
rect 1570 696 1616 1854
rect 1911 1828 1991 1842
rect 1911 1776 1925 1828
rect 1977 1776 1991 1828
rect 1911 1762 1991 1776
rect 1711 1644 1791 1658
rect 1711 1592 1725 1644
rect 1777 1592 1791 1644
rect 1711 1578 1791 1592
rect 1728 696 1774 1578
rect 1928 696 1974 1762
rect 2086 696 2132 1854
rect 2274 1828 2374 1842
rect 2274 1776 2298 1828
rect 2350 1776 2374 1828
rect 2274 1516 2374 1776
rect 60 594 160 614
rect 475 552 521 634
rect 911 552 957 634
rect 458 538 538 552
rect 458 486 472 538
rect 524 486 538 538
rect 458 472 538 486
rect 894 538 974 552
rect 894 486 908 538
rect 960 486 974 538
rect 894 472 974 486
rect 1197 276 1243 634
rect 1649 276 1695 637
rect 1180 262 1260 276
rect 1180 210 1194 262
rect 1246 210 1260 262
rect 1180 196 1260 210
rect 1632 262 1712 276
rect 1632 210 1646 262
rect 1698 210 1712 262
rect 1632 196 1712 210
rect 2007 92 2053 637
rect 2274 614 2294 1516
rect 2354 614 2374 1516
rect 2516 696 2562 1854
rect 2657 1828 2737 1842
rect 2657 1776 2671 1828
rect 2723 1776 2737 1828
rect 2657 1762 2737 1776
rect 2674 696 2720 1762
rect 2857 1644 2937 1658
rect 2857 1592 2871 1644
rect 2923 1592 2937 1644
rect 2857 1578 2937 1592
rect 2874 696 2920 1578
rect 3032 696 3078 1854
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
rect 3309 1644 3389 1658
rect 3309 1592 3323 1644
rect 3375 1592 3389 1644
rect 3309 1578 3389 1592
rect 3326 684 3372 1578
rect 3484 684 3530 1670
rect 3595 1644 3675 1658
rect 3595 1592 3609 1644
rect 3661 1592 3675 1644
rect 3595 1578 3675 1592
rect 3612 684 3658 1578
rect 3770 684 3816 1670
rect 3898 684 3944 1670
rect 4356 684 4402 1670
rect 4488 1516 4588 1684
rect 2274 594 2374 614
rect 2595 92 2641 637
rect 2953 368 2999 637
rect 3405 368 3451 634
rect 3691 552 3737 634
rect 4127 552 4173 634
rect 4488 614 4508 1516
rect 4568 614 4588 1516
rect 4488 594 4588 614
rect 3674 538 3754 552
rect 3674 486 3688 538
rect 3740 486 3754 538
rect 3674 472 3754 486
rect 4110 538 4190 552
rect 4110 486 4124 538
rect 4176 486 4190 538
rect 4110 472 4190 486
rect 2936 354 3016 368
rect 2936 302 2950 354
rect 3002 302 3016 354
rect 2936 288 3016 302
rect 3388 354 3468 368
rect 3388 302 3402 354
rect 3454 302 3468 354
rect 3388 288 3468 302
rect 1990 78 2070 92
rect 1990 26 2004 78
rect 2056 26 2070 78
rect 1990 12 2070 26
rect 2578 78 2658 92
rect 2578 26 2592 78
rect 2644 26 2658 78
rect 2578 12 2658 26
<< via1 >>
rect 1567 1868 1619 1920
rect 2083 1868 2135 1920
rect 2513 1868 2565 1920
rect 3029 1868 3081 1920
rect 84 1684 136 1736
rect 243 1684 295 1736
rect 701 1684 753 1736
rect 829 1684 881 1736
rect 1115 1684 1167 1736
rect 987 1592 1039 1644
rect 1273 1592 1325 1644
rect 1925 1776 1977 1828
rect 1725 1592 1777 1644
rect 2298 1776 2350 1828
rect 472 486 524 538
rect 908 486 960 538
rect 1194 210 1246 262
rect 1646 210 1698 262
rect 2671 1776 2723 1828
rect 2871 1592 2923 1644
rect 3481 1684 3533 1736
rect 3767 1684 3819 1736
rect 3895 1684 3947 1736
rect 4353 1684 4405 1736
rect 4512 1684 4564 1736
rect 3323 1592 3375 1644
rect 3609 1592 3661 1644
rect 3688 486 3740 538
rect 4124 486 4176 538
rect 2950 302 3002 354
rect 3402 302 3454 354
rect 2004 26 2056 78
rect 2592 26 2644 78
<< metal2 >>
rect 1553 1920 3095 1926
rect 1553 1868 1567 1920
rect 1619 1868 2083 1920
rect 2135 1868 2513 1920
rect 2565 1868 3029 1920
rect 3081 1868 3095 1920
rect 1553 1862 3095 1868
rect 209 1828 4439 1834
rect 209 1776 1925 1828
rect 1977 1776 2298 1828
rect 2350 1776 2671 1828
rect 2723 1776 4439 1828
rect 209 1770 4439 1776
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
rect 973 1644 2116 1650
rect 973 1592 987 1644
rect 1039 1592 1273 1644
rect 1325 1592 1725 1644
rect 1777 1592 2116 1644
rect 973 1586 2116 1592
rect 2532 1644 3675 1650
rect 2532 1592 2871 1644
rect 2923 1592 3323 1644
rect 3375 1592 3609 1644
rect 3661 1592 3675 1644
rect 2532 1586 3675 1592
rect 458 538 1476 544
rect 458 486 472 538
rect 524 486 908 538
rect 960 486 1476 538
rect 458 480 1476 486
rect 3172 538 4190 544
rect 3172 486 3688 538
rect 3740 486 4124 538
rect 4176 486 4190 538
rect 3172 480 4190 486
rect 1156 388 3492 452
rect 2052 354 3468 360
rect 2052 302 2950 354
rect 3002 302 3402 354
rect 3454 302 3468 354
rect 2052 296 3468 302
rect 1180 262 2596 268
rect 1180 210 1194 262
rect 1246 210 1646 262
rect 1698 210 2596 262
rect 1180 204 2596 210
rect 1156 112 3492 176
rect 369 78 4279 84
rect 369 26 2004 78
rect 2056 26 2592 78
rect 2644 26 4279 78
rect 369 20 4279 26
use dtcdev_p_w4_l0p5_f1  XM7_0
timestamp 0
transform 1 0 1672 0 1 1048
box -144 -464 144 498
use dtcdev_p_w4_l0p5_f1  XM8_0
timestamp 0
transform 1 0 2976 0 1 1048
box -144 -464 144 498
use dtcdev_n_w1_l0p5_f1  XM9_0
timestamp 0
transform 1 0 1220 0 1 741
box -108 -157 108 157
use dtcdev_n_w1_l0p5_f1  XM10_0
timestamp 0
transform 1 0 3428 0 1 741
box -108 -157 108 157
use dtcdev_n_w3_l2_f1  XMCAP1_0
timestamp 0
transform 1 0 498 0 1 941
box -258 -357 258 357
use dtcdev_n_w3_l2_f1  XMCAP2_0
timestamp 0
transform 1 0 4150 0 1 941
box -258 -357 258 357
use dtcdev_n_w2_l0p5_f1  XMR1_0
timestamp 0
transform 1 0 934 0 1 841
box -108 -257 108 257
use dtcdev_n_w2_l0p5_f1  XMR2_0
timestamp 0
transform 1 0 3714 0 1 841
box -108 -257 108 257
use dtcdev_p_w2p5_l0p5_f1  XMtail2_0
timestamp 0
transform 1 0 2030 0 1 898
box -144 -314 144 348
use dtcdev_p_w2p5_l0p5_f1  XMtail2_1
timestamp 0
transform 1 0 2618 0 1 898
box -144 -314 144 348
<< labels >>
rlabel metal2 374 32 414 72 7 CLKB
port 1 w
rlabel metal2 471 492 511 532 7 FN
port 2 w
rlabel metal2 3177 492 3217 532 7 FP
port 3 w
rlabel metal2 1193 216 1233 256 7 OUTN
port 4 w
rlabel metal2 2057 308 2097 348 7 OUTP
port 5 w
rlabel metal2 1161 400 1201 440 7 VSS
port 6 w
rlabel metal2 1161 124 1201 164 7 VSS
rlabel metal2 2537 1598 2577 1638 7 OUTN
rlabel metal2 986 1598 1026 1638 7 OUTP
rlabel metal2 1566 1874 1606 1914 7 TL
port 7 w
rlabel metal2 214 1782 254 1822 7 VDD
port 8 w
rlabel metal2 83 1690 123 1730 7 VSS
<< end >>
