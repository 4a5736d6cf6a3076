magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -725 4740 5667 4748
rect -1227 2156 6169 4740
rect -1200 1344 6142 2156
rect -1227 -1240 6169 1344
rect -725 -1248 5667 -1240
<< mvpsubdiff >>
rect 60 3143 4882 3168
rect 60 357 85 3143
rect 135 3093 220 3143
rect 4722 3093 4807 3143
rect 135 3068 4807 3093
rect 135 432 160 3068
rect 4782 432 4807 3068
rect 135 407 4807 432
rect 135 357 220 407
rect 4722 357 4807 407
rect 4857 357 4882 3143
rect 60 332 4882 357
<< mvpsubdiffcont >>
rect 85 357 135 3143
rect 220 3093 4722 3143
rect 220 357 4722 407
rect 4807 357 4857 3143
<< locali >>
rect 60 3143 4882 3168
rect 60 3138 85 3143
rect 135 3138 220 3143
rect 60 362 80 3138
rect 140 3093 220 3138
rect 4722 3138 4807 3143
rect 4857 3138 4882 3143
rect 4722 3093 4802 3138
rect 140 3068 4802 3093
rect 140 432 160 3068
rect 4782 432 4802 3068
rect 140 407 4802 432
rect 140 362 220 407
rect 60 357 85 362
rect 135 357 220 362
rect 4722 362 4802 407
rect 4862 362 4882 3138
rect 4722 357 4807 362
rect 4857 357 4882 362
rect 60 332 4882 357
<< viali >>
rect 80 362 85 3138
rect 85 362 135 3138
rect 135 362 140 3138
rect 4802 362 4807 3138
rect 4807 362 4857 3138
rect 4857 362 4862 3138
<< metal1 >>
rect 535 3474 615 3488
rect 535 3422 549 3474
rect 601 3422 615 3474
rect 535 3408 615 3422
rect 851 3474 931 3488
rect 851 3422 865 3474
rect 917 3422 931 3474
rect 851 3408 931 3422
rect 1167 3474 1247 3488
rect 1167 3422 1181 3474
rect 1233 3422 1247 3474
rect 1167 3408 1247 3422
rect 1483 3474 1563 3488
rect 1483 3422 1497 3474
rect 1549 3422 1563 3474
rect 1483 3408 1563 3422
rect 1799 3474 1879 3488
rect 1799 3422 1813 3474
rect 1865 3422 1879 3474
rect 1799 3408 1879 3422
rect 2115 3474 2195 3488
rect 2115 3422 2129 3474
rect 2181 3422 2195 3474
rect 2115 3408 2195 3422
rect 2431 3474 2511 3488
rect 2431 3422 2445 3474
rect 2497 3422 2511 3474
rect 2431 3408 2511 3422
rect 2747 3474 2827 3488
rect 2747 3422 2761 3474
rect 2813 3422 2827 3474
rect 2747 3408 2827 3422
rect 3063 3474 3143 3488
rect 3063 3422 3077 3474
rect 3129 3422 3143 3474
rect 3063 3408 3143 3422
rect 3379 3474 3459 3488
rect 3379 3422 3393 3474
rect 3445 3422 3459 3474
rect 3379 3408 3459 3422
rect 3695 3474 3775 3488
rect 3695 3422 3709 3474
rect 3761 3422 3775 3474
rect 3695 3408 3775 3422
rect 4011 3474 4091 3488
rect 4011 3422 4025 3474
rect 4077 3422 4091 3474
rect 4011 3408 4091 3422
rect 4327 3474 4407 3488
rect 4327 3422 4341 3474
rect 4393 3422 4407 3474
rect 4327 3408 4407 3422
rect 60 3138 160 3168
rect 60 362 80 3138
rect 140 2016 160 3138
rect 552 2060 598 3408
rect 693 3198 773 3212
rect 693 3146 707 3198
rect 759 3146 773 3198
rect 693 3132 773 3146
rect 710 2060 756 3132
rect 868 2060 914 3408
rect 1009 3198 1089 3212
rect 1009 3146 1023 3198
rect 1075 3146 1089 3198
rect 1009 3132 1089 3146
rect 1026 2060 1072 3132
rect 1184 2060 1230 3408
rect 1325 3198 1405 3212
rect 1325 3146 1339 3198
rect 1391 3146 1405 3198
rect 1325 3132 1405 3146
rect 1342 2060 1388 3132
rect 1500 2060 1546 3408
rect 1641 3290 1721 3304
rect 1641 3238 1655 3290
rect 1707 3238 1721 3290
rect 1641 3224 1721 3238
rect 1658 2060 1704 3224
rect 1816 2060 1862 3408
rect 1957 3290 2037 3304
rect 1957 3238 1971 3290
rect 2023 3238 2037 3290
rect 1957 3224 2037 3238
rect 1974 2060 2020 3224
rect 2132 2060 2178 3408
rect 2273 3290 2353 3304
rect 2273 3238 2287 3290
rect 2339 3238 2353 3290
rect 2273 3224 2353 3238
rect 2290 2060 2336 3224
rect 2448 2060 2494 3408
rect 2589 3198 2669 3212
rect 2589 3146 2603 3198
rect 2655 3146 2669 3198
rect 2589 3132 2669 3146
rect 2606 2060 2652 3132
rect 2764 2060 2810 3408
rect 2905 3198 2985 3212
rect 2905 3146 2919 3198
rect 2971 3146 2985 3198
rect 2905 3132 2985 3146
rect 2922 2060 2968 3132
rect 3080 2060 3126 3408
rect 3221 3198 3301 3212
rect 3221 3146 3235 3198
rect 3287 3146 3301 3198
rect 3221 3132 3301 3146
rect 3238 2060 3284 3132
rect 3396 2060 3442 3408
rect 3537 3290 3617 3304
rect 3537 3238 3551 3290
rect 3603 3238 3617 3290
rect 3537 3224 3617 3238
rect 3554 2060 3600 3224
rect 3712 2060 3758 3408
rect 3853 3290 3933 3304
rect 3853 3238 3867 3290
rect 3919 3238 3933 3290
rect 3853 3224 3933 3238
rect 3870 2060 3916 3224
rect 4028 2060 4074 3408
rect 4169 3290 4249 3304
rect 4169 3238 4183 3290
rect 4235 3238 4249 3290
rect 4169 3224 4249 3238
rect 4186 2060 4232 3224
rect 4344 2060 4390 3408
rect 4782 3138 4882 3168
rect 266 2016 312 2060
rect 424 2016 470 2060
rect 4472 2016 4518 2060
rect 4630 2016 4676 2060
rect 4782 2016 4802 3138
rect 140 1970 470 2016
rect 608 1970 1490 2016
rect 1556 1970 2438 2016
rect 2504 1970 3386 2016
rect 3452 1970 4334 2016
rect 4472 1970 4802 2016
rect 140 1530 160 1970
rect 1105 1836 1151 1970
rect 1088 1822 1168 1836
rect 1088 1770 1102 1822
rect 1154 1770 1168 1822
rect 1088 1756 1168 1770
rect 1878 1822 1958 1836
rect 1878 1770 1892 1822
rect 1944 1770 1958 1822
rect 1878 1756 1958 1770
rect 930 1730 1010 1744
rect 930 1678 944 1730
rect 996 1678 1010 1730
rect 930 1664 1010 1678
rect 947 1530 993 1664
rect 1895 1530 1941 1756
rect 2053 1744 2099 1970
rect 2843 1836 2889 1970
rect 2826 1822 2906 1836
rect 2826 1770 2840 1822
rect 2892 1770 2906 1822
rect 2826 1756 2906 1770
rect 3791 1744 3837 1970
rect 3932 1822 4012 1836
rect 3932 1770 3946 1822
rect 3998 1770 4012 1822
rect 3932 1756 4012 1770
rect 2036 1730 2116 1744
rect 2036 1678 2050 1730
rect 2102 1678 2116 1730
rect 2036 1664 2116 1678
rect 2984 1730 3064 1744
rect 2984 1678 2998 1730
rect 3050 1678 3064 1730
rect 2984 1664 3064 1678
rect 3774 1730 3854 1744
rect 3774 1678 3788 1730
rect 3840 1678 3854 1730
rect 3774 1664 3854 1678
rect 3001 1530 3047 1664
rect 3949 1530 3995 1756
rect 4782 1530 4802 1970
rect 140 1484 470 1530
rect 608 1484 1490 1530
rect 1556 1484 2438 1530
rect 2504 1484 3386 1530
rect 3452 1484 4334 1530
rect 4472 1484 4802 1530
rect 140 362 160 1484
rect 266 1440 312 1484
rect 424 1440 470 1484
rect 4472 1440 4518 1484
rect 4630 1440 4676 1484
rect 60 332 160 362
rect 552 92 598 1440
rect 710 368 756 1440
rect 693 354 773 368
rect 693 302 707 354
rect 759 302 773 354
rect 693 288 773 302
rect 868 92 914 1440
rect 1026 368 1072 1440
rect 1009 354 1089 368
rect 1009 302 1023 354
rect 1075 302 1089 354
rect 1009 288 1089 302
rect 1184 92 1230 1440
rect 1342 368 1388 1440
rect 1325 354 1405 368
rect 1325 302 1339 354
rect 1391 302 1405 354
rect 1325 288 1405 302
rect 1500 92 1546 1440
rect 1658 276 1704 1440
rect 1641 262 1721 276
rect 1641 210 1655 262
rect 1707 210 1721 262
rect 1641 196 1721 210
rect 1816 92 1862 1440
rect 1974 276 2020 1440
rect 1957 262 2037 276
rect 1957 210 1971 262
rect 2023 210 2037 262
rect 1957 196 2037 210
rect 2132 92 2178 1440
rect 2290 276 2336 1440
rect 2273 262 2353 276
rect 2273 210 2287 262
rect 2339 210 2353 262
rect 2273 196 2353 210
rect 2448 92 2494 1440
rect 2606 368 2652 1440
rect 2589 354 2669 368
rect 2589 302 2603 354
rect 2655 302 2669 354
rect 2589 288 2669 302
rect 2764 92 2810 1440
rect 2922 368 2968 1440
rect 2905 354 2985 368
rect 2905 302 2919 354
rect 2971 302 2985 354
rect 2905 288 2985 302
rect 3080 92 3126 1440
rect 3238 368 3284 1440
rect 3221 354 3301 368
rect 3221 302 3235 354
rect 3287 302 3301 354
rect 3221 288 3301 302
rect 3396 92 3442 1440
rect 3554 276 3600 1440
rect 3537 262 3617 276
rect 3537 210 3551 262
rect 3603 210 3617 262
rect 3537 196 3617 210
rect 3712 92 3758 1440
rect 3870 276 3916 1440
rect 3853 262 3933 276
rect 3853 210 3867 262
rect 3919 210 3933 262
rect 3853 196 3933 210
rect 4028 92 4074 1440
rect 4186 276 4232 1440
rect 4169 262 4249 276
rect 4169 210 4183 262
rect 4235 210 4249 262
rect 4169 196 4249 210
rect 4344 92 4390 1440
rect 4782 362 4802 1484
rect 4862 362 4882 3138
rect 4782 332 4882 362
rect 535 78 615 92
rect 535 26 549 78
rect 601 26 615 78
rect 535 12 615 26
rect 851 78 931 92
rect 851 26 865 78
rect 917 26 931 78
rect 851 12 931 26
rect 1167 78 1247 92
rect 1167 26 1181 78
rect 1233 26 1247 78
rect 1167 12 1247 26
rect 1483 78 1563 92
rect 1483 26 1497 78
rect 1549 26 1563 78
rect 1483 12 1563 26
rect 1799 78 1879 92
rect 1799 26 1813 78
rect 1865 26 1879 78
rect 1799 12 1879 26
rect 2115 78 2195 92
rect 2115 26 2129 78
rect 2181 26 2195 78
rect 2115 12 2195 26
rect 2431 78 2511 92
rect 2431 26 2445 78
rect 2497 26 2511 78
rect 2431 12 2511 26
rect 2747 78 2827 92
rect 2747 26 2761 78
rect 2813 26 2827 78
rect 2747 12 2827 26
rect 3063 78 3143 92
rect 3063 26 3077 78
rect 3129 26 3143 78
rect 3063 12 3143 26
rect 3379 78 3459 92
rect 3379 26 3393 78
rect 3445 26 3459 78
rect 3379 12 3459 26
rect 3695 78 3775 92
rect 3695 26 3709 78
rect 3761 26 3775 78
rect 3695 12 3775 26
rect 4011 78 4091 92
rect 4011 26 4025 78
rect 4077 26 4091 78
rect 4011 12 4091 26
rect 4327 78 4407 92
rect 4327 26 4341 78
rect 4393 26 4407 78
rect 4327 12 4407 26
<< via1 >>
rect 549 3422 601 3474
rect 865 3422 917 3474
rect 1181 3422 1233 3474
rect 1497 3422 1549 3474
rect 1813 3422 1865 3474
rect 2129 3422 2181 3474
rect 2445 3422 2497 3474
rect 2761 3422 2813 3474
rect 3077 3422 3129 3474
rect 3393 3422 3445 3474
rect 3709 3422 3761 3474
rect 4025 3422 4077 3474
rect 4341 3422 4393 3474
rect 707 3146 759 3198
rect 1023 3146 1075 3198
rect 1339 3146 1391 3198
rect 1655 3238 1707 3290
rect 1971 3238 2023 3290
rect 2287 3238 2339 3290
rect 2603 3146 2655 3198
rect 2919 3146 2971 3198
rect 3235 3146 3287 3198
rect 3551 3238 3603 3290
rect 3867 3238 3919 3290
rect 4183 3238 4235 3290
rect 84 1862 136 1914
rect 84 1586 136 1638
rect 1102 1770 1154 1822
rect 1892 1770 1944 1822
rect 944 1678 996 1730
rect 2840 1770 2892 1822
rect 3946 1770 3998 1822
rect 2050 1678 2102 1730
rect 2998 1678 3050 1730
rect 3788 1678 3840 1730
rect 4806 1862 4858 1914
rect 4806 1586 4858 1638
rect 707 302 759 354
rect 1023 302 1075 354
rect 1339 302 1391 354
rect 1655 210 1707 262
rect 1971 210 2023 262
rect 2287 210 2339 262
rect 2603 302 2655 354
rect 2919 302 2971 354
rect 3235 302 3287 354
rect 3551 210 3603 262
rect 3867 210 3919 262
rect 4183 210 4235 262
rect 549 26 601 78
rect 865 26 917 78
rect 1181 26 1233 78
rect 1497 26 1549 78
rect 1813 26 1865 78
rect 2129 26 2181 78
rect 2445 26 2497 78
rect 2761 26 2813 78
rect 3077 26 3129 78
rect 3393 26 3445 78
rect 3709 26 3761 78
rect 4025 26 4077 78
rect 4341 26 4393 78
<< metal2 >>
rect 33 3474 4909 3480
rect 33 3422 549 3474
rect 601 3422 865 3474
rect 917 3422 1181 3474
rect 1233 3422 1497 3474
rect 1549 3422 1813 3474
rect 1865 3422 2129 3474
rect 2181 3422 2445 3474
rect 2497 3422 2761 3474
rect 2813 3422 3077 3474
rect 3129 3422 3393 3474
rect 3445 3422 3709 3474
rect 3761 3422 4025 3474
rect 4077 3422 4341 3474
rect 4393 3422 4909 3474
rect 33 3416 4909 3422
rect 669 3324 4273 3388
rect 1641 3290 4249 3296
rect 1641 3238 1655 3290
rect 1707 3238 1971 3290
rect 2023 3238 2287 3290
rect 2339 3238 3551 3290
rect 3603 3238 3867 3290
rect 3919 3238 4183 3290
rect 4235 3238 4249 3290
rect 1641 3232 4249 3238
rect 693 3198 3301 3204
rect 693 3146 707 3198
rect 759 3146 1023 3198
rect 1075 3146 1339 3198
rect 1391 3146 2603 3198
rect 2655 3146 2919 3198
rect 2971 3146 3235 3198
rect 3287 3146 3301 3198
rect 693 3140 3301 3146
rect 669 3048 4273 3112
rect 70 1914 4872 1920
rect 70 1862 84 1914
rect 136 1862 4806 1914
rect 4858 1862 4872 1914
rect 70 1856 4872 1862
rect 1088 1822 4012 1828
rect 1088 1770 1102 1822
rect 1154 1770 1892 1822
rect 1944 1770 2840 1822
rect 2892 1770 3946 1822
rect 3998 1770 4012 1822
rect 1088 1764 4012 1770
rect 930 1730 3854 1736
rect 930 1678 944 1730
rect 996 1678 2050 1730
rect 2102 1678 2998 1730
rect 3050 1678 3788 1730
rect 3840 1678 3854 1730
rect 930 1672 3854 1678
rect 70 1638 4872 1644
rect 70 1586 84 1638
rect 136 1586 4806 1638
rect 4858 1586 4872 1638
rect 70 1580 4872 1586
rect 669 388 4273 452
rect 693 354 3301 360
rect 693 302 707 354
rect 759 302 1023 354
rect 1075 302 1339 354
rect 1391 302 2603 354
rect 2655 302 2919 354
rect 2971 302 3235 354
rect 3287 302 3301 354
rect 693 296 3301 302
rect 1641 262 4249 268
rect 1641 210 1655 262
rect 1707 210 1971 262
rect 2023 210 2287 262
rect 2339 210 3551 262
rect 3603 210 3867 262
rect 3919 210 4183 262
rect 4235 210 4249 262
rect 1641 204 4249 210
rect 669 112 4273 176
rect 33 78 4909 84
rect 33 26 549 78
rect 601 26 865 78
rect 917 26 1181 78
rect 1233 26 1497 78
rect 1549 26 1813 78
rect 1865 26 2129 78
rect 2181 26 2445 78
rect 2497 26 2761 78
rect 2813 26 3077 78
rect 3129 26 3393 78
rect 3445 26 3709 78
rect 3761 26 4025 78
rect 4077 26 4341 78
rect 4393 26 4909 78
rect 33 20 4909 26
use dtcdev_n_w4p66667_l0p5_f6_t  XM1_0
timestamp 0
transform 1 0 1049 0 1 1016
box -503 -524 503 524
use dtcdev_n_w4p66667_l0p5_f6_t  XM1_1
timestamp 0
transform 1 0 2945 0 1 1016
box -503 -524 503 524
use dtcdev_n_w4p66667_l0p5_f6  XM1_2
timestamp 0
transform 1 0 1997 0 1 2484
box -503 -524 503 524
use dtcdev_n_w4p66667_l0p5_f6  XM1_3
timestamp 0
transform 1 0 3893 0 1 2484
box -503 -524 503 524
use dtcdev_n_w4p66667_l0p5_f6_t  XM2_0
timestamp 0
transform 1 0 1997 0 1 1016
box -503 -524 503 524
use dtcdev_n_w4p66667_l0p5_f6_t  XM2_1
timestamp 0
transform 1 0 3893 0 1 1016
box -503 -524 503 524
use dtcdev_n_w4p66667_l0p5_f6  XM2_2
timestamp 0
transform 1 0 1049 0 1 2484
box -503 -524 503 524
use dtcdev_n_w4p66667_l0p5_f6  XM2_3
timestamp 0
transform 1 0 2945 0 1 2484
box -503 -524 503 524
use dtcdev_n_w2p335_l0p5_f1_t  XMD1_0
timestamp 0
transform 1 0 368 0 1 1249
box -108 -291 108 291
use dtcdev_n_w2p335_l0p5_f1  XMD1_1
timestamp 0
transform 1 0 368 0 1 2251
box -108 -291 108 291
use dtcdev_n_w2p335_l0p5_f1_t  XMD2_0
timestamp 0
transform 1 0 4574 0 1 1249
box -108 -291 108 291
use dtcdev_n_w2p335_l0p5_f1  XMD2_1
timestamp 0
transform 1 0 4574 0 1 2251
box -108 -291 108 291
<< labels >>
rlabel metal2 706 308 746 348 7 SN
port 1 w
rlabel metal2 1654 216 1694 256 7 SP
port 2 w
rlabel metal2 38 32 78 72 7 TAIL
port 3 w
rlabel metal2 674 400 714 440 7 VSS
port 4 w
rlabel metal2 674 124 714 164 7 VSS
rlabel metal2 1101 1776 1141 1816 7 INN
port 5 w
rlabel metal2 943 1684 983 1724 7 INP
port 6 w
rlabel metal2 83 1592 123 1632 7 VSS
rlabel metal2 83 1868 123 1908 7 VSS
rlabel metal2 1654 3244 1694 3284 7 SN
rlabel metal2 706 3152 746 3192 7 SP
rlabel metal2 38 3428 78 3468 7 TAIL
rlabel metal2 2444 3428 2484 3468 7 TAIL
rlabel metal2 674 3060 714 3100 7 VSS
rlabel metal2 674 3336 714 3376 7 VSS
<< end >>
