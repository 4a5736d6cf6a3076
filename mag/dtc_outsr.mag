magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 413 3066 4791 3074
rect 270 2954 4934 3066
rect -980 2562 6184 2954
rect -1060 -616 6264 2562
rect -676 -648 5880 -616
rect -318 -768 5522 -648
rect 16 -1240 5188 -768
<< nwell >>
rect 200 644 1544 1302
rect 3660 644 5004 1302
<< mvpsubdiff >>
rect 2552 1197 2652 1222
rect 2552 749 2577 1197
rect 2627 749 2652 1197
rect 2552 724 2652 749
<< mvnsubdiff >>
rect 280 1197 380 1222
rect 280 749 305 1197
rect 355 749 380 1197
rect 280 724 380 749
rect 4824 1197 4924 1222
rect 4824 749 4849 1197
rect 4899 749 4924 1197
rect 4824 724 4924 749
<< mvpsubdiffcont >>
rect 2577 749 2627 1197
<< mvnsubdiffcont >>
rect 305 749 355 1197
rect 4849 749 4899 1197
<< locali >>
rect 280 1197 380 1222
rect 280 1192 305 1197
rect 355 1192 380 1197
rect 280 754 300 1192
rect 360 754 380 1192
rect 280 749 305 754
rect 355 749 380 754
rect 280 724 380 749
rect 2552 1197 2652 1222
rect 2552 1192 2577 1197
rect 2627 1192 2652 1197
rect 2552 754 2572 1192
rect 2632 754 2652 1192
rect 2552 749 2577 754
rect 2627 749 2652 754
rect 2552 724 2652 749
rect 4824 1197 4924 1222
rect 4824 1192 4849 1197
rect 4899 1192 4924 1197
rect 4824 754 4844 1192
rect 4904 754 4924 1192
rect 4824 749 4849 754
rect 4899 749 4924 754
rect 4824 724 4924 749
<< viali >>
rect 300 754 305 1192
rect 305 754 355 1192
rect 355 754 360 1192
rect 2572 754 2577 1192
rect 2577 754 2627 1192
rect 2627 754 2632 1192
rect 4844 754 4849 1192
rect 4849 754 4899 1192
rect 4899 754 4904 1192
<< metal1 >>
rect 1673 1800 1753 1814
rect 1673 1748 1687 1800
rect 1739 1748 1753 1800
rect 1673 1734 1753 1748
rect 2245 1800 2325 1814
rect 2245 1748 2259 1800
rect 2311 1748 2325 1800
rect 2245 1734 2325 1748
rect 2552 1800 2652 1814
rect 2552 1748 2576 1800
rect 2628 1748 2652 1800
rect 280 1680 380 1694
rect 280 1628 304 1680
rect 356 1628 380 1680
rect 280 1192 380 1628
rect 505 1680 585 1694
rect 505 1628 519 1680
rect 571 1628 585 1680
rect 505 1614 585 1628
rect 863 1680 943 1694
rect 863 1628 877 1680
rect 929 1628 943 1680
rect 863 1614 943 1628
rect 1221 1680 1301 1694
rect 1221 1628 1235 1680
rect 1287 1628 1301 1680
rect 1221 1614 1301 1628
rect 280 754 300 1192
rect 360 754 380 1192
rect 522 836 568 1614
rect 663 1320 743 1334
rect 663 1268 677 1320
rect 729 1268 743 1320
rect 663 1254 743 1268
rect 680 836 726 1254
rect 880 836 926 1614
rect 1021 1440 1101 1454
rect 1021 1388 1035 1440
rect 1087 1388 1101 1440
rect 1021 1374 1101 1388
rect 1038 836 1084 1374
rect 1238 836 1284 1614
rect 1379 1440 1459 1454
rect 1379 1388 1393 1440
rect 1445 1388 1459 1440
rect 1379 1374 1459 1388
rect 1396 836 1442 1374
rect 1690 824 1736 1734
rect 1959 1560 2039 1574
rect 1959 1508 1973 1560
rect 2025 1508 2039 1560
rect 1959 1494 2039 1508
rect 1831 1320 1911 1334
rect 1831 1268 1845 1320
rect 1897 1268 1911 1320
rect 1831 1254 1911 1268
rect 1848 824 1894 1254
rect 1976 824 2022 1494
rect 2117 1440 2197 1454
rect 2117 1388 2131 1440
rect 2183 1388 2197 1440
rect 2117 1374 2197 1388
rect 2134 824 2180 1374
rect 2262 824 2308 1734
rect 2403 1560 2483 1574
rect 2403 1508 2417 1560
rect 2469 1508 2483 1560
rect 2403 1494 2483 1508
rect 2420 824 2466 1494
rect 2552 1192 2652 1748
rect 2879 1800 2959 1814
rect 2879 1748 2893 1800
rect 2945 1748 2959 1800
rect 2879 1734 2959 1748
rect 3451 1800 3531 1814
rect 3451 1748 3465 1800
rect 3517 1748 3531 1800
rect 3451 1734 3531 1748
rect 2721 1560 2801 1574
rect 2721 1508 2735 1560
rect 2787 1508 2801 1560
rect 2721 1494 2801 1508
rect 280 734 380 754
rect 601 692 647 777
rect 584 678 664 692
rect 584 626 598 678
rect 650 626 664 678
rect 584 612 664 626
rect 959 572 1005 777
rect 942 558 1022 572
rect 942 506 956 558
rect 1008 506 1022 558
rect 942 492 1022 506
rect 1317 212 1363 777
rect 1769 692 1815 774
rect 1752 678 1832 692
rect 1752 626 1766 678
rect 1818 626 1832 678
rect 1752 612 1832 626
rect 2055 572 2101 774
rect 2038 558 2118 572
rect 2038 506 2052 558
rect 2104 506 2118 558
rect 2038 492 2118 506
rect 2341 212 2387 774
rect 2552 754 2572 1192
rect 2632 754 2652 1192
rect 2738 824 2784 1494
rect 2896 824 2942 1734
rect 3165 1560 3245 1574
rect 3165 1508 3179 1560
rect 3231 1508 3245 1560
rect 3165 1494 3245 1508
rect 3007 1440 3087 1454
rect 3007 1388 3021 1440
rect 3073 1388 3087 1440
rect 3007 1374 3087 1388
rect 3024 824 3070 1374
rect 3182 824 3228 1494
rect 3293 1320 3373 1334
rect 3293 1268 3307 1320
rect 3359 1268 3373 1320
rect 3293 1254 3373 1268
rect 3310 824 3356 1254
rect 3468 824 3514 1734
rect 3903 1680 3983 1694
rect 3903 1628 3917 1680
rect 3969 1628 3983 1680
rect 3903 1614 3983 1628
rect 4261 1680 4341 1694
rect 4261 1628 4275 1680
rect 4327 1628 4341 1680
rect 4261 1614 4341 1628
rect 4619 1680 4699 1694
rect 4619 1628 4633 1680
rect 4685 1628 4699 1680
rect 4619 1614 4699 1628
rect 4824 1680 4924 1694
rect 4824 1628 4848 1680
rect 4900 1628 4924 1680
rect 3745 1440 3825 1454
rect 3745 1388 3759 1440
rect 3811 1388 3825 1440
rect 3745 1374 3825 1388
rect 3762 836 3808 1374
rect 3920 836 3966 1614
rect 4103 1440 4183 1454
rect 4103 1388 4117 1440
rect 4169 1388 4183 1440
rect 4103 1374 4183 1388
rect 4120 836 4166 1374
rect 4278 836 4324 1614
rect 4461 1320 4541 1334
rect 4461 1268 4475 1320
rect 4527 1268 4541 1320
rect 4461 1254 4541 1268
rect 4478 836 4524 1254
rect 4636 836 4682 1614
rect 4824 1192 4924 1628
rect 2552 734 2652 754
rect 2817 332 2863 774
rect 3103 572 3149 774
rect 3389 692 3435 774
rect 3372 678 3452 692
rect 3372 626 3386 678
rect 3438 626 3452 678
rect 3372 612 3452 626
rect 3086 558 3166 572
rect 3086 506 3100 558
rect 3152 506 3166 558
rect 3086 492 3166 506
rect 3841 332 3887 777
rect 4199 572 4245 777
rect 4557 692 4603 777
rect 4824 754 4844 1192
rect 4904 754 4924 1192
rect 4824 734 4924 754
rect 4540 678 4620 692
rect 4540 626 4554 678
rect 4606 626 4620 678
rect 4540 612 4620 626
rect 4182 558 4262 572
rect 4182 506 4196 558
rect 4248 506 4262 558
rect 4182 492 4262 506
rect 2800 318 2880 332
rect 2800 266 2814 318
rect 2866 266 2880 318
rect 2800 252 2880 266
rect 3824 318 3904 332
rect 3824 266 3838 318
rect 3890 266 3904 318
rect 3824 252 3904 266
rect 1300 198 1380 212
rect 1300 146 1314 198
rect 1366 146 1380 198
rect 1300 132 1380 146
rect 2324 198 2404 212
rect 2324 146 2338 198
rect 2390 146 2404 198
rect 2324 132 2404 146
<< via1 >>
rect 1687 1748 1739 1800
rect 2259 1748 2311 1800
rect 2576 1748 2628 1800
rect 304 1628 356 1680
rect 519 1628 571 1680
rect 877 1628 929 1680
rect 1235 1628 1287 1680
rect 677 1268 729 1320
rect 1035 1388 1087 1440
rect 1393 1388 1445 1440
rect 1973 1508 2025 1560
rect 1845 1268 1897 1320
rect 2131 1388 2183 1440
rect 2417 1508 2469 1560
rect 2893 1748 2945 1800
rect 3465 1748 3517 1800
rect 2735 1508 2787 1560
rect 598 626 650 678
rect 956 506 1008 558
rect 1766 626 1818 678
rect 2052 506 2104 558
rect 3179 1508 3231 1560
rect 3021 1388 3073 1440
rect 3307 1268 3359 1320
rect 3917 1628 3969 1680
rect 4275 1628 4327 1680
rect 4633 1628 4685 1680
rect 4848 1628 4900 1680
rect 3759 1388 3811 1440
rect 4117 1388 4169 1440
rect 4475 1268 4527 1320
rect 3386 626 3438 678
rect 3100 506 3152 558
rect 4554 626 4606 678
rect 4196 506 4248 558
rect 2814 266 2866 318
rect 3838 266 3890 318
rect 1314 146 1366 198
rect 2338 146 2390 198
<< metal2 >>
rect 1530 1800 3674 1806
rect 1530 1748 1687 1800
rect 1739 1748 2259 1800
rect 2311 1748 2576 1800
rect 2628 1748 2893 1800
rect 2945 1748 3465 1800
rect 3517 1748 3674 1800
rect 1530 1742 3674 1748
rect 290 1680 4914 1686
rect 290 1628 304 1680
rect 356 1628 519 1680
rect 571 1628 877 1680
rect 929 1628 1235 1680
rect 1287 1628 3917 1680
rect 3969 1628 4275 1680
rect 4327 1628 4633 1680
rect 4685 1628 4848 1680
rect 4900 1628 4914 1680
rect 290 1622 4914 1628
rect 1959 1560 2483 1566
rect 1959 1508 1973 1560
rect 2025 1508 2417 1560
rect 2469 1508 2483 1560
rect 1959 1502 2483 1508
rect 2721 1560 3245 1566
rect 2721 1508 2735 1560
rect 2787 1508 3179 1560
rect 3231 1508 3245 1560
rect 2721 1502 3245 1508
rect 1021 1440 2554 1446
rect 1021 1388 1035 1440
rect 1087 1388 1393 1440
rect 1445 1388 2131 1440
rect 2183 1388 2554 1440
rect 1021 1382 2554 1388
rect 2650 1440 4183 1446
rect 2650 1388 3021 1440
rect 3073 1388 3759 1440
rect 3811 1388 4117 1440
rect 4169 1388 4183 1440
rect 2650 1382 4183 1388
rect 663 1320 2074 1326
rect 663 1268 677 1320
rect 729 1268 1845 1320
rect 1897 1268 2074 1320
rect 663 1262 2074 1268
rect 3130 1320 4541 1326
rect 3130 1268 3307 1320
rect 3359 1268 4475 1320
rect 4527 1268 4541 1320
rect 3130 1262 4541 1268
rect 584 678 2394 684
rect 584 626 598 678
rect 650 626 1766 678
rect 1818 626 2394 678
rect 584 620 2394 626
rect 2810 678 4620 684
rect 2810 626 3386 678
rect 3438 626 4554 678
rect 4606 626 4620 678
rect 2810 620 4620 626
rect 942 558 2118 564
rect 942 506 956 558
rect 1008 506 2052 558
rect 2104 506 2118 558
rect 942 500 2118 506
rect 3086 558 4262 564
rect 3086 506 3100 558
rect 3152 506 4196 558
rect 4248 506 4262 558
rect 3086 500 4262 506
rect 1276 380 3928 444
rect 2490 318 3904 324
rect 2490 266 2814 318
rect 2866 266 3838 318
rect 3890 266 3904 318
rect 2490 260 3904 266
rect 1300 198 2714 204
rect 1300 146 1314 198
rect 1366 146 2338 198
rect 2390 146 2714 198
rect 1300 140 2714 146
rect 1276 20 3928 84
use dtcdev_n_w0p84_l0p5_f1  XMOIN1_0
timestamp 0
transform 1 0 1792 0 1 865
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMOIN2_0
timestamp 0
transform 1 0 3412 0 1 865
box -108 -141 108 141
use dtcdev_p_w1p68_l0p5_f1  XMOIP1_0
timestamp 0
transform 1 0 624 0 1 956
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMOIP2_0
timestamp 0
transform 1 0 4580 0 1 956
box -144 -232 144 266
use dtcdev_n_w0p84_l0p5_f1  XMSRN1_0
timestamp 0
transform 1 0 2078 0 1 865
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMSRN2_0
timestamp 0
transform 1 0 2364 0 1 865
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMSRN3_0
timestamp 0
transform 1 0 3126 0 1 865
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMSRN4_0
timestamp 0
transform 1 0 2840 0 1 865
box -108 -141 108 141
use dtcdev_p_w1p68_l0p5_f1  XMSRP1_0
timestamp 0
transform 1 0 982 0 1 956
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMSRP2_0
timestamp 0
transform 1 0 1340 0 1 956
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMSRP3_0
timestamp 0
transform 1 0 4222 0 1 956
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMSRP4_0
timestamp 0
transform 1 0 3864 0 1 956
box -144 -232 144 266
<< labels >>
rlabel metal2 2815 632 2855 672 7 OUTN
port 1 w
rlabel metal2 597 632 637 672 7 OUTP
port 2 w
rlabel metal2 2495 272 2535 312 7 Q
port 3 w
rlabel metal2 1313 152 1353 192 7 QB
port 4 w
rlabel metal2 3099 512 3139 552 7 SN_B
port 5 w
rlabel metal2 955 512 995 552 7 SP_B
port 6 w
rlabel metal2 1281 392 1321 432 7 VSS
port 7 w
rlabel metal2 1281 32 1321 72 7 VSS
rlabel metal2 1034 1394 1074 1434 7 Q
rlabel metal2 2655 1394 2695 1434 7 QB
rlabel metal2 3135 1274 3175 1314 7 SN_B
rlabel metal2 676 1274 716 1314 7 SP_B
rlabel metal2 1972 1514 2012 1554 7 SRX1
port 8 w
rlabel metal2 2734 1514 2774 1554 7 SRX2
port 9 w
rlabel metal2 303 1634 343 1674 7 VDD
port 10 w
rlabel metal2 1535 1754 1575 1794 7 VSS
<< end >>
