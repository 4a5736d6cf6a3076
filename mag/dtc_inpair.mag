magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -565 4130 5579 4250
rect -1140 -656 6154 4130
rect -772 -1240 5786 -656
rect -772 -1248 1828 -1240
rect 3186 -1248 5786 -1240
<< mvpsubdiff >>
rect 120 2253 4894 2278
rect 120 629 145 2253
rect 195 2203 280 2253
rect 4734 2203 4819 2253
rect 195 2178 4819 2203
rect 195 704 220 2178
rect 4794 704 4819 2178
rect 195 679 4819 704
rect 195 629 280 679
rect 4734 629 4819 679
rect 4869 629 4894 2253
rect 120 604 4894 629
<< mvpsubdiffcont >>
rect 145 629 195 2253
rect 280 2203 4734 2253
rect 280 629 4734 679
rect 4819 629 4869 2253
<< locali >>
rect 120 2253 4894 2278
rect 120 2248 145 2253
rect 195 2248 280 2253
rect 120 634 140 2248
rect 200 2203 280 2248
rect 4734 2248 4819 2253
rect 4869 2248 4894 2253
rect 4734 2203 4814 2248
rect 200 2178 4814 2203
rect 200 704 220 2178
rect 4794 704 4814 2178
rect 200 679 4814 704
rect 200 634 280 679
rect 120 629 145 634
rect 195 629 280 634
rect 4734 634 4814 679
rect 4874 634 4894 2248
rect 4734 629 4819 634
rect 4869 629 4894 634
rect 120 604 4894 629
<< viali >>
rect 140 634 145 2248
rect 145 634 195 2248
rect 195 634 200 2248
rect 4814 634 4819 2248
rect 4819 634 4869 2248
rect 4869 634 4874 2248
<< metal1 >>
rect 695 2976 775 2990
rect 695 2924 709 2976
rect 761 2924 775 2976
rect 695 2910 775 2924
rect 1011 2976 1091 2990
rect 1011 2924 1025 2976
rect 1077 2924 1091 2976
rect 1011 2910 1091 2924
rect 1327 2976 1407 2990
rect 1327 2924 1341 2976
rect 1393 2924 1407 2976
rect 1327 2910 1407 2924
rect 1771 2976 1851 2990
rect 1771 2924 1785 2976
rect 1837 2924 1851 2976
rect 1771 2910 1851 2924
rect 2087 2976 2167 2990
rect 2087 2924 2101 2976
rect 2153 2924 2167 2976
rect 2087 2910 2167 2924
rect 2403 2976 2483 2990
rect 2403 2924 2417 2976
rect 2469 2924 2483 2976
rect 2403 2910 2483 2924
rect 2531 2976 2611 2990
rect 2531 2924 2545 2976
rect 2597 2924 2611 2976
rect 2531 2910 2611 2924
rect 2847 2976 2927 2990
rect 2847 2924 2861 2976
rect 2913 2924 2927 2976
rect 2847 2910 2927 2924
rect 3163 2976 3243 2990
rect 3163 2924 3177 2976
rect 3229 2924 3243 2976
rect 3163 2910 3243 2924
rect 3607 2976 3687 2990
rect 3607 2924 3621 2976
rect 3673 2924 3687 2976
rect 3607 2910 3687 2924
rect 3923 2976 4003 2990
rect 3923 2924 3937 2976
rect 3989 2924 4003 2976
rect 3923 2910 4003 2924
rect 4239 2976 4319 2990
rect 4239 2924 4253 2976
rect 4305 2924 4319 2976
rect 4239 2910 4319 2924
rect 120 2856 220 2870
rect 120 2804 144 2856
rect 196 2804 220 2856
rect 120 2248 220 2804
rect 409 2856 489 2870
rect 409 2804 423 2856
rect 475 2804 489 2856
rect 409 2790 489 2804
rect 567 2856 647 2870
rect 567 2804 581 2856
rect 633 2804 647 2856
rect 567 2790 647 2804
rect 120 634 140 2248
rect 200 634 220 2248
rect 426 1004 472 2790
rect 584 1004 630 2790
rect 712 1004 758 2910
rect 853 2496 933 2510
rect 853 2444 867 2496
rect 919 2444 933 2496
rect 853 2430 933 2444
rect 870 1004 916 2430
rect 1028 1004 1074 2910
rect 1169 2496 1249 2510
rect 1169 2444 1183 2496
rect 1235 2444 1249 2496
rect 1169 2430 1249 2444
rect 1186 1004 1232 2430
rect 1344 1004 1390 2910
rect 1613 2616 1693 2630
rect 1613 2564 1627 2616
rect 1679 2564 1693 2616
rect 1613 2550 1693 2564
rect 1485 2496 1565 2510
rect 1485 2444 1499 2496
rect 1551 2444 1565 2496
rect 1485 2430 1565 2444
rect 1502 1004 1548 2430
rect 1630 1004 1676 2550
rect 1788 1004 1834 2910
rect 1929 2616 2009 2630
rect 1929 2564 1943 2616
rect 1995 2564 2009 2616
rect 1929 2550 2009 2564
rect 1946 1004 1992 2550
rect 2104 1004 2150 2910
rect 2245 2616 2325 2630
rect 2245 2564 2259 2616
rect 2311 2564 2325 2616
rect 2245 2550 2325 2564
rect 2262 1004 2308 2550
rect 2420 1004 2466 2910
rect 2548 1004 2594 2910
rect 2689 2616 2769 2630
rect 2689 2564 2703 2616
rect 2755 2564 2769 2616
rect 2689 2550 2769 2564
rect 2706 1004 2752 2550
rect 2864 1004 2910 2910
rect 3005 2616 3085 2630
rect 3005 2564 3019 2616
rect 3071 2564 3085 2616
rect 3005 2550 3085 2564
rect 3022 1004 3068 2550
rect 3180 1004 3226 2910
rect 3321 2616 3401 2630
rect 3321 2564 3335 2616
rect 3387 2564 3401 2616
rect 3321 2550 3401 2564
rect 3338 1004 3384 2550
rect 3449 2496 3529 2510
rect 3449 2444 3463 2496
rect 3515 2444 3529 2496
rect 3449 2430 3529 2444
rect 3466 1004 3512 2430
rect 3624 1004 3670 2910
rect 3765 2496 3845 2510
rect 3765 2444 3779 2496
rect 3831 2444 3845 2496
rect 3765 2430 3845 2444
rect 3782 1004 3828 2430
rect 3940 1004 3986 2910
rect 4081 2496 4161 2510
rect 4081 2444 4095 2496
rect 4147 2444 4161 2496
rect 4081 2430 4161 2444
rect 4098 1004 4144 2430
rect 4256 1004 4302 2910
rect 4367 2856 4447 2870
rect 4367 2804 4381 2856
rect 4433 2804 4447 2856
rect 4367 2790 4447 2804
rect 4525 2856 4605 2870
rect 4525 2804 4539 2856
rect 4591 2804 4605 2856
rect 4525 2790 4605 2804
rect 4794 2856 4894 2870
rect 4794 2804 4818 2856
rect 4870 2804 4894 2856
rect 4384 1004 4430 2790
rect 4542 1004 4588 2790
rect 4794 2248 4894 2804
rect 120 604 220 634
rect 505 92 551 954
rect 791 452 837 954
rect 949 452 995 954
rect 1107 452 1153 954
rect 1265 452 1311 954
rect 1423 452 1469 954
rect 774 438 854 452
rect 774 386 788 438
rect 840 386 854 438
rect 774 372 854 386
rect 932 438 1012 452
rect 932 386 946 438
rect 998 386 1012 438
rect 932 372 1012 386
rect 1090 438 1170 452
rect 1090 386 1104 438
rect 1156 386 1170 438
rect 1090 372 1170 386
rect 1248 438 1328 452
rect 1248 386 1262 438
rect 1314 386 1328 438
rect 1248 372 1328 386
rect 1406 438 1486 452
rect 1406 386 1420 438
rect 1472 386 1486 438
rect 1406 372 1486 386
rect 1709 332 1755 954
rect 1867 332 1913 954
rect 2025 332 2071 954
rect 2183 332 2229 954
rect 2341 332 2387 954
rect 2627 332 2673 954
rect 2785 332 2831 954
rect 2943 332 2989 954
rect 3101 332 3147 954
rect 3259 332 3305 954
rect 3545 452 3591 954
rect 3703 452 3749 954
rect 3861 452 3907 954
rect 4019 452 4065 954
rect 4177 452 4223 954
rect 3528 438 3608 452
rect 3528 386 3542 438
rect 3594 386 3608 438
rect 3528 372 3608 386
rect 3686 438 3766 452
rect 3686 386 3700 438
rect 3752 386 3766 438
rect 3686 372 3766 386
rect 3844 438 3924 452
rect 3844 386 3858 438
rect 3910 386 3924 438
rect 3844 372 3924 386
rect 4002 438 4082 452
rect 4002 386 4016 438
rect 4068 386 4082 438
rect 4002 372 4082 386
rect 4160 438 4240 452
rect 4160 386 4174 438
rect 4226 386 4240 438
rect 4160 372 4240 386
rect 1692 318 1772 332
rect 1692 266 1706 318
rect 1758 266 1772 318
rect 1692 252 1772 266
rect 1850 318 1930 332
rect 1850 266 1864 318
rect 1916 266 1930 318
rect 1850 252 1930 266
rect 2008 318 2088 332
rect 2008 266 2022 318
rect 2074 266 2088 318
rect 2008 252 2088 266
rect 2166 318 2246 332
rect 2166 266 2180 318
rect 2232 266 2246 318
rect 2166 252 2246 266
rect 2324 318 2404 332
rect 2324 266 2338 318
rect 2390 266 2404 318
rect 2324 252 2404 266
rect 2610 318 2690 332
rect 2610 266 2624 318
rect 2676 266 2690 318
rect 2610 252 2690 266
rect 2768 318 2848 332
rect 2768 266 2782 318
rect 2834 266 2848 318
rect 2768 252 2848 266
rect 2926 318 3006 332
rect 2926 266 2940 318
rect 2992 266 3006 318
rect 2926 252 3006 266
rect 3084 318 3164 332
rect 3084 266 3098 318
rect 3150 266 3164 318
rect 3084 252 3164 266
rect 3242 318 3322 332
rect 3242 266 3256 318
rect 3308 266 3322 318
rect 3242 252 3322 266
rect 4463 92 4509 954
rect 4794 634 4814 2248
rect 4874 634 4894 2248
rect 4794 604 4894 634
rect 488 78 568 92
rect 488 26 502 78
rect 554 26 568 78
rect 488 12 568 26
rect 4446 78 4526 92
rect 4446 26 4460 78
rect 4512 26 4526 78
rect 4446 12 4526 26
<< via1 >>
rect 709 2924 761 2976
rect 1025 2924 1077 2976
rect 1341 2924 1393 2976
rect 1785 2924 1837 2976
rect 2101 2924 2153 2976
rect 2417 2924 2469 2976
rect 2545 2924 2597 2976
rect 2861 2924 2913 2976
rect 3177 2924 3229 2976
rect 3621 2924 3673 2976
rect 3937 2924 3989 2976
rect 4253 2924 4305 2976
rect 144 2804 196 2856
rect 423 2804 475 2856
rect 581 2804 633 2856
rect 867 2444 919 2496
rect 1183 2444 1235 2496
rect 1627 2564 1679 2616
rect 1499 2444 1551 2496
rect 1943 2564 1995 2616
rect 2259 2564 2311 2616
rect 2703 2564 2755 2616
rect 3019 2564 3071 2616
rect 3335 2564 3387 2616
rect 3463 2444 3515 2496
rect 3779 2444 3831 2496
rect 4095 2444 4147 2496
rect 4381 2804 4433 2856
rect 4539 2804 4591 2856
rect 4818 2804 4870 2856
rect 788 386 840 438
rect 946 386 998 438
rect 1104 386 1156 438
rect 1262 386 1314 438
rect 1420 386 1472 438
rect 3542 386 3594 438
rect 3700 386 3752 438
rect 3858 386 3910 438
rect 4016 386 4068 438
rect 4174 386 4226 438
rect 1706 266 1758 318
rect 1864 266 1916 318
rect 2022 266 2074 318
rect 2180 266 2232 318
rect 2338 266 2390 318
rect 2624 266 2676 318
rect 2782 266 2834 318
rect 2940 266 2992 318
rect 3098 266 3150 318
rect 3256 266 3308 318
rect 502 26 554 78
rect 4460 26 4512 78
<< metal2 >>
rect 695 2976 4319 2982
rect 695 2924 709 2976
rect 761 2924 1025 2976
rect 1077 2924 1341 2976
rect 1393 2924 1785 2976
rect 1837 2924 2101 2976
rect 2153 2924 2417 2976
rect 2469 2924 2545 2976
rect 2597 2924 2861 2976
rect 2913 2924 3177 2976
rect 3229 2924 3621 2976
rect 3673 2924 3937 2976
rect 3989 2924 4253 2976
rect 4305 2924 4319 2976
rect 695 2918 4319 2924
rect 130 2856 4884 2862
rect 130 2804 144 2856
rect 196 2804 423 2856
rect 475 2804 581 2856
rect 633 2804 4381 2856
rect 4433 2804 4539 2856
rect 4591 2804 4818 2856
rect 4870 2804 4884 2856
rect 130 2798 4884 2804
rect 829 2678 4185 2742
rect 861 2616 4153 2622
rect 861 2564 1627 2616
rect 1679 2564 1943 2616
rect 1995 2564 2259 2616
rect 2311 2564 2703 2616
rect 2755 2564 3019 2616
rect 3071 2564 3335 2616
rect 3387 2564 4153 2616
rect 861 2558 4153 2564
rect 853 2496 4161 2502
rect 853 2444 867 2496
rect 919 2444 1183 2496
rect 1235 2444 1499 2496
rect 1551 2444 3463 2496
rect 3515 2444 3779 2496
rect 3831 2444 4095 2496
rect 4147 2444 4161 2496
rect 853 2438 4161 2444
rect 829 2318 4185 2382
rect 750 500 4264 564
rect 774 438 4240 444
rect 774 386 788 438
rect 840 386 946 438
rect 998 386 1104 438
rect 1156 386 1262 438
rect 1314 386 1420 438
rect 1472 386 3542 438
rect 3594 386 3700 438
rect 3752 386 3858 438
rect 3910 386 4016 438
rect 4068 386 4174 438
rect 4226 386 4240 438
rect 774 380 4240 386
rect 782 318 4232 324
rect 782 266 1706 318
rect 1758 266 1864 318
rect 1916 266 2022 318
rect 2074 266 2180 318
rect 2232 266 2338 318
rect 2390 266 2624 318
rect 2676 266 2782 318
rect 2834 266 2940 318
rect 2992 266 3098 318
rect 3150 266 3256 318
rect 3308 266 4232 318
rect 782 260 4232 266
rect 750 140 4264 204
rect 488 78 4526 84
rect 488 26 502 78
rect 554 26 4460 78
rect 4512 26 4526 78
rect 488 20 4526 26
use dtcdev_n_w4p8_l0p5_f5  XM1_0
timestamp 0
transform 1 0 1130 0 1 1441
box -424 -537 424 537
use dtcdev_n_w4p8_l0p5_f5  XM1_1
timestamp 0
transform 1 0 3884 0 1 1441
box -424 -537 424 537
use dtcdev_n_w4p8_l0p5_f5  XM2_0
timestamp 0
transform 1 0 2966 0 1 1441
box -424 -537 424 537
use dtcdev_n_w4p8_l0p5_f5  XM2_1
timestamp 0
transform 1 0 2048 0 1 1441
box -424 -537 424 537
use dtcdev_n_w4p8_l0p5_f1  XMD1_0
timestamp 0
transform 1 0 528 0 1 1441
box -108 -537 108 537
use dtcdev_n_w4p8_l0p5_f1  XMD2_0
timestamp 0
transform 1 0 4486 0 1 1441
box -108 -537 108 537
<< labels >>
rlabel metal2 787 272 827 312 7 INN
port 1 w
rlabel metal2 787 392 827 432 7 INP
port 2 w
rlabel metal2 501 32 541 72 7 VSS
port 3 w
rlabel metal2 755 512 795 552 7 VSS
rlabel metal2 755 152 795 192 7 VSS
rlabel metal2 866 2450 906 2490 7 SN
port 4 w
rlabel metal2 866 2570 906 2610 7 SP
port 5 w
rlabel metal2 708 2930 748 2970 7 TAIL
port 6 w
rlabel metal2 143 2810 183 2850 7 VSS
rlabel metal2 834 2330 874 2370 7 VSS
rlabel metal2 834 2690 874 2730 7 VSS
<< end >>
