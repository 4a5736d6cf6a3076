magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -166 3106 5562 3130
rect -664 2862 6060 3106
rect -952 2854 6348 2862
rect -1067 2750 6463 2854
rect -1200 1596 6596 2750
rect -1227 -988 6623 1596
rect -1200 -1180 6596 -988
rect -664 -1240 6060 -1180
<< dnwell >>
rect 1422 100 3974 1766
<< nwell >>
rect 596 1560 4800 1846
rect 596 306 1628 1560
rect 2598 306 2798 1560
rect 3768 306 4800 1560
rect 596 20 4800 306
<< mvnmos >>
rect 1756 402 1856 1402
rect 1914 402 2014 1402
rect 2072 402 2172 1402
rect 2230 402 2330 1402
rect 3066 402 3166 1402
rect 3224 402 3324 1402
rect 3382 402 3482 1402
rect 3540 402 3640 1402
<< mvndiff >>
rect 1698 1390 1756 1402
rect 1698 414 1710 1390
rect 1744 414 1756 1390
rect 1698 402 1756 414
rect 1856 1390 1914 1402
rect 1856 414 1868 1390
rect 1902 414 1914 1390
rect 1856 402 1914 414
rect 2014 1390 2072 1402
rect 2014 414 2026 1390
rect 2060 414 2072 1390
rect 2014 402 2072 414
rect 2172 1390 2230 1402
rect 2172 414 2184 1390
rect 2218 414 2230 1390
rect 2172 402 2230 414
rect 2330 1390 2388 1402
rect 2330 414 2342 1390
rect 2376 414 2388 1390
rect 2330 402 2388 414
rect 3008 1390 3066 1402
rect 3008 414 3020 1390
rect 3054 414 3066 1390
rect 3008 402 3066 414
rect 3166 1390 3224 1402
rect 3166 414 3178 1390
rect 3212 414 3224 1390
rect 3166 402 3224 414
rect 3324 1390 3382 1402
rect 3324 414 3336 1390
rect 3370 414 3382 1390
rect 3324 402 3382 414
rect 3482 1390 3540 1402
rect 3482 414 3494 1390
rect 3528 414 3540 1390
rect 3482 402 3540 414
rect 3640 1390 3698 1402
rect 3640 414 3652 1390
rect 3686 414 3698 1390
rect 3640 402 3698 414
<< mvndiffc >>
rect 1710 414 1744 1390
rect 1868 414 1902 1390
rect 2026 414 2060 1390
rect 2184 414 2218 1390
rect 2342 414 2376 1390
rect 3020 414 3054 1390
rect 3178 414 3212 1390
rect 3336 414 3370 1390
rect 3494 414 3528 1390
rect 3652 414 3686 1390
<< mvpsubdiff >>
rect 60 1465 160 1490
rect 60 401 85 1465
rect 135 401 160 1465
rect 60 376 160 401
rect 2468 1465 2568 1490
rect 2468 401 2493 1465
rect 2543 401 2568 1465
rect 2468 376 2568 401
rect 2828 1465 2928 1490
rect 2828 401 2853 1465
rect 2903 401 2928 1465
rect 2828 376 2928 401
rect 5236 1465 5336 1490
rect 5236 401 5261 1465
rect 5311 401 5336 1465
rect 5236 376 5336 401
<< mvnsubdiff >>
rect 1462 1465 1562 1490
rect 1462 401 1487 1465
rect 1537 401 1562 1465
rect 1462 376 1562 401
rect 3834 1465 3934 1490
rect 3834 401 3859 1465
rect 3909 401 3934 1465
rect 3834 376 3934 401
<< mvpsubdiffcont >>
rect 85 401 135 1465
rect 2493 401 2543 1465
rect 2853 401 2903 1465
rect 5261 401 5311 1465
<< mvnsubdiffcont >>
rect 1487 401 1537 1465
rect 3859 401 3909 1465
<< poly >>
rect 1756 1474 1856 1490
rect 1756 1440 1772 1474
rect 1840 1440 1856 1474
rect 1756 1402 1856 1440
rect 1914 1474 2014 1490
rect 1914 1440 1930 1474
rect 1998 1440 2014 1474
rect 1914 1402 2014 1440
rect 2072 1474 2172 1490
rect 2072 1440 2088 1474
rect 2156 1440 2172 1474
rect 2072 1402 2172 1440
rect 2230 1474 2330 1490
rect 2230 1440 2246 1474
rect 2314 1440 2330 1474
rect 2230 1402 2330 1440
rect 1756 376 1856 402
rect 1914 376 2014 402
rect 2072 376 2172 402
rect 2230 376 2330 402
rect 3066 1474 3166 1490
rect 3066 1440 3082 1474
rect 3150 1440 3166 1474
rect 3066 1402 3166 1440
rect 3224 1474 3324 1490
rect 3224 1440 3240 1474
rect 3308 1440 3324 1474
rect 3224 1402 3324 1440
rect 3382 1474 3482 1490
rect 3382 1440 3398 1474
rect 3466 1440 3482 1474
rect 3382 1402 3482 1440
rect 3540 1474 3640 1490
rect 3540 1440 3556 1474
rect 3624 1440 3640 1474
rect 3540 1402 3640 1440
rect 3066 376 3166 402
rect 3224 376 3324 402
rect 3382 376 3482 402
rect 3540 376 3640 402
<< polycont >>
rect 1772 1440 1840 1474
rect 1930 1440 1998 1474
rect 2088 1440 2156 1474
rect 2246 1440 2314 1474
rect 3082 1440 3150 1474
rect 3240 1440 3308 1474
rect 3398 1440 3466 1474
rect 3556 1440 3624 1474
<< locali >>
rect 60 1465 160 1490
rect 60 1460 85 1465
rect 135 1460 160 1465
rect 60 406 80 1460
rect 140 406 160 1460
rect 60 401 85 406
rect 135 401 160 406
rect 60 376 160 401
rect 1462 1465 1562 1490
rect 1462 1460 1487 1465
rect 1537 1460 1562 1465
rect 1462 406 1482 1460
rect 1542 406 1562 1460
rect 1756 1440 1772 1474
rect 1840 1440 1856 1474
rect 1914 1440 1930 1474
rect 1998 1440 2014 1474
rect 2072 1440 2088 1474
rect 2156 1440 2172 1474
rect 2230 1440 2246 1474
rect 2314 1440 2330 1474
rect 2468 1465 2568 1490
rect 2468 1460 2493 1465
rect 2543 1460 2568 1465
rect 1462 401 1487 406
rect 1537 401 1562 406
rect 1462 376 1562 401
rect 1710 1390 1744 1406
rect 1710 398 1744 414
rect 1868 1390 1902 1406
rect 1868 398 1902 414
rect 2026 1390 2060 1406
rect 2026 398 2060 414
rect 2184 1390 2218 1406
rect 2184 398 2218 414
rect 2342 1390 2376 1406
rect 2342 398 2376 414
rect 2468 406 2488 1460
rect 2548 406 2568 1460
rect 2468 401 2493 406
rect 2543 401 2568 406
rect 2468 376 2568 401
rect 2828 1465 2928 1490
rect 2828 1460 2853 1465
rect 2903 1460 2928 1465
rect 2828 406 2848 1460
rect 2908 406 2928 1460
rect 3066 1440 3082 1474
rect 3150 1440 3166 1474
rect 3224 1440 3240 1474
rect 3308 1440 3324 1474
rect 3382 1440 3398 1474
rect 3466 1440 3482 1474
rect 3540 1440 3556 1474
rect 3624 1440 3640 1474
rect 3834 1465 3934 1490
rect 3834 1460 3859 1465
rect 3909 1460 3934 1465
rect 2828 401 2853 406
rect 2903 401 2928 406
rect 2828 376 2928 401
rect 3020 1390 3054 1406
rect 3020 398 3054 414
rect 3178 1390 3212 1406
rect 3178 398 3212 414
rect 3336 1390 3370 1406
rect 3336 398 3370 414
rect 3494 1390 3528 1406
rect 3494 398 3528 414
rect 3652 1390 3686 1406
rect 3652 398 3686 414
rect 3834 406 3854 1460
rect 3914 406 3934 1460
rect 3834 401 3859 406
rect 3909 401 3934 406
rect 3834 376 3934 401
rect 5236 1465 5336 1490
rect 5236 1460 5261 1465
rect 5311 1460 5336 1465
rect 5236 406 5256 1460
rect 5316 406 5336 1460
rect 5236 401 5261 406
rect 5311 401 5336 406
rect 5236 376 5336 401
<< viali >>
rect 80 406 85 1460
rect 85 406 135 1460
rect 135 406 140 1460
rect 1482 406 1487 1460
rect 1487 406 1537 1460
rect 1537 406 1542 1460
rect 1772 1440 1840 1474
rect 1930 1440 1998 1474
rect 2088 1440 2156 1474
rect 2246 1440 2314 1474
rect 1710 414 1744 1390
rect 1868 414 1902 1390
rect 2026 414 2060 1390
rect 2184 414 2218 1390
rect 2342 414 2376 1390
rect 2488 406 2493 1460
rect 2493 406 2543 1460
rect 2543 406 2548 1460
rect 2848 406 2853 1460
rect 2853 406 2903 1460
rect 2903 406 2908 1460
rect 3082 1440 3150 1474
rect 3240 1440 3308 1474
rect 3398 1440 3466 1474
rect 3556 1440 3624 1474
rect 3020 414 3054 1390
rect 3178 414 3212 1390
rect 3336 414 3370 1390
rect 3494 414 3528 1390
rect 3652 414 3686 1390
rect 3854 406 3859 1460
rect 3859 406 3909 1460
rect 3909 406 3914 1460
rect 5256 406 5261 1460
rect 5261 406 5311 1460
rect 5311 406 5316 1460
<< metal1 >>
rect 1118 1772 1198 1786
rect 1118 1720 1132 1772
rect 1184 1720 1198 1772
rect 1118 1706 1198 1720
rect 1766 1772 1846 1786
rect 1766 1720 1780 1772
rect 1832 1720 1846 1772
rect 1766 1706 1846 1720
rect 1924 1772 2004 1786
rect 1924 1720 1938 1772
rect 1990 1720 2004 1772
rect 1924 1706 2004 1720
rect 2082 1772 2162 1786
rect 2082 1720 2096 1772
rect 2148 1720 2162 1772
rect 2082 1706 2162 1720
rect 2240 1772 2320 1786
rect 2240 1720 2254 1772
rect 2306 1720 2320 1772
rect 2240 1706 2320 1720
rect 308 1588 388 1602
rect 308 1536 322 1588
rect 374 1536 388 1588
rect 308 1522 388 1536
rect 760 1588 840 1602
rect 760 1536 774 1588
rect 826 1536 840 1588
rect 760 1522 840 1536
rect 60 1460 160 1480
rect 60 406 80 1460
rect 140 406 160 1460
rect 325 1440 371 1522
rect 777 1437 823 1522
rect 1135 1437 1181 1706
rect 1783 1480 1829 1706
rect 1941 1480 1987 1706
rect 2099 1480 2145 1706
rect 2257 1480 2303 1706
rect 3076 1680 3156 1694
rect 3076 1628 3090 1680
rect 3142 1628 3156 1680
rect 3076 1614 3156 1628
rect 3234 1680 3314 1694
rect 3234 1628 3248 1680
rect 3300 1628 3314 1680
rect 3234 1614 3314 1628
rect 3392 1680 3472 1694
rect 3392 1628 3406 1680
rect 3458 1628 3472 1680
rect 3392 1614 3472 1628
rect 3550 1680 3630 1694
rect 3550 1628 3564 1680
rect 3616 1628 3630 1680
rect 3550 1614 3630 1628
rect 4198 1680 4278 1694
rect 4198 1628 4212 1680
rect 4264 1628 4278 1680
rect 4198 1614 4278 1628
rect 3093 1480 3139 1614
rect 3251 1480 3297 1614
rect 3409 1480 3455 1614
rect 3567 1480 3613 1614
rect 1462 1460 1562 1480
rect 60 146 160 406
rect 246 160 292 1390
rect 404 344 450 1390
rect 387 330 467 344
rect 387 278 401 330
rect 453 278 467 330
rect 387 264 467 278
rect 698 252 744 1378
rect 856 344 902 1378
rect 839 330 919 344
rect 839 278 853 330
rect 905 278 919 330
rect 839 264 919 278
rect 1056 252 1102 1378
rect 1214 344 1260 1378
rect 1462 406 1482 1460
rect 1542 406 1562 1460
rect 1760 1474 1852 1480
rect 1760 1440 1772 1474
rect 1840 1440 1852 1474
rect 1760 1434 1852 1440
rect 1918 1474 2010 1480
rect 1918 1440 1930 1474
rect 1998 1440 2010 1474
rect 1918 1434 2010 1440
rect 2076 1474 2168 1480
rect 2076 1440 2088 1474
rect 2156 1440 2168 1474
rect 2076 1434 2168 1440
rect 2234 1474 2326 1480
rect 2234 1440 2246 1474
rect 2314 1440 2326 1474
rect 2234 1434 2326 1440
rect 2468 1460 2568 1480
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
rect 1704 1390 1750 1402
rect 1704 414 1710 1390
rect 1744 414 1750 1390
rect 1704 252 1750 414
rect 1862 1390 1908 1402
rect 1862 414 1868 1390
rect 1902 414 1908 1390
rect 1862 344 1908 414
rect 2020 1390 2066 1402
rect 2020 414 2026 1390
rect 2060 414 2066 1390
rect 1845 330 1925 344
rect 1845 278 1859 330
rect 1911 278 1925 330
rect 1845 264 1925 278
rect 2020 252 2066 414
rect 2178 1390 2224 1402
rect 2178 414 2184 1390
rect 2218 414 2224 1390
rect 2178 344 2224 414
rect 2336 1390 2382 1402
rect 2336 414 2342 1390
rect 2376 414 2382 1390
rect 2161 330 2241 344
rect 2161 278 2175 330
rect 2227 278 2241 330
rect 2161 264 2241 278
rect 2336 252 2382 414
rect 2468 406 2488 1460
rect 2548 406 2568 1460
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
rect 2319 238 2399 252
rect 2319 186 2333 238
rect 2385 186 2399 238
rect 2319 172 2399 186
rect 2468 238 2568 406
rect 2468 186 2492 238
rect 2544 186 2568 238
rect 2468 172 2568 186
rect 2828 1460 2928 1480
rect 2828 406 2848 1460
rect 2908 406 2928 1460
rect 3070 1474 3162 1480
rect 3070 1440 3082 1474
rect 3150 1440 3162 1474
rect 3070 1434 3162 1440
rect 3228 1474 3320 1480
rect 3228 1440 3240 1474
rect 3308 1440 3320 1474
rect 3228 1434 3320 1440
rect 3386 1474 3478 1480
rect 3386 1440 3398 1474
rect 3466 1440 3478 1474
rect 3386 1434 3478 1440
rect 3544 1474 3636 1480
rect 3544 1440 3556 1474
rect 3624 1440 3636 1474
rect 3544 1434 3636 1440
rect 3834 1460 3934 1480
rect 2828 238 2928 406
rect 3014 1390 3060 1402
rect 3014 414 3020 1390
rect 3054 414 3060 1390
rect 3014 252 3060 414
rect 3172 1390 3218 1402
rect 3172 414 3178 1390
rect 3212 414 3218 1390
rect 3172 344 3218 414
rect 3330 1390 3376 1402
rect 3330 414 3336 1390
rect 3370 414 3376 1390
rect 3155 330 3235 344
rect 3155 278 3169 330
rect 3221 278 3235 330
rect 3155 264 3235 278
rect 3330 252 3376 414
rect 3488 1390 3534 1402
rect 3488 414 3494 1390
rect 3528 414 3534 1390
rect 3488 344 3534 414
rect 3646 1390 3692 1402
rect 3646 414 3652 1390
rect 3686 414 3692 1390
rect 3471 330 3551 344
rect 3471 278 3485 330
rect 3537 278 3551 330
rect 3471 264 3551 278
rect 3646 252 3692 414
rect 3834 406 3854 1460
rect 3914 406 3934 1460
rect 4215 1437 4261 1614
rect 4556 1588 4636 1602
rect 4556 1536 4570 1588
rect 4622 1536 4636 1588
rect 4556 1522 4636 1536
rect 5008 1588 5088 1602
rect 5008 1536 5022 1588
rect 5074 1536 5088 1588
rect 5008 1522 5088 1536
rect 4573 1437 4619 1522
rect 5025 1440 5071 1522
rect 5236 1460 5336 1480
rect 2828 186 2852 238
rect 2904 186 2928 238
rect 2828 172 2928 186
rect 2997 238 3077 252
rect 2997 186 3011 238
rect 3063 186 3077 238
rect 2997 172 3077 186
rect 3313 238 3393 252
rect 3313 186 3327 238
rect 3379 186 3393 238
rect 3313 172 3393 186
rect 3629 238 3709 252
rect 3629 186 3643 238
rect 3695 186 3709 238
rect 3629 172 3709 186
rect 3834 238 3934 406
rect 4136 344 4182 1378
rect 4119 330 4199 344
rect 4119 278 4133 330
rect 4185 278 4199 330
rect 4119 264 4199 278
rect 4294 252 4340 1378
rect 4494 344 4540 1378
rect 4477 330 4557 344
rect 4477 278 4491 330
rect 4543 278 4557 330
rect 4477 264 4557 278
rect 4652 252 4698 1378
rect 4946 344 4992 1390
rect 4929 330 5009 344
rect 4929 278 4943 330
rect 4995 278 5009 330
rect 4929 264 5009 278
rect 3834 186 3858 238
rect 3910 186 3934 238
rect 3834 172 3934 186
rect 4277 238 4357 252
rect 4277 186 4291 238
rect 4343 186 4357 238
rect 4277 172 4357 186
rect 4635 238 4715 252
rect 4635 186 4649 238
rect 4701 186 4715 238
rect 4635 172 4715 186
rect 5104 160 5150 1390
rect 5236 406 5256 1460
rect 5316 406 5336 1460
rect 60 94 84 146
rect 136 94 160 146
rect 60 80 160 94
rect 229 146 309 160
rect 229 94 243 146
rect 295 94 309 146
rect 229 80 309 94
rect 5087 146 5167 160
rect 5087 94 5101 146
rect 5153 94 5167 146
rect 5087 80 5167 94
rect 5236 146 5336 406
rect 5236 94 5260 146
rect 5312 94 5336 146
rect 5236 80 5336 94
<< via1 >>
rect 1132 1720 1184 1772
rect 1780 1720 1832 1772
rect 1938 1720 1990 1772
rect 2096 1720 2148 1772
rect 2254 1720 2306 1772
rect 322 1536 374 1588
rect 774 1536 826 1588
rect 3090 1628 3142 1680
rect 3248 1628 3300 1680
rect 3406 1628 3458 1680
rect 3564 1628 3616 1680
rect 4212 1628 4264 1680
rect 401 278 453 330
rect 853 278 905 330
rect 1211 278 1263 330
rect 695 186 747 238
rect 1053 186 1105 238
rect 1859 278 1911 330
rect 2175 278 2227 330
rect 1486 186 1538 238
rect 1701 186 1753 238
rect 2017 186 2069 238
rect 2333 186 2385 238
rect 2492 186 2544 238
rect 3169 278 3221 330
rect 3485 278 3537 330
rect 4570 1536 4622 1588
rect 5022 1536 5074 1588
rect 2852 186 2904 238
rect 3011 186 3063 238
rect 3327 186 3379 238
rect 3643 186 3695 238
rect 4133 278 4185 330
rect 4491 278 4543 330
rect 4943 278 4995 330
rect 3858 186 3910 238
rect 4291 186 4343 238
rect 4649 186 4701 238
rect 84 94 136 146
rect 243 94 295 146
rect 5101 94 5153 146
rect 5260 94 5312 146
<< metal2 >>
rect 1094 1806 4302 1870
rect 1118 1772 3610 1778
rect 1118 1720 1132 1772
rect 1184 1720 1780 1772
rect 1832 1720 1938 1772
rect 1990 1720 2096 1772
rect 2148 1720 2254 1772
rect 2306 1720 3610 1772
rect 1118 1714 3610 1720
rect 1786 1680 4278 1686
rect 1786 1628 3090 1680
rect 3142 1628 3248 1680
rect 3300 1628 3406 1680
rect 3458 1628 3564 1680
rect 3616 1628 4212 1680
rect 4264 1628 4278 1680
rect 1786 1622 4278 1628
rect 193 1588 840 1594
rect 193 1536 322 1588
rect 374 1536 774 1588
rect 826 1536 840 1588
rect 193 1530 840 1536
rect 1094 1530 4302 1594
rect 4556 1588 5203 1594
rect 4556 1536 4570 1588
rect 4622 1536 5022 1588
rect 5074 1536 5203 1588
rect 4556 1530 5203 1536
rect 33 330 467 336
rect 33 278 401 330
rect 453 278 467 330
rect 33 272 467 278
rect 839 330 2241 336
rect 839 278 853 330
rect 905 278 1211 330
rect 1263 278 1859 330
rect 1911 278 2175 330
rect 2227 278 2241 330
rect 839 272 2241 278
rect 3155 330 4557 336
rect 3155 278 3169 330
rect 3221 278 3485 330
rect 3537 278 4133 330
rect 4185 278 4491 330
rect 4543 278 4557 330
rect 3155 272 4557 278
rect 4929 330 5363 336
rect 4929 278 4943 330
rect 4995 278 5363 330
rect 4929 272 5363 278
rect 353 238 1552 244
rect 353 186 695 238
rect 747 186 1053 238
rect 1105 186 1486 238
rect 1538 186 1552 238
rect 353 180 1552 186
rect 1687 238 2558 244
rect 1687 186 1701 238
rect 1753 186 2017 238
rect 2069 186 2333 238
rect 2385 186 2492 238
rect 2544 186 2558 238
rect 1687 180 2558 186
rect 2838 238 3709 244
rect 2838 186 2852 238
rect 2904 186 3011 238
rect 3063 186 3327 238
rect 3379 186 3643 238
rect 3695 186 3709 238
rect 2838 180 3709 186
rect 3844 238 5043 244
rect 3844 186 3858 238
rect 3910 186 4291 238
rect 4343 186 4649 238
rect 4701 186 5043 238
rect 3844 180 5043 186
rect 70 146 5326 152
rect 70 94 84 146
rect 136 94 243 146
rect 295 94 5101 146
rect 5153 94 5260 146
rect 5312 94 5326 146
rect 70 88 5326 94
use dtcdev_p_w1_l0p5_f1_t  XM3_0
timestamp 0
transform 1 0 800 0 1 1326
box -144 -198 144 164
use dtcdev_p_w1_l0p5_f1_t  XM4_0
timestamp 0
transform 1 0 4596 0 1 1326
box -144 -198 144 164
use dtcdev_p_w2_l0p5_f1_t  XMc1_0
timestamp 0
transform 1 0 4238 0 1 1226
box -144 -298 144 264
use dtcdev_p_w2_l0p5_f1_t  XMc2_0
timestamp 0
transform 1 0 1158 0 1 1226
box -144 -298 144 264
use dtcdev_n_w5_l0p5_f1_t  XMtail1_0
timestamp 0
transform 1 0 348 0 1 933
box -108 -557 108 557
use dtcdev_n_w5_l0p5_f1_t  XMtail1_1
timestamp 0
transform 1 0 5048 0 1 933
box -108 -557 108 557
<< labels >>
rlabel metal2 852 284 892 324 7 FN
port 1 w
rlabel metal2 3168 284 3208 324 7 FP
port 2 w
rlabel metal2 1700 192 1740 232 7 SN
port 3 w
rlabel metal2 2851 192 2891 232 7 SP
port 4 w
rlabel metal2 38 284 78 324 7 TAIL
port 5 w
rlabel metal2 4942 284 4982 324 7 TAIL
rlabel metal2 358 192 398 232 7 VDD
port 6 w
rlabel metal2 3857 192 3897 232 7 VDD
rlabel metal2 83 100 123 140 7 VSS
port 7 w
rlabel metal2 198 1542 238 1582 7 CLKI
port 8 w
rlabel metal2 4569 1542 4609 1582 7 CLKI
rlabel metal2 1791 1634 1831 1674 7 FN
rlabel metal2 1131 1726 1171 1766 7 FP
rlabel metal2 1099 1542 1139 1582 7 VSS
rlabel metal2 1099 1818 1139 1858 7 VSS
<< end >>
