magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -952 4222 2100 4230
rect 2664 4222 5716 4230
rect -1153 3750 5917 4222
rect -1200 1596 5964 3750
rect -1260 -988 6024 1596
rect -1200 -1180 5964 -988
rect -664 -1240 5428 -1180
<< dnwell >>
rect 1422 100 3342 2766
<< nwell >>
rect 596 2560 4168 2846
rect 596 306 1628 2560
rect 2282 306 2482 2560
rect 3136 306 4168 2560
rect 596 20 4168 306
<< mvnmos >>
rect 1756 402 1856 2402
rect 1914 402 2014 2402
rect 2750 402 2850 2402
rect 2908 402 3008 2402
<< mvndiff >>
rect 1698 2390 1756 2402
rect 1698 414 1710 2390
rect 1744 414 1756 2390
rect 1698 402 1756 414
rect 1856 2390 1914 2402
rect 1856 414 1868 2390
rect 1902 414 1914 2390
rect 1856 402 1914 414
rect 2014 2390 2072 2402
rect 2014 414 2026 2390
rect 2060 414 2072 2390
rect 2014 402 2072 414
rect 2692 2390 2750 2402
rect 2692 414 2704 2390
rect 2738 414 2750 2390
rect 2692 402 2750 414
rect 2850 2390 2908 2402
rect 2850 414 2862 2390
rect 2896 414 2908 2390
rect 2850 402 2908 414
rect 3008 2390 3066 2402
rect 3008 414 3020 2390
rect 3054 414 3066 2390
rect 3008 402 3066 414
<< mvndiffc >>
rect 1710 414 1744 2390
rect 1868 414 1902 2390
rect 2026 414 2060 2390
rect 2704 414 2738 2390
rect 2862 414 2896 2390
rect 3020 414 3054 2390
<< mvpsubdiff >>
rect 60 2465 160 2490
rect 60 401 85 2465
rect 135 401 160 2465
rect 60 376 160 401
rect 2152 2465 2252 2490
rect 2152 401 2177 2465
rect 2227 401 2252 2465
rect 2152 376 2252 401
rect 2512 2465 2612 2490
rect 2512 401 2537 2465
rect 2587 401 2612 2465
rect 2512 376 2612 401
rect 4604 2465 4704 2490
rect 4604 401 4629 2465
rect 4679 401 4704 2465
rect 4604 376 4704 401
<< mvnsubdiff >>
rect 1462 2465 1562 2490
rect 1462 401 1487 2465
rect 1537 401 1562 2465
rect 1462 376 1562 401
rect 3202 2465 3302 2490
rect 3202 401 3227 2465
rect 3277 401 3302 2465
rect 3202 376 3302 401
<< mvpsubdiffcont >>
rect 85 401 135 2465
rect 2177 401 2227 2465
rect 2537 401 2587 2465
rect 4629 401 4679 2465
<< mvnsubdiffcont >>
rect 1487 401 1537 2465
rect 3227 401 3277 2465
<< poly >>
rect 1756 2474 1856 2490
rect 1756 2440 1772 2474
rect 1840 2440 1856 2474
rect 1756 2402 1856 2440
rect 1914 2474 2014 2490
rect 1914 2440 1930 2474
rect 1998 2440 2014 2474
rect 1914 2402 2014 2440
rect 1756 376 1856 402
rect 1914 376 2014 402
rect 2750 2474 2850 2490
rect 2750 2440 2766 2474
rect 2834 2440 2850 2474
rect 2750 2402 2850 2440
rect 2908 2474 3008 2490
rect 2908 2440 2924 2474
rect 2992 2440 3008 2474
rect 2908 2402 3008 2440
rect 2750 376 2850 402
rect 2908 376 3008 402
<< polycont >>
rect 1772 2440 1840 2474
rect 1930 2440 1998 2474
rect 2766 2440 2834 2474
rect 2924 2440 2992 2474
<< locali >>
rect 60 2465 160 2490
rect 60 2460 85 2465
rect 135 2460 160 2465
rect 60 406 80 2460
rect 140 406 160 2460
rect 60 401 85 406
rect 135 401 160 406
rect 60 376 160 401
rect 1462 2465 1562 2490
rect 1462 2460 1487 2465
rect 1537 2460 1562 2465
rect 1462 406 1482 2460
rect 1542 406 1562 2460
rect 1756 2440 1772 2474
rect 1840 2440 1856 2474
rect 1914 2440 1930 2474
rect 1998 2440 2014 2474
rect 2152 2465 2252 2490
rect 2152 2460 2177 2465
rect 2227 2460 2252 2465
rect 1462 401 1487 406
rect 1537 401 1562 406
rect 1462 376 1562 401
rect 1710 2390 1744 2406
rect 1710 398 1744 414
rect 1868 2390 1902 2406
rect 1868 398 1902 414
rect 2026 2390 2060 2406
rect 2026 398 2060 414
rect 2152 406 2172 2460
rect 2232 406 2252 2460
rect 2152 401 2177 406
rect 2227 401 2252 406
rect 2152 376 2252 401
rect 2512 2465 2612 2490
rect 2512 2460 2537 2465
rect 2587 2460 2612 2465
rect 2512 406 2532 2460
rect 2592 406 2612 2460
rect 2750 2440 2766 2474
rect 2834 2440 2850 2474
rect 2908 2440 2924 2474
rect 2992 2440 3008 2474
rect 3202 2465 3302 2490
rect 3202 2460 3227 2465
rect 3277 2460 3302 2465
rect 2512 401 2537 406
rect 2587 401 2612 406
rect 2512 376 2612 401
rect 2704 2390 2738 2406
rect 2704 398 2738 414
rect 2862 2390 2896 2406
rect 2862 398 2896 414
rect 3020 2390 3054 2406
rect 3020 398 3054 414
rect 3202 406 3222 2460
rect 3282 406 3302 2460
rect 3202 401 3227 406
rect 3277 401 3302 406
rect 3202 376 3302 401
rect 4604 2465 4704 2490
rect 4604 2460 4629 2465
rect 4679 2460 4704 2465
rect 4604 406 4624 2460
rect 4684 406 4704 2460
rect 4604 401 4629 406
rect 4679 401 4704 406
rect 4604 376 4704 401
<< viali >>
rect 80 406 85 2460
rect 85 406 135 2460
rect 135 406 140 2460
rect 1482 406 1487 2460
rect 1487 406 1537 2460
rect 1537 406 1542 2460
rect 1772 2440 1840 2474
rect 1930 2440 1998 2474
rect 1710 414 1744 2390
rect 1868 414 1902 2390
rect 2026 414 2060 2390
rect 2172 406 2177 2460
rect 2177 406 2227 2460
rect 2227 406 2232 2460
rect 2532 406 2537 2460
rect 2537 406 2587 2460
rect 2587 406 2592 2460
rect 2766 2440 2834 2474
rect 2924 2440 2992 2474
rect 2704 414 2738 2390
rect 2862 414 2896 2390
rect 3020 414 3054 2390
rect 3222 406 3227 2460
rect 3227 406 3277 2460
rect 3277 406 3282 2460
rect 4624 406 4629 2460
rect 4629 406 4679 2460
rect 4679 406 4684 2460
<< metal1 >>
rect 308 2956 388 2970
rect 308 2904 322 2956
rect 374 2904 388 2956
rect 308 2890 388 2904
rect 760 2956 840 2970
rect 760 2904 774 2956
rect 826 2904 840 2956
rect 760 2890 840 2904
rect 3924 2956 4004 2970
rect 3924 2904 3938 2956
rect 3990 2904 4004 2956
rect 3924 2890 4004 2904
rect 4376 2956 4456 2970
rect 4376 2904 4390 2956
rect 4442 2904 4456 2956
rect 4376 2890 4456 2904
rect 60 2460 160 2480
rect 60 406 80 2460
rect 140 406 160 2460
rect 325 2440 371 2890
rect 777 2437 823 2890
rect 1118 2772 1198 2786
rect 1118 2720 1132 2772
rect 1184 2720 1198 2772
rect 1118 2706 1198 2720
rect 1766 2772 1846 2786
rect 1766 2720 1780 2772
rect 1832 2720 1846 2772
rect 1766 2706 1846 2720
rect 1924 2772 2004 2786
rect 1924 2720 1938 2772
rect 1990 2720 2004 2772
rect 1924 2706 2004 2720
rect 1135 2437 1181 2706
rect 1783 2480 1829 2706
rect 1941 2480 1987 2706
rect 2760 2680 2840 2694
rect 2760 2628 2774 2680
rect 2826 2628 2840 2680
rect 2760 2614 2840 2628
rect 2918 2680 2998 2694
rect 2918 2628 2932 2680
rect 2984 2628 2998 2680
rect 2918 2614 2998 2628
rect 3566 2680 3646 2694
rect 3566 2628 3580 2680
rect 3632 2628 3646 2680
rect 3566 2614 3646 2628
rect 2777 2480 2823 2614
rect 2935 2480 2981 2614
rect 1462 2460 1562 2480
rect 60 146 160 406
rect 246 160 292 2390
rect 404 344 450 2390
rect 387 330 467 344
rect 387 278 401 330
rect 453 278 467 330
rect 387 264 467 278
rect 698 252 744 2378
rect 856 344 902 2378
rect 839 330 919 344
rect 839 278 853 330
rect 905 278 919 330
rect 839 264 919 278
rect 1056 252 1102 2378
rect 1214 344 1260 2378
rect 1462 406 1482 2460
rect 1542 406 1562 2460
rect 1760 2474 1852 2480
rect 1760 2440 1772 2474
rect 1840 2440 1852 2474
rect 1760 2434 1852 2440
rect 1918 2474 2010 2480
rect 1918 2440 1930 2474
rect 1998 2440 2010 2474
rect 1918 2434 2010 2440
rect 2152 2460 2252 2480
rect 1197 330 1277 344
rect 1197 278 1211 330
rect 1263 278 1277 330
rect 1197 264 1277 278
rect 681 238 761 252
rect 681 186 695 238
rect 747 186 761 238
rect 681 172 761 186
rect 1039 238 1119 252
rect 1039 186 1053 238
rect 1105 186 1119 238
rect 1039 172 1119 186
rect 1462 238 1562 406
rect 1704 2390 1750 2402
rect 1704 414 1710 2390
rect 1744 414 1750 2390
rect 1704 252 1750 414
rect 1862 2390 1908 2402
rect 1862 414 1868 2390
rect 1902 414 1908 2390
rect 1862 344 1908 414
rect 2020 2390 2066 2402
rect 2020 414 2026 2390
rect 2060 414 2066 2390
rect 1845 330 1925 344
rect 1845 278 1859 330
rect 1911 278 1925 330
rect 1845 264 1925 278
rect 2020 252 2066 414
rect 2152 406 2172 2460
rect 2232 406 2252 2460
rect 1462 186 1486 238
rect 1538 186 1562 238
rect 1462 172 1562 186
rect 1687 238 1767 252
rect 1687 186 1701 238
rect 1753 186 1767 238
rect 1687 172 1767 186
rect 2003 238 2083 252
rect 2003 186 2017 238
rect 2069 186 2083 238
rect 2003 172 2083 186
rect 2152 238 2252 406
rect 2152 186 2176 238
rect 2228 186 2252 238
rect 2152 172 2252 186
rect 2512 2460 2612 2480
rect 2512 406 2532 2460
rect 2592 406 2612 2460
rect 2754 2474 2846 2480
rect 2754 2440 2766 2474
rect 2834 2440 2846 2474
rect 2754 2434 2846 2440
rect 2912 2474 3004 2480
rect 2912 2440 2924 2474
rect 2992 2440 3004 2474
rect 2912 2434 3004 2440
rect 3202 2460 3302 2480
rect 2512 238 2612 406
rect 2698 2390 2744 2402
rect 2698 414 2704 2390
rect 2738 414 2744 2390
rect 2698 252 2744 414
rect 2856 2390 2902 2402
rect 2856 414 2862 2390
rect 2896 414 2902 2390
rect 2856 344 2902 414
rect 3014 2390 3060 2402
rect 3014 414 3020 2390
rect 3054 414 3060 2390
rect 2839 330 2919 344
rect 2839 278 2853 330
rect 2905 278 2919 330
rect 2839 264 2919 278
rect 3014 252 3060 414
rect 3202 406 3222 2460
rect 3282 406 3302 2460
rect 3583 2437 3629 2614
rect 3941 2437 3987 2890
rect 4393 2440 4439 2890
rect 4604 2460 4704 2480
rect 2512 186 2536 238
rect 2588 186 2612 238
rect 2512 172 2612 186
rect 2681 238 2761 252
rect 2681 186 2695 238
rect 2747 186 2761 238
rect 2681 172 2761 186
rect 2997 238 3077 252
rect 2997 186 3011 238
rect 3063 186 3077 238
rect 2997 172 3077 186
rect 3202 238 3302 406
rect 3504 344 3550 2378
rect 3487 330 3567 344
rect 3487 278 3501 330
rect 3553 278 3567 330
rect 3487 264 3567 278
rect 3662 252 3708 2378
rect 3862 344 3908 2378
rect 3845 330 3925 344
rect 3845 278 3859 330
rect 3911 278 3925 330
rect 3845 264 3925 278
rect 4020 252 4066 2378
rect 4314 344 4360 2390
rect 4297 330 4377 344
rect 4297 278 4311 330
rect 4363 278 4377 330
rect 4297 264 4377 278
rect 3202 186 3226 238
rect 3278 186 3302 238
rect 3202 172 3302 186
rect 3645 238 3725 252
rect 3645 186 3659 238
rect 3711 186 3725 238
rect 3645 172 3725 186
rect 4003 238 4083 252
rect 4003 186 4017 238
rect 4069 186 4083 238
rect 4003 172 4083 186
rect 4472 160 4518 2390
rect 4604 406 4624 2460
rect 4684 406 4704 2460
rect 60 94 84 146
rect 136 94 160 146
rect 60 80 160 94
rect 229 146 309 160
rect 229 94 243 146
rect 295 94 309 146
rect 229 80 309 94
rect 4455 146 4535 160
rect 4455 94 4469 146
rect 4521 94 4535 146
rect 4455 80 4535 94
rect 4604 146 4704 406
rect 4604 94 4628 146
rect 4680 94 4704 146
rect 4604 80 4704 94
<< via1 >>
rect 322 2904 374 2956
rect 774 2904 826 2956
rect 3938 2904 3990 2956
rect 4390 2904 4442 2956
rect 1132 2720 1184 2772
rect 1780 2720 1832 2772
rect 1938 2720 1990 2772
rect 2774 2628 2826 2680
rect 2932 2628 2984 2680
rect 3580 2628 3632 2680
rect 401 278 453 330
rect 853 278 905 330
rect 1211 278 1263 330
rect 695 186 747 238
rect 1053 186 1105 238
rect 1859 278 1911 330
rect 1486 186 1538 238
rect 1701 186 1753 238
rect 2017 186 2069 238
rect 2176 186 2228 238
rect 2853 278 2905 330
rect 2536 186 2588 238
rect 2695 186 2747 238
rect 3011 186 3063 238
rect 3501 278 3553 330
rect 3859 278 3911 330
rect 4311 278 4363 330
rect 3226 186 3278 238
rect 3659 186 3711 238
rect 4017 186 4069 238
rect 84 94 136 146
rect 243 94 295 146
rect 4469 94 4521 146
rect 4628 94 4680 146
<< metal2 >>
rect 107 2956 4657 2962
rect 107 2904 322 2956
rect 374 2904 774 2956
rect 826 2904 3938 2956
rect 3990 2904 4390 2956
rect 4442 2904 4657 2956
rect 107 2898 4657 2904
rect 1094 2806 3670 2870
rect 1118 2772 3294 2778
rect 1118 2720 1132 2772
rect 1184 2720 1780 2772
rect 1832 2720 1938 2772
rect 1990 2720 3294 2772
rect 1118 2714 3294 2720
rect 1470 2680 3646 2686
rect 1470 2628 2774 2680
rect 2826 2628 2932 2680
rect 2984 2628 3580 2680
rect 3632 2628 3646 2680
rect 1470 2622 3646 2628
rect 1094 2530 3670 2594
rect 0 330 467 336
rect 0 278 401 330
rect 453 278 467 330
rect 0 272 467 278
rect 839 330 1925 336
rect 839 278 853 330
rect 905 278 1211 330
rect 1263 278 1859 330
rect 1911 278 1925 330
rect 839 272 1925 278
rect 2839 330 3925 336
rect 2839 278 2853 330
rect 2905 278 3501 330
rect 3553 278 3859 330
rect 3911 278 3925 330
rect 2839 272 3925 278
rect 4297 330 4764 336
rect 4297 278 4311 330
rect 4363 278 4764 330
rect 4297 272 4764 278
rect 267 238 1552 244
rect 267 186 695 238
rect 747 186 1053 238
rect 1105 186 1486 238
rect 1538 186 1552 238
rect 267 180 1552 186
rect 1630 238 2242 244
rect 1630 186 1701 238
rect 1753 186 2017 238
rect 2069 186 2176 238
rect 2228 186 2242 238
rect 1630 180 2242 186
rect 2522 238 3134 244
rect 2522 186 2536 238
rect 2588 186 2695 238
rect 2747 186 3011 238
rect 3063 186 3134 238
rect 2522 180 3134 186
rect 3212 238 4497 244
rect 3212 186 3226 238
rect 3278 186 3659 238
rect 3711 186 4017 238
rect 4069 186 4497 238
rect 3212 180 4497 186
rect 70 146 4694 152
rect 70 94 84 146
rect 136 94 243 146
rect 295 94 4469 146
rect 4521 94 4628 146
rect 4680 94 4694 146
rect 70 88 4694 94
use dtcdev_p_w1_l0p5_f1_t  XM3_0
timestamp 0
transform 1 0 800 0 1 2326
box -144 -198 144 164
use dtcdev_p_w1_l0p5_f1_t  XM4_0
timestamp 0
transform 1 0 3964 0 1 2326
box -144 -198 144 164
use dtcdev_p_w2_l0p5_f1_t  XMc1_0
timestamp 0
transform 1 0 3606 0 1 2226
box -144 -298 144 264
use dtcdev_p_w2_l0p5_f1_t  XMc2_0
timestamp 0
transform 1 0 1158 0 1 2226
box -144 -298 144 264
use dtcdev_n_w5p5_l0p5_f1_t  XMtail1_0
timestamp 0
transform 1 0 348 0 1 1883
box -108 -607 108 607
use dtcdev_n_w5p5_l0p5_f1_t  XMtail1_1
timestamp 0
transform 1 0 4416 0 1 1883
box -108 -607 108 607
<< labels >>
rlabel metal2 852 284 892 324 7 FN
port 1 w
rlabel metal2 2852 284 2892 324 7 FP
port 2 w
rlabel metal2 1635 192 1675 232 7 SN
port 3 w
rlabel metal2 2535 192 2575 232 7 SP
port 4 w
rlabel metal2 5 284 45 324 7 TAIL
port 5 w
rlabel metal2 4310 284 4350 324 7 TAIL
rlabel metal2 272 192 312 232 7 VDD
port 6 w
rlabel metal2 3225 192 3265 232 7 VDD
rlabel metal2 83 100 123 140 7 VSS
port 7 w
rlabel metal2 112 2910 152 2950 7 CLKI
port 8 w
rlabel metal2 1475 2634 1515 2674 7 FN
rlabel metal2 1131 2726 1171 2766 7 FP
rlabel metal2 1099 2542 1139 2582 7 VSS
rlabel metal2 1099 2818 1139 2858 7 VSS
<< end >>
