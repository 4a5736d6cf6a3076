magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -725 4792 5035 4800
rect -1260 2208 5570 4792
rect -1200 1344 5510 2208
rect -1260 -1240 5570 1344
rect -725 -1248 5035 -1240
<< mvpsubdiff >>
rect 60 3195 4250 3220
rect 60 357 85 3195
rect 135 3145 220 3195
rect 4090 3145 4175 3195
rect 135 3120 4175 3145
rect 135 432 160 3120
rect 4150 432 4175 3120
rect 135 407 4175 432
rect 135 357 220 407
rect 4090 357 4175 407
rect 4225 357 4250 3195
rect 60 332 4250 357
<< mvpsubdiffcont >>
rect 85 357 135 3195
rect 220 3145 4090 3195
rect 220 357 4090 407
rect 4175 357 4225 3195
<< locali >>
rect 60 3195 4250 3220
rect 60 3190 85 3195
rect 135 3190 220 3195
rect 60 362 80 3190
rect 140 3145 220 3190
rect 4090 3190 4175 3195
rect 4225 3190 4250 3195
rect 4090 3145 4170 3190
rect 140 3120 4170 3145
rect 140 432 160 3120
rect 4150 432 4170 3120
rect 140 407 4170 432
rect 140 362 220 407
rect 60 357 85 362
rect 135 357 220 362
rect 4090 362 4170 407
rect 4230 362 4250 3190
rect 4090 357 4175 362
rect 4225 357 4250 362
rect 60 332 4250 357
<< viali >>
rect 80 362 85 3190
rect 85 362 135 3190
rect 135 362 140 3190
rect 4170 362 4175 3190
rect 4175 362 4225 3190
rect 4225 362 4230 3190
<< metal1 >>
rect 535 3526 615 3540
rect 535 3474 549 3526
rect 601 3474 615 3526
rect 535 3460 615 3474
rect 851 3526 931 3540
rect 851 3474 865 3526
rect 917 3474 931 3526
rect 851 3460 931 3474
rect 1167 3526 1247 3540
rect 1167 3474 1181 3526
rect 1233 3474 1247 3526
rect 1167 3460 1247 3474
rect 1483 3526 1563 3540
rect 1483 3474 1497 3526
rect 1549 3474 1563 3526
rect 1483 3460 1563 3474
rect 1799 3526 1879 3540
rect 1799 3474 1813 3526
rect 1865 3474 1879 3526
rect 1799 3460 1879 3474
rect 2115 3526 2195 3540
rect 2115 3474 2129 3526
rect 2181 3474 2195 3526
rect 2115 3460 2195 3474
rect 2431 3526 2511 3540
rect 2431 3474 2445 3526
rect 2497 3474 2511 3526
rect 2431 3460 2511 3474
rect 2747 3526 2827 3540
rect 2747 3474 2761 3526
rect 2813 3474 2827 3526
rect 2747 3460 2827 3474
rect 3063 3526 3143 3540
rect 3063 3474 3077 3526
rect 3129 3474 3143 3526
rect 3063 3460 3143 3474
rect 3379 3526 3459 3540
rect 3379 3474 3393 3526
rect 3445 3474 3459 3526
rect 3379 3460 3459 3474
rect 3695 3526 3775 3540
rect 3695 3474 3709 3526
rect 3761 3474 3775 3526
rect 3695 3460 3775 3474
rect 60 3190 160 3220
rect 60 362 80 3190
rect 140 2042 160 3190
rect 552 2086 598 3460
rect 693 3250 773 3264
rect 693 3198 707 3250
rect 759 3198 773 3250
rect 693 3184 773 3198
rect 710 2086 756 3184
rect 868 2086 914 3460
rect 1009 3250 1089 3264
rect 1009 3198 1023 3250
rect 1075 3198 1089 3250
rect 1009 3184 1089 3198
rect 1026 2086 1072 3184
rect 1184 2086 1230 3460
rect 1325 3250 1405 3264
rect 1325 3198 1339 3250
rect 1391 3198 1405 3250
rect 1325 3184 1405 3198
rect 1342 2086 1388 3184
rect 1500 2086 1546 3460
rect 1641 3342 1721 3356
rect 1641 3290 1655 3342
rect 1707 3290 1721 3342
rect 1641 3276 1721 3290
rect 1658 2086 1704 3276
rect 1816 2086 1862 3460
rect 1957 3342 2037 3356
rect 1957 3290 1971 3342
rect 2023 3290 2037 3342
rect 1957 3276 2037 3290
rect 1974 2086 2020 3276
rect 2132 2086 2178 3460
rect 2273 3250 2353 3264
rect 2273 3198 2287 3250
rect 2339 3198 2353 3250
rect 2273 3184 2353 3198
rect 2290 2086 2336 3184
rect 2448 2086 2494 3460
rect 2589 3250 2669 3264
rect 2589 3198 2603 3250
rect 2655 3198 2669 3250
rect 2589 3184 2669 3198
rect 2606 2086 2652 3184
rect 2764 2086 2810 3460
rect 2905 3342 2985 3356
rect 2905 3290 2919 3342
rect 2971 3290 2985 3342
rect 2905 3276 2985 3290
rect 2922 2086 2968 3276
rect 3080 2086 3126 3460
rect 3221 3342 3301 3356
rect 3221 3290 3235 3342
rect 3287 3290 3301 3342
rect 3221 3276 3301 3290
rect 3238 2086 3284 3276
rect 3396 2086 3442 3460
rect 3537 3342 3617 3356
rect 3537 3290 3551 3342
rect 3603 3290 3617 3342
rect 3537 3276 3617 3290
rect 3554 2086 3600 3276
rect 3712 2086 3758 3460
rect 4150 3190 4250 3220
rect 266 2042 312 2086
rect 424 2042 470 2086
rect 3840 2042 3886 2086
rect 3998 2042 4044 2086
rect 4150 2042 4170 3190
rect 140 1996 470 2042
rect 608 1996 1490 2042
rect 1556 1996 2122 2042
rect 2188 1996 2754 2042
rect 2820 1996 3702 2042
rect 3840 1996 4170 2042
rect 140 1556 160 1996
rect 1105 1862 1151 1996
rect 1088 1848 1168 1862
rect 1088 1796 1102 1848
rect 1154 1796 1168 1848
rect 1088 1782 1168 1796
rect 1720 1848 1800 1862
rect 1720 1796 1734 1848
rect 1786 1796 1800 1848
rect 1720 1782 1800 1796
rect 930 1756 1010 1770
rect 930 1704 944 1756
rect 996 1704 1010 1756
rect 930 1690 1010 1704
rect 947 1556 993 1690
rect 1737 1556 1783 1782
rect 1895 1770 1941 1996
rect 2369 1862 2415 1996
rect 2352 1848 2432 1862
rect 2352 1796 2366 1848
rect 2418 1796 2432 1848
rect 2352 1782 2432 1796
rect 3159 1770 3205 1996
rect 3300 1848 3380 1862
rect 3300 1796 3314 1848
rect 3366 1796 3380 1848
rect 3300 1782 3380 1796
rect 1878 1756 1958 1770
rect 1878 1704 1892 1756
rect 1944 1704 1958 1756
rect 1878 1690 1958 1704
rect 2510 1756 2590 1770
rect 2510 1704 2524 1756
rect 2576 1704 2590 1756
rect 2510 1690 2590 1704
rect 3142 1756 3222 1770
rect 3142 1704 3156 1756
rect 3208 1704 3222 1756
rect 3142 1690 3222 1704
rect 2527 1556 2573 1690
rect 3317 1556 3363 1782
rect 4150 1556 4170 1996
rect 140 1510 470 1556
rect 608 1510 1490 1556
rect 1556 1510 2122 1556
rect 2188 1510 2754 1556
rect 2820 1510 3702 1556
rect 3840 1510 4170 1556
rect 140 362 160 1510
rect 266 1466 312 1510
rect 424 1466 470 1510
rect 3840 1466 3886 1510
rect 3998 1466 4044 1510
rect 60 332 160 362
rect 552 92 598 1466
rect 710 368 756 1466
rect 693 354 773 368
rect 693 302 707 354
rect 759 302 773 354
rect 693 288 773 302
rect 868 92 914 1466
rect 1026 368 1072 1466
rect 1009 354 1089 368
rect 1009 302 1023 354
rect 1075 302 1089 354
rect 1009 288 1089 302
rect 1184 92 1230 1466
rect 1342 368 1388 1466
rect 1325 354 1405 368
rect 1325 302 1339 354
rect 1391 302 1405 354
rect 1325 288 1405 302
rect 1500 92 1546 1466
rect 1658 276 1704 1466
rect 1641 262 1721 276
rect 1641 210 1655 262
rect 1707 210 1721 262
rect 1641 196 1721 210
rect 1816 92 1862 1466
rect 1974 276 2020 1466
rect 1957 262 2037 276
rect 1957 210 1971 262
rect 2023 210 2037 262
rect 1957 196 2037 210
rect 2132 92 2178 1466
rect 2290 368 2336 1466
rect 2273 354 2353 368
rect 2273 302 2287 354
rect 2339 302 2353 354
rect 2273 288 2353 302
rect 2448 92 2494 1466
rect 2606 368 2652 1466
rect 2589 354 2669 368
rect 2589 302 2603 354
rect 2655 302 2669 354
rect 2589 288 2669 302
rect 2764 92 2810 1466
rect 2922 276 2968 1466
rect 2905 262 2985 276
rect 2905 210 2919 262
rect 2971 210 2985 262
rect 2905 196 2985 210
rect 3080 92 3126 1466
rect 3238 276 3284 1466
rect 3221 262 3301 276
rect 3221 210 3235 262
rect 3287 210 3301 262
rect 3221 196 3301 210
rect 3396 92 3442 1466
rect 3554 276 3600 1466
rect 3537 262 3617 276
rect 3537 210 3551 262
rect 3603 210 3617 262
rect 3537 196 3617 210
rect 3712 92 3758 1466
rect 4150 362 4170 1510
rect 4230 362 4250 3190
rect 4150 332 4250 362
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
<< via1 >>
rect 549 3474 601 3526
rect 865 3474 917 3526
rect 1181 3474 1233 3526
rect 1497 3474 1549 3526
rect 1813 3474 1865 3526
rect 2129 3474 2181 3526
rect 2445 3474 2497 3526
rect 2761 3474 2813 3526
rect 3077 3474 3129 3526
rect 3393 3474 3445 3526
rect 3709 3474 3761 3526
rect 707 3198 759 3250
rect 1023 3198 1075 3250
rect 1339 3198 1391 3250
rect 1655 3290 1707 3342
rect 1971 3290 2023 3342
rect 2287 3198 2339 3250
rect 2603 3198 2655 3250
rect 2919 3290 2971 3342
rect 3235 3290 3287 3342
rect 3551 3290 3603 3342
rect 84 1888 136 1940
rect 84 1612 136 1664
rect 1102 1796 1154 1848
rect 1734 1796 1786 1848
rect 944 1704 996 1756
rect 2366 1796 2418 1848
rect 3314 1796 3366 1848
rect 1892 1704 1944 1756
rect 2524 1704 2576 1756
rect 3156 1704 3208 1756
rect 4174 1888 4226 1940
rect 4174 1612 4226 1664
rect 707 302 759 354
rect 1023 302 1075 354
rect 1339 302 1391 354
rect 1655 210 1707 262
rect 1971 210 2023 262
rect 2287 302 2339 354
rect 2603 302 2655 354
rect 2919 210 2971 262
rect 3235 210 3287 262
rect 3551 210 3603 262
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
<< metal2 >>
rect 0 3526 4310 3532
rect 0 3474 549 3526
rect 601 3474 865 3526
rect 917 3474 1181 3526
rect 1233 3474 1497 3526
rect 1549 3474 1813 3526
rect 1865 3474 2129 3526
rect 2181 3474 2445 3526
rect 2497 3474 2761 3526
rect 2813 3474 3077 3526
rect 3129 3474 3393 3526
rect 3445 3474 3709 3526
rect 3761 3474 4310 3526
rect 0 3468 4310 3474
rect 669 3376 3641 3440
rect 1403 3342 3617 3348
rect 1403 3290 1655 3342
rect 1707 3290 1971 3342
rect 2023 3290 2919 3342
rect 2971 3290 3235 3342
rect 3287 3290 3551 3342
rect 3603 3290 3617 3342
rect 1403 3284 3617 3290
rect 693 3250 2907 3256
rect 693 3198 707 3250
rect 759 3198 1023 3250
rect 1075 3198 1339 3250
rect 1391 3198 2287 3250
rect 2339 3198 2603 3250
rect 2655 3198 2907 3250
rect 693 3192 2907 3198
rect 669 3100 3641 3164
rect 70 1940 4240 1946
rect 70 1888 84 1940
rect 136 1888 4174 1940
rect 4226 1888 4240 1940
rect 70 1882 4240 1888
rect 1088 1848 3380 1854
rect 1088 1796 1102 1848
rect 1154 1796 1734 1848
rect 1786 1796 2366 1848
rect 2418 1796 3314 1848
rect 3366 1796 3380 1848
rect 1088 1790 3380 1796
rect 930 1756 3222 1762
rect 930 1704 944 1756
rect 996 1704 1892 1756
rect 1944 1704 2524 1756
rect 2576 1704 3156 1756
rect 3208 1704 3222 1756
rect 930 1698 3222 1704
rect 70 1664 4240 1670
rect 70 1612 84 1664
rect 136 1612 4174 1664
rect 4226 1612 4240 1664
rect 70 1606 4240 1612
rect 669 388 3641 452
rect 693 354 2669 360
rect 693 302 707 354
rect 759 302 1023 354
rect 1075 302 1339 354
rect 1391 302 2287 354
rect 2339 302 2603 354
rect 2655 302 2669 354
rect 693 296 2669 302
rect 1641 262 3617 268
rect 1641 210 1655 262
rect 1707 210 1971 262
rect 2023 210 2919 262
rect 2971 210 3235 262
rect 3287 210 3551 262
rect 3603 210 3617 262
rect 1641 204 3617 210
rect 669 112 3641 176
rect 0 78 4310 84
rect 0 26 549 78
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
rect 3761 26 4310 78
rect 0 20 4310 26
use dtcdev_n_w4p8_l0p5_f6_t  XM1_0
timestamp 0
transform 1 0 1049 0 1 1029
box -503 -537 503 537
use dtcdev_n_w4p8_l0p5_f4_t  XM1_1
timestamp 0
transform 1 0 2471 0 1 1029
box -345 -537 345 537
use dtcdev_n_w4p8_l0p5_f4  XM1_2
timestamp 0
transform 1 0 1839 0 1 2523
box -345 -537 345 537
use dtcdev_n_w4p8_l0p5_f6  XM1_3
timestamp 0
transform 1 0 3261 0 1 2523
box -503 -537 503 537
use dtcdev_n_w4p8_l0p5_f4_t  XM2_0
timestamp 0
transform 1 0 1839 0 1 1029
box -345 -537 345 537
use dtcdev_n_w4p8_l0p5_f6_t  XM2_1
timestamp 0
transform 1 0 3261 0 1 1029
box -503 -537 503 537
use dtcdev_n_w4p8_l0p5_f6  XM2_2
timestamp 0
transform 1 0 1049 0 1 2523
box -503 -537 503 537
use dtcdev_n_w4p8_l0p5_f4  XM2_3
timestamp 0
transform 1 0 2471 0 1 2523
box -345 -537 345 537
use dtcdev_n_w2p4_l0p5_f1_t  XMD1_0
timestamp 0
transform 1 0 368 0 1 1269
box -108 -297 108 297
use dtcdev_n_w2p4_l0p5_f1  XMD1_1
timestamp 0
transform 1 0 368 0 1 2283
box -108 -297 108 297
use dtcdev_n_w2p4_l0p5_f1_t  XMD2_0
timestamp 0
transform 1 0 3942 0 1 1269
box -108 -297 108 297
use dtcdev_n_w2p4_l0p5_f1  XMD2_1
timestamp 0
transform 1 0 3942 0 1 2283
box -108 -297 108 297
<< labels >>
rlabel metal2 706 308 746 348 7 SN
port 1 w
rlabel metal2 1654 216 1694 256 7 SP
port 2 w
rlabel metal2 5 32 45 72 7 TAIL
port 3 w
rlabel metal2 674 400 714 440 7 VSS
port 4 w
rlabel metal2 674 124 714 164 7 VSS
rlabel metal2 1101 1802 1141 1842 7 INN
port 5 w
rlabel metal2 943 1710 983 1750 7 INP
port 6 w
rlabel metal2 83 1618 123 1658 7 VSS
rlabel metal2 83 1894 123 1934 7 VSS
rlabel metal2 1408 3296 1448 3336 7 SN
rlabel metal2 706 3204 746 3244 7 SP
rlabel metal2 5 3480 45 3520 7 TAIL
rlabel metal2 2128 3480 2168 3520 7 TAIL
rlabel metal2 674 3112 714 3152 7 VSS
rlabel metal2 674 3388 714 3428 7 VSS
<< end >>
