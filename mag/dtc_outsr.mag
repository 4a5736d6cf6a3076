magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 253 2722 4631 2730
rect 110 2638 4774 2722
rect -1140 2422 6024 2638
rect -1220 -756 6104 2422
rect -836 -788 5720 -756
rect -478 -880 5362 -788
rect -144 -1240 5028 -880
<< nwell >>
rect 40 504 1384 1162
rect 3500 504 4844 1162
<< mvpsubdiff >>
rect 2392 1057 2492 1082
rect 2392 609 2417 1057
rect 2467 609 2492 1057
rect 2392 584 2492 609
<< mvnsubdiff >>
rect 120 1057 220 1082
rect 120 609 145 1057
rect 195 609 220 1057
rect 120 584 220 609
rect 4664 1057 4764 1082
rect 4664 609 4689 1057
rect 4739 609 4764 1057
rect 4664 584 4764 609
<< mvpsubdiffcont >>
rect 2417 609 2467 1057
<< mvnsubdiffcont >>
rect 145 609 195 1057
rect 4689 609 4739 1057
<< locali >>
rect 120 1057 220 1082
rect 120 1052 145 1057
rect 195 1052 220 1057
rect 120 614 140 1052
rect 200 614 220 1052
rect 120 609 145 614
rect 195 609 220 614
rect 120 584 220 609
rect 2392 1057 2492 1082
rect 2392 1052 2417 1057
rect 2467 1052 2492 1057
rect 2392 614 2412 1052
rect 2472 614 2492 1052
rect 2392 609 2417 614
rect 2467 609 2492 614
rect 2392 584 2492 609
rect 4664 1057 4764 1082
rect 4664 1052 4689 1057
rect 4739 1052 4764 1057
rect 4664 614 4684 1052
rect 4744 614 4764 1052
rect 4664 609 4689 614
rect 4739 609 4764 614
rect 4664 584 4764 609
<< viali >>
rect 140 614 145 1052
rect 145 614 195 1052
rect 195 614 200 1052
rect 2412 614 2417 1052
rect 2417 614 2467 1052
rect 2467 614 2472 1052
rect 4684 614 4689 1052
rect 4689 614 4739 1052
rect 4739 614 4744 1052
<< metal1 >>
rect 1513 1456 1593 1470
rect 1513 1404 1527 1456
rect 1579 1404 1593 1456
rect 1513 1390 1593 1404
rect 2085 1456 2165 1470
rect 2085 1404 2099 1456
rect 2151 1404 2165 1456
rect 2085 1390 2165 1404
rect 2392 1456 2492 1470
rect 2392 1404 2416 1456
rect 2468 1404 2492 1456
rect 120 1364 220 1378
rect 120 1312 144 1364
rect 196 1312 220 1364
rect 120 1052 220 1312
rect 345 1364 425 1378
rect 345 1312 359 1364
rect 411 1312 425 1364
rect 345 1298 425 1312
rect 703 1364 783 1378
rect 703 1312 717 1364
rect 769 1312 783 1364
rect 703 1298 783 1312
rect 1061 1364 1141 1378
rect 1061 1312 1075 1364
rect 1127 1312 1141 1364
rect 1061 1298 1141 1312
rect 120 614 140 1052
rect 200 614 220 1052
rect 362 696 408 1298
rect 503 1180 583 1194
rect 503 1128 517 1180
rect 569 1128 583 1180
rect 503 1114 583 1128
rect 520 696 566 1114
rect 720 696 766 1298
rect 861 1272 941 1286
rect 861 1220 875 1272
rect 927 1220 941 1272
rect 861 1206 941 1220
rect 878 696 924 1206
rect 1078 696 1124 1298
rect 1219 1272 1299 1286
rect 1219 1220 1233 1272
rect 1285 1220 1299 1272
rect 1219 1206 1299 1220
rect 1236 696 1282 1206
rect 1530 684 1576 1390
rect 1799 1364 1879 1378
rect 1799 1312 1813 1364
rect 1865 1312 1879 1364
rect 1799 1298 1879 1312
rect 1671 1180 1751 1194
rect 1671 1128 1685 1180
rect 1737 1128 1751 1180
rect 1671 1114 1751 1128
rect 1688 684 1734 1114
rect 1816 684 1862 1298
rect 1957 1272 2037 1286
rect 1957 1220 1971 1272
rect 2023 1220 2037 1272
rect 1957 1206 2037 1220
rect 1974 684 2020 1206
rect 2102 684 2148 1390
rect 2243 1364 2323 1378
rect 2243 1312 2257 1364
rect 2309 1312 2323 1364
rect 2243 1298 2323 1312
rect 2260 684 2306 1298
rect 2392 1052 2492 1404
rect 2719 1456 2799 1470
rect 2719 1404 2733 1456
rect 2785 1404 2799 1456
rect 2719 1390 2799 1404
rect 3291 1456 3371 1470
rect 3291 1404 3305 1456
rect 3357 1404 3371 1456
rect 3291 1390 3371 1404
rect 2561 1364 2641 1378
rect 2561 1312 2575 1364
rect 2627 1312 2641 1364
rect 2561 1298 2641 1312
rect 120 594 220 614
rect 441 552 487 637
rect 424 538 504 552
rect 424 486 438 538
rect 490 486 504 538
rect 424 472 504 486
rect 799 460 845 637
rect 782 446 862 460
rect 782 394 796 446
rect 848 394 862 446
rect 782 380 862 394
rect 1157 184 1203 637
rect 1609 552 1655 634
rect 1592 538 1672 552
rect 1592 486 1606 538
rect 1658 486 1672 538
rect 1592 472 1672 486
rect 1895 460 1941 634
rect 1878 446 1958 460
rect 1878 394 1892 446
rect 1944 394 1958 446
rect 1878 380 1958 394
rect 2181 184 2227 634
rect 2392 614 2412 1052
rect 2472 614 2492 1052
rect 2578 684 2624 1298
rect 2736 684 2782 1390
rect 3005 1364 3085 1378
rect 3005 1312 3019 1364
rect 3071 1312 3085 1364
rect 3005 1298 3085 1312
rect 2847 1272 2927 1286
rect 2847 1220 2861 1272
rect 2913 1220 2927 1272
rect 2847 1206 2927 1220
rect 2864 684 2910 1206
rect 3022 684 3068 1298
rect 3133 1180 3213 1194
rect 3133 1128 3147 1180
rect 3199 1128 3213 1180
rect 3133 1114 3213 1128
rect 3150 684 3196 1114
rect 3308 684 3354 1390
rect 3743 1364 3823 1378
rect 3743 1312 3757 1364
rect 3809 1312 3823 1364
rect 3743 1298 3823 1312
rect 4101 1364 4181 1378
rect 4101 1312 4115 1364
rect 4167 1312 4181 1364
rect 4101 1298 4181 1312
rect 4459 1364 4539 1378
rect 4459 1312 4473 1364
rect 4525 1312 4539 1364
rect 4459 1298 4539 1312
rect 4664 1364 4764 1378
rect 4664 1312 4688 1364
rect 4740 1312 4764 1364
rect 3585 1272 3665 1286
rect 3585 1220 3599 1272
rect 3651 1220 3665 1272
rect 3585 1206 3665 1220
rect 3602 696 3648 1206
rect 3760 696 3806 1298
rect 3943 1272 4023 1286
rect 3943 1220 3957 1272
rect 4009 1220 4023 1272
rect 3943 1206 4023 1220
rect 3960 696 4006 1206
rect 4118 696 4164 1298
rect 4301 1180 4381 1194
rect 4301 1128 4315 1180
rect 4367 1128 4381 1180
rect 4301 1114 4381 1128
rect 4318 696 4364 1114
rect 4476 696 4522 1298
rect 4664 1052 4764 1312
rect 2392 594 2492 614
rect 2657 276 2703 634
rect 2943 460 2989 634
rect 3229 552 3275 634
rect 3212 538 3292 552
rect 3212 486 3226 538
rect 3278 486 3292 538
rect 3212 472 3292 486
rect 2926 446 3006 460
rect 2926 394 2940 446
rect 2992 394 3006 446
rect 2926 380 3006 394
rect 3681 276 3727 637
rect 4039 460 4085 637
rect 4397 552 4443 637
rect 4664 614 4684 1052
rect 4744 614 4764 1052
rect 4664 594 4764 614
rect 4380 538 4460 552
rect 4380 486 4394 538
rect 4446 486 4460 538
rect 4380 472 4460 486
rect 4022 446 4102 460
rect 4022 394 4036 446
rect 4088 394 4102 446
rect 4022 380 4102 394
rect 2640 262 2720 276
rect 2640 210 2654 262
rect 2706 210 2720 262
rect 2640 196 2720 210
rect 3664 262 3744 276
rect 3664 210 3678 262
rect 3730 210 3744 262
rect 3664 196 3744 210
rect 1140 170 1220 184
rect 1140 118 1154 170
rect 1206 118 1220 170
rect 1140 104 1220 118
rect 2164 170 2244 184
rect 2164 118 2178 170
rect 2230 118 2244 170
rect 2164 104 2244 118
<< via1 >>
rect 1527 1404 1579 1456
rect 2099 1404 2151 1456
rect 2416 1404 2468 1456
rect 144 1312 196 1364
rect 359 1312 411 1364
rect 717 1312 769 1364
rect 1075 1312 1127 1364
rect 517 1128 569 1180
rect 875 1220 927 1272
rect 1233 1220 1285 1272
rect 1813 1312 1865 1364
rect 1685 1128 1737 1180
rect 1971 1220 2023 1272
rect 2257 1312 2309 1364
rect 2733 1404 2785 1456
rect 3305 1404 3357 1456
rect 2575 1312 2627 1364
rect 438 486 490 538
rect 796 394 848 446
rect 1606 486 1658 538
rect 1892 394 1944 446
rect 3019 1312 3071 1364
rect 2861 1220 2913 1272
rect 3147 1128 3199 1180
rect 3757 1312 3809 1364
rect 4115 1312 4167 1364
rect 4473 1312 4525 1364
rect 4688 1312 4740 1364
rect 3599 1220 3651 1272
rect 3957 1220 4009 1272
rect 4315 1128 4367 1180
rect 3226 486 3278 538
rect 2940 394 2992 446
rect 4394 486 4446 538
rect 4036 394 4088 446
rect 2654 210 2706 262
rect 3678 210 3730 262
rect 1154 118 1206 170
rect 2178 118 2230 170
<< metal2 >>
rect 1370 1456 3514 1462
rect 1370 1404 1527 1456
rect 1579 1404 2099 1456
rect 2151 1404 2416 1456
rect 2468 1404 2733 1456
rect 2785 1404 3305 1456
rect 3357 1404 3514 1456
rect 1370 1398 3514 1404
rect 130 1364 1141 1370
rect 130 1312 144 1364
rect 196 1312 359 1364
rect 411 1312 717 1364
rect 769 1312 1075 1364
rect 1127 1312 1141 1364
rect 130 1306 1141 1312
rect 1799 1364 2323 1370
rect 1799 1312 1813 1364
rect 1865 1312 2257 1364
rect 2309 1312 2323 1364
rect 1799 1306 2323 1312
rect 2561 1364 3085 1370
rect 2561 1312 2575 1364
rect 2627 1312 3019 1364
rect 3071 1312 3085 1364
rect 2561 1306 3085 1312
rect 3743 1364 4754 1370
rect 3743 1312 3757 1364
rect 3809 1312 4115 1364
rect 4167 1312 4473 1364
rect 4525 1312 4688 1364
rect 4740 1312 4754 1364
rect 3743 1306 4754 1312
rect 861 1272 2394 1278
rect 861 1220 875 1272
rect 927 1220 1233 1272
rect 1285 1220 1971 1272
rect 2023 1220 2394 1272
rect 861 1214 2394 1220
rect 2490 1272 4023 1278
rect 2490 1220 2861 1272
rect 2913 1220 3599 1272
rect 3651 1220 3957 1272
rect 4009 1220 4023 1272
rect 2490 1214 4023 1220
rect 503 1180 1914 1186
rect 503 1128 517 1180
rect 569 1128 1685 1180
rect 1737 1128 1914 1180
rect 503 1122 1914 1128
rect 2970 1180 4381 1186
rect 2970 1128 3147 1180
rect 3199 1128 4315 1180
rect 4367 1128 4381 1180
rect 2970 1122 4381 1128
rect 424 538 2234 544
rect 424 486 438 538
rect 490 486 1606 538
rect 1658 486 2234 538
rect 424 480 2234 486
rect 2650 538 4460 544
rect 2650 486 3226 538
rect 3278 486 4394 538
rect 4446 486 4460 538
rect 2650 480 4460 486
rect 782 446 1958 452
rect 782 394 796 446
rect 848 394 1892 446
rect 1944 394 1958 446
rect 782 388 1958 394
rect 2926 446 4102 452
rect 2926 394 2940 446
rect 2992 394 4036 446
rect 4088 394 4102 446
rect 2926 388 4102 394
rect 1116 296 3768 360
rect 2330 262 3744 268
rect 2330 210 2654 262
rect 2706 210 3678 262
rect 3730 210 3744 262
rect 2330 204 3744 210
rect 1140 170 2554 176
rect 1140 118 1154 170
rect 1206 118 2178 170
rect 2230 118 2554 170
rect 1140 112 2554 118
rect 1116 20 3768 84
use dtcdev_n_w0p84_l0p5_f1  XMOIN1_0
timestamp 0
transform 1 0 1632 0 1 725
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMOIN2_0
timestamp 0
transform 1 0 3252 0 1 725
box -108 -141 108 141
use dtcdev_p_w1p68_l0p5_f1  XMOIP1_0
timestamp 0
transform 1 0 464 0 1 816
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMOIP2_0
timestamp 0
transform 1 0 4420 0 1 816
box -144 -232 144 266
use dtcdev_n_w0p84_l0p5_f1  XMSRN1_0
timestamp 0
transform 1 0 1918 0 1 725
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMSRN2_0
timestamp 0
transform 1 0 2204 0 1 725
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMSRN3_0
timestamp 0
transform 1 0 2966 0 1 725
box -108 -141 108 141
use dtcdev_n_w0p84_l0p5_f1  XMSRN4_0
timestamp 0
transform 1 0 2680 0 1 725
box -108 -141 108 141
use dtcdev_p_w1p68_l0p5_f1  XMSRP1_0
timestamp 0
transform 1 0 822 0 1 816
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMSRP2_0
timestamp 0
transform 1 0 1180 0 1 816
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMSRP3_0
timestamp 0
transform 1 0 4062 0 1 816
box -144 -232 144 266
use dtcdev_p_w1p68_l0p5_f1  XMSRP4_0
timestamp 0
transform 1 0 3704 0 1 816
box -144 -232 144 266
<< labels >>
rlabel metal2 2655 492 2695 532 7 OUTN
port 1 w
rlabel metal2 437 492 477 532 7 OUTP
port 2 w
rlabel metal2 2335 216 2375 256 7 Q
port 3 w
rlabel metal2 1153 124 1193 164 7 QB
port 4 w
rlabel metal2 2939 400 2979 440 7 SN_B
port 5 w
rlabel metal2 795 400 835 440 7 SP_B
port 6 w
rlabel metal2 1121 308 1161 348 7 VSS
port 7 w
rlabel metal2 1121 32 1161 72 7 VSS
rlabel metal2 874 1226 914 1266 7 Q
rlabel metal2 2495 1226 2535 1266 7 QB
rlabel metal2 2975 1134 3015 1174 7 SN_B
rlabel metal2 516 1134 556 1174 7 SP_B
rlabel metal2 1812 1318 1852 1358 7 SRX1
port 8 w
rlabel metal2 2574 1318 2614 1358 7 SRX2
port 9 w
rlabel metal2 143 1318 183 1358 7 VDD
port 10 w
rlabel metal2 3756 1318 3796 1358 7 VDD
rlabel metal2 1375 1410 1415 1450 7 VSS
<< end >>
