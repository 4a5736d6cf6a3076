magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -664 3070 6060 3130
rect -1200 2878 6596 3070
rect -1227 294 6623 2878
rect -1200 -860 6596 294
rect -1067 -964 6463 -860
rect -952 -972 6348 -964
rect -664 -1216 6060 -972
rect -166 -1240 5562 -1216
<< dnwell >>
rect 1422 124 3974 1790
<< nwell >>
rect 596 1584 4800 1870
rect 596 330 1628 1584
rect 2598 330 2798 1584
rect 3768 330 4800 1584
rect 596 44 4800 330
<< mvnmos >>
rect 1756 488 1856 1488
rect 1914 488 2014 1488
rect 2072 488 2172 1488
rect 2230 488 2330 1488
rect 3066 488 3166 1488
rect 3224 488 3324 1488
rect 3382 488 3482 1488
rect 3540 488 3640 1488
<< mvndiff >>
rect 1698 1476 1756 1488
rect 1698 500 1710 1476
rect 1744 500 1756 1476
rect 1698 488 1756 500
rect 1856 1476 1914 1488
rect 1856 500 1868 1476
rect 1902 500 1914 1476
rect 1856 488 1914 500
rect 2014 1476 2072 1488
rect 2014 500 2026 1476
rect 2060 500 2072 1476
rect 2014 488 2072 500
rect 2172 1476 2230 1488
rect 2172 500 2184 1476
rect 2218 500 2230 1476
rect 2172 488 2230 500
rect 2330 1476 2388 1488
rect 2330 500 2342 1476
rect 2376 500 2388 1476
rect 2330 488 2388 500
rect 3008 1476 3066 1488
rect 3008 500 3020 1476
rect 3054 500 3066 1476
rect 3008 488 3066 500
rect 3166 1476 3224 1488
rect 3166 500 3178 1476
rect 3212 500 3224 1476
rect 3166 488 3224 500
rect 3324 1476 3382 1488
rect 3324 500 3336 1476
rect 3370 500 3382 1476
rect 3324 488 3382 500
rect 3482 1476 3540 1488
rect 3482 500 3494 1476
rect 3528 500 3540 1476
rect 3482 488 3540 500
rect 3640 1476 3698 1488
rect 3640 500 3652 1476
rect 3686 500 3698 1476
rect 3640 488 3698 500
<< mvndiffc >>
rect 1710 500 1744 1476
rect 1868 500 1902 1476
rect 2026 500 2060 1476
rect 2184 500 2218 1476
rect 2342 500 2376 1476
rect 3020 500 3054 1476
rect 3178 500 3212 1476
rect 3336 500 3370 1476
rect 3494 500 3528 1476
rect 3652 500 3686 1476
<< mvpsubdiff >>
rect 60 1489 160 1514
rect 60 425 85 1489
rect 135 425 160 1489
rect 60 400 160 425
rect 2468 1489 2568 1514
rect 2468 425 2493 1489
rect 2543 425 2568 1489
rect 2468 400 2568 425
rect 2828 1489 2928 1514
rect 2828 425 2853 1489
rect 2903 425 2928 1489
rect 2828 400 2928 425
rect 5236 1489 5336 1514
rect 5236 425 5261 1489
rect 5311 425 5336 1489
rect 5236 400 5336 425
<< mvnsubdiff >>
rect 1462 1489 1562 1514
rect 1462 425 1487 1489
rect 1537 425 1562 1489
rect 1462 400 1562 425
rect 3834 1489 3934 1514
rect 3834 425 3859 1489
rect 3909 425 3934 1489
rect 3834 400 3934 425
<< mvpsubdiffcont >>
rect 85 425 135 1489
rect 2493 425 2543 1489
rect 2853 425 2903 1489
rect 5261 425 5311 1489
<< mvnsubdiffcont >>
rect 1487 425 1537 1489
rect 3859 425 3909 1489
<< poly >>
rect 1756 1488 1856 1514
rect 1914 1488 2014 1514
rect 2072 1488 2172 1514
rect 2230 1488 2330 1514
rect 1756 450 1856 488
rect 1756 416 1772 450
rect 1840 416 1856 450
rect 1756 400 1856 416
rect 1914 450 2014 488
rect 1914 416 1930 450
rect 1998 416 2014 450
rect 1914 400 2014 416
rect 2072 450 2172 488
rect 2072 416 2088 450
rect 2156 416 2172 450
rect 2072 400 2172 416
rect 2230 450 2330 488
rect 2230 416 2246 450
rect 2314 416 2330 450
rect 2230 400 2330 416
rect 3066 1488 3166 1514
rect 3224 1488 3324 1514
rect 3382 1488 3482 1514
rect 3540 1488 3640 1514
rect 3066 450 3166 488
rect 3066 416 3082 450
rect 3150 416 3166 450
rect 3066 400 3166 416
rect 3224 450 3324 488
rect 3224 416 3240 450
rect 3308 416 3324 450
rect 3224 400 3324 416
rect 3382 450 3482 488
rect 3382 416 3398 450
rect 3466 416 3482 450
rect 3382 400 3482 416
rect 3540 450 3640 488
rect 3540 416 3556 450
rect 3624 416 3640 450
rect 3540 400 3640 416
<< polycont >>
rect 1772 416 1840 450
rect 1930 416 1998 450
rect 2088 416 2156 450
rect 2246 416 2314 450
rect 3082 416 3150 450
rect 3240 416 3308 450
rect 3398 416 3466 450
rect 3556 416 3624 450
<< locali >>
rect 60 1489 160 1514
rect 60 1484 85 1489
rect 135 1484 160 1489
rect 60 430 80 1484
rect 140 430 160 1484
rect 60 425 85 430
rect 135 425 160 430
rect 60 400 160 425
rect 1462 1489 1562 1514
rect 1462 1484 1487 1489
rect 1537 1484 1562 1489
rect 1462 430 1482 1484
rect 1542 430 1562 1484
rect 1710 1476 1744 1492
rect 1710 484 1744 500
rect 1868 1476 1902 1492
rect 1868 484 1902 500
rect 2026 1476 2060 1492
rect 2026 484 2060 500
rect 2184 1476 2218 1492
rect 2184 484 2218 500
rect 2342 1476 2376 1492
rect 2342 484 2376 500
rect 2468 1489 2568 1514
rect 2468 1484 2493 1489
rect 2543 1484 2568 1489
rect 1462 425 1487 430
rect 1537 425 1562 430
rect 1462 400 1562 425
rect 1756 416 1772 450
rect 1840 416 1856 450
rect 1914 416 1930 450
rect 1998 416 2014 450
rect 2072 416 2088 450
rect 2156 416 2172 450
rect 2230 416 2246 450
rect 2314 416 2330 450
rect 2468 430 2488 1484
rect 2548 430 2568 1484
rect 2468 425 2493 430
rect 2543 425 2568 430
rect 2468 400 2568 425
rect 2828 1489 2928 1514
rect 2828 1484 2853 1489
rect 2903 1484 2928 1489
rect 2828 430 2848 1484
rect 2908 430 2928 1484
rect 3020 1476 3054 1492
rect 3020 484 3054 500
rect 3178 1476 3212 1492
rect 3178 484 3212 500
rect 3336 1476 3370 1492
rect 3336 484 3370 500
rect 3494 1476 3528 1492
rect 3494 484 3528 500
rect 3652 1476 3686 1492
rect 3652 484 3686 500
rect 3834 1489 3934 1514
rect 3834 1484 3859 1489
rect 3909 1484 3934 1489
rect 2828 425 2853 430
rect 2903 425 2928 430
rect 2828 400 2928 425
rect 3066 416 3082 450
rect 3150 416 3166 450
rect 3224 416 3240 450
rect 3308 416 3324 450
rect 3382 416 3398 450
rect 3466 416 3482 450
rect 3540 416 3556 450
rect 3624 416 3640 450
rect 3834 430 3854 1484
rect 3914 430 3934 1484
rect 3834 425 3859 430
rect 3909 425 3934 430
rect 3834 400 3934 425
rect 5236 1489 5336 1514
rect 5236 1484 5261 1489
rect 5311 1484 5336 1489
rect 5236 430 5256 1484
rect 5316 430 5336 1484
rect 5236 425 5261 430
rect 5311 425 5336 430
rect 5236 400 5336 425
<< viali >>
rect 80 430 85 1484
rect 85 430 135 1484
rect 135 430 140 1484
rect 1482 430 1487 1484
rect 1487 430 1537 1484
rect 1537 430 1542 1484
rect 1710 500 1744 1476
rect 1868 500 1902 1476
rect 2026 500 2060 1476
rect 2184 500 2218 1476
rect 2342 500 2376 1476
rect 1772 416 1840 450
rect 1930 416 1998 450
rect 2088 416 2156 450
rect 2246 416 2314 450
rect 2488 430 2493 1484
rect 2493 430 2543 1484
rect 2543 430 2548 1484
rect 2848 430 2853 1484
rect 2853 430 2903 1484
rect 2903 430 2908 1484
rect 3020 500 3054 1476
rect 3178 500 3212 1476
rect 3336 500 3370 1476
rect 3494 500 3528 1476
rect 3652 500 3686 1476
rect 3082 416 3150 450
rect 3240 416 3308 450
rect 3398 416 3466 450
rect 3556 416 3624 450
rect 3854 430 3859 1484
rect 3859 430 3909 1484
rect 3909 430 3914 1484
rect 5256 430 5261 1484
rect 5261 430 5311 1484
rect 5311 430 5316 1484
<< metal1 >>
rect 60 1796 160 1810
rect 60 1744 84 1796
rect 136 1744 160 1796
rect 60 1484 160 1744
rect 229 1796 309 1810
rect 229 1744 243 1796
rect 295 1744 309 1796
rect 229 1730 309 1744
rect 5087 1796 5167 1810
rect 5087 1744 5101 1796
rect 5153 1744 5167 1796
rect 5087 1730 5167 1744
rect 5236 1796 5336 1810
rect 5236 1744 5260 1796
rect 5312 1744 5336 1796
rect 60 430 80 1484
rect 140 430 160 1484
rect 246 500 292 1730
rect 681 1704 761 1718
rect 681 1652 695 1704
rect 747 1652 761 1704
rect 681 1638 761 1652
rect 1039 1704 1119 1718
rect 1039 1652 1053 1704
rect 1105 1652 1119 1704
rect 1039 1638 1119 1652
rect 1462 1704 1562 1718
rect 1462 1652 1486 1704
rect 1538 1652 1562 1704
rect 387 1612 467 1626
rect 387 1560 401 1612
rect 453 1560 467 1612
rect 387 1546 467 1560
rect 404 500 450 1546
rect 698 512 744 1638
rect 839 1612 919 1626
rect 839 1560 853 1612
rect 905 1560 919 1612
rect 839 1546 919 1560
rect 856 512 902 1546
rect 1056 512 1102 1638
rect 1197 1612 1277 1626
rect 1197 1560 1211 1612
rect 1263 1560 1277 1612
rect 1197 1546 1277 1560
rect 1214 512 1260 1546
rect 1462 1484 1562 1652
rect 1687 1704 1767 1718
rect 1687 1652 1701 1704
rect 1753 1652 1767 1704
rect 1687 1638 1767 1652
rect 2003 1704 2083 1718
rect 2003 1652 2017 1704
rect 2069 1652 2083 1704
rect 2003 1638 2083 1652
rect 2319 1704 2399 1718
rect 2319 1652 2333 1704
rect 2385 1652 2399 1704
rect 2319 1638 2399 1652
rect 2468 1704 2568 1718
rect 2468 1652 2492 1704
rect 2544 1652 2568 1704
rect 60 410 160 430
rect 325 368 371 450
rect 777 368 823 453
rect 308 354 388 368
rect 308 302 322 354
rect 374 302 388 354
rect 308 288 388 302
rect 760 354 840 368
rect 760 302 774 354
rect 826 302 840 354
rect 760 288 840 302
rect 1135 184 1181 453
rect 1462 430 1482 1484
rect 1542 430 1562 1484
rect 1704 1476 1750 1638
rect 1845 1612 1925 1626
rect 1845 1560 1859 1612
rect 1911 1560 1925 1612
rect 1845 1546 1925 1560
rect 1704 500 1710 1476
rect 1744 500 1750 1476
rect 1704 488 1750 500
rect 1862 1476 1908 1546
rect 1862 500 1868 1476
rect 1902 500 1908 1476
rect 1862 488 1908 500
rect 2020 1476 2066 1638
rect 2161 1612 2241 1626
rect 2161 1560 2175 1612
rect 2227 1560 2241 1612
rect 2161 1546 2241 1560
rect 2020 500 2026 1476
rect 2060 500 2066 1476
rect 2020 488 2066 500
rect 2178 1476 2224 1546
rect 2178 500 2184 1476
rect 2218 500 2224 1476
rect 2178 488 2224 500
rect 2336 1476 2382 1638
rect 2336 500 2342 1476
rect 2376 500 2382 1476
rect 2336 488 2382 500
rect 2468 1484 2568 1652
rect 1462 410 1562 430
rect 1760 450 1852 456
rect 1760 416 1772 450
rect 1840 416 1852 450
rect 1760 410 1852 416
rect 1918 450 2010 456
rect 1918 416 1930 450
rect 1998 416 2010 450
rect 1918 410 2010 416
rect 2076 450 2168 456
rect 2076 416 2088 450
rect 2156 416 2168 450
rect 2076 410 2168 416
rect 2234 450 2326 456
rect 2234 416 2246 450
rect 2314 416 2326 450
rect 2234 410 2326 416
rect 2468 430 2488 1484
rect 2548 430 2568 1484
rect 2468 410 2568 430
rect 2828 1704 2928 1718
rect 2828 1652 2852 1704
rect 2904 1652 2928 1704
rect 2828 1484 2928 1652
rect 2997 1704 3077 1718
rect 2997 1652 3011 1704
rect 3063 1652 3077 1704
rect 2997 1638 3077 1652
rect 3313 1704 3393 1718
rect 3313 1652 3327 1704
rect 3379 1652 3393 1704
rect 3313 1638 3393 1652
rect 3629 1704 3709 1718
rect 3629 1652 3643 1704
rect 3695 1652 3709 1704
rect 3629 1638 3709 1652
rect 3834 1704 3934 1718
rect 3834 1652 3858 1704
rect 3910 1652 3934 1704
rect 2828 430 2848 1484
rect 2908 430 2928 1484
rect 3014 1476 3060 1638
rect 3155 1612 3235 1626
rect 3155 1560 3169 1612
rect 3221 1560 3235 1612
rect 3155 1546 3235 1560
rect 3014 500 3020 1476
rect 3054 500 3060 1476
rect 3014 488 3060 500
rect 3172 1476 3218 1546
rect 3172 500 3178 1476
rect 3212 500 3218 1476
rect 3172 488 3218 500
rect 3330 1476 3376 1638
rect 3471 1612 3551 1626
rect 3471 1560 3485 1612
rect 3537 1560 3551 1612
rect 3471 1546 3551 1560
rect 3330 500 3336 1476
rect 3370 500 3376 1476
rect 3330 488 3376 500
rect 3488 1476 3534 1546
rect 3488 500 3494 1476
rect 3528 500 3534 1476
rect 3488 488 3534 500
rect 3646 1476 3692 1638
rect 3646 500 3652 1476
rect 3686 500 3692 1476
rect 3646 488 3692 500
rect 3834 1484 3934 1652
rect 4277 1704 4357 1718
rect 4277 1652 4291 1704
rect 4343 1652 4357 1704
rect 4277 1638 4357 1652
rect 4635 1704 4715 1718
rect 4635 1652 4649 1704
rect 4701 1652 4715 1704
rect 4635 1638 4715 1652
rect 4119 1612 4199 1626
rect 4119 1560 4133 1612
rect 4185 1560 4199 1612
rect 4119 1546 4199 1560
rect 2828 410 2928 430
rect 3070 450 3162 456
rect 3070 416 3082 450
rect 3150 416 3162 450
rect 3070 410 3162 416
rect 3228 450 3320 456
rect 3228 416 3240 450
rect 3308 416 3320 450
rect 3228 410 3320 416
rect 3386 450 3478 456
rect 3386 416 3398 450
rect 3466 416 3478 450
rect 3386 410 3478 416
rect 3544 450 3636 456
rect 3544 416 3556 450
rect 3624 416 3636 450
rect 3544 410 3636 416
rect 3834 430 3854 1484
rect 3914 430 3934 1484
rect 4136 512 4182 1546
rect 4294 512 4340 1638
rect 4477 1612 4557 1626
rect 4477 1560 4491 1612
rect 4543 1560 4557 1612
rect 4477 1546 4557 1560
rect 4494 512 4540 1546
rect 4652 512 4698 1638
rect 4929 1612 5009 1626
rect 4929 1560 4943 1612
rect 4995 1560 5009 1612
rect 4929 1546 5009 1560
rect 4946 500 4992 1546
rect 5104 500 5150 1730
rect 5236 1484 5336 1744
rect 3834 410 3934 430
rect 1783 184 1829 410
rect 1941 184 1987 410
rect 2099 184 2145 410
rect 2257 184 2303 410
rect 3093 276 3139 410
rect 3251 276 3297 410
rect 3409 276 3455 410
rect 3567 276 3613 410
rect 4215 276 4261 453
rect 4573 368 4619 453
rect 5025 368 5071 450
rect 5236 430 5256 1484
rect 5316 430 5336 1484
rect 5236 410 5336 430
rect 4556 354 4636 368
rect 4556 302 4570 354
rect 4622 302 4636 354
rect 4556 288 4636 302
rect 5008 354 5088 368
rect 5008 302 5022 354
rect 5074 302 5088 354
rect 5008 288 5088 302
rect 3076 262 3156 276
rect 3076 210 3090 262
rect 3142 210 3156 262
rect 3076 196 3156 210
rect 3234 262 3314 276
rect 3234 210 3248 262
rect 3300 210 3314 262
rect 3234 196 3314 210
rect 3392 262 3472 276
rect 3392 210 3406 262
rect 3458 210 3472 262
rect 3392 196 3472 210
rect 3550 262 3630 276
rect 3550 210 3564 262
rect 3616 210 3630 262
rect 3550 196 3630 210
rect 4198 262 4278 276
rect 4198 210 4212 262
rect 4264 210 4278 262
rect 4198 196 4278 210
rect 1118 170 1198 184
rect 1118 118 1132 170
rect 1184 118 1198 170
rect 1118 104 1198 118
rect 1766 170 1846 184
rect 1766 118 1780 170
rect 1832 118 1846 170
rect 1766 104 1846 118
rect 1924 170 2004 184
rect 1924 118 1938 170
rect 1990 118 2004 170
rect 1924 104 2004 118
rect 2082 170 2162 184
rect 2082 118 2096 170
rect 2148 118 2162 170
rect 2082 104 2162 118
rect 2240 170 2320 184
rect 2240 118 2254 170
rect 2306 118 2320 170
rect 2240 104 2320 118
<< via1 >>
rect 84 1744 136 1796
rect 243 1744 295 1796
rect 5101 1744 5153 1796
rect 5260 1744 5312 1796
rect 695 1652 747 1704
rect 1053 1652 1105 1704
rect 1486 1652 1538 1704
rect 401 1560 453 1612
rect 853 1560 905 1612
rect 1211 1560 1263 1612
rect 1701 1652 1753 1704
rect 2017 1652 2069 1704
rect 2333 1652 2385 1704
rect 2492 1652 2544 1704
rect 322 302 374 354
rect 774 302 826 354
rect 1859 1560 1911 1612
rect 2175 1560 2227 1612
rect 2852 1652 2904 1704
rect 3011 1652 3063 1704
rect 3327 1652 3379 1704
rect 3643 1652 3695 1704
rect 3858 1652 3910 1704
rect 3169 1560 3221 1612
rect 3485 1560 3537 1612
rect 4291 1652 4343 1704
rect 4649 1652 4701 1704
rect 4133 1560 4185 1612
rect 4491 1560 4543 1612
rect 4943 1560 4995 1612
rect 4570 302 4622 354
rect 5022 302 5074 354
rect 3090 210 3142 262
rect 3248 210 3300 262
rect 3406 210 3458 262
rect 3564 210 3616 262
rect 4212 210 4264 262
rect 1132 118 1184 170
rect 1780 118 1832 170
rect 1938 118 1990 170
rect 2096 118 2148 170
rect 2254 118 2306 170
<< metal2 >>
rect 70 1796 5326 1802
rect 70 1744 84 1796
rect 136 1744 243 1796
rect 295 1744 5101 1796
rect 5153 1744 5260 1796
rect 5312 1744 5326 1796
rect 70 1738 5326 1744
rect 353 1704 1552 1710
rect 353 1652 695 1704
rect 747 1652 1053 1704
rect 1105 1652 1486 1704
rect 1538 1652 1552 1704
rect 353 1646 1552 1652
rect 1687 1704 2558 1710
rect 1687 1652 1701 1704
rect 1753 1652 2017 1704
rect 2069 1652 2333 1704
rect 2385 1652 2492 1704
rect 2544 1652 2558 1704
rect 1687 1646 2558 1652
rect 2838 1704 3709 1710
rect 2838 1652 2852 1704
rect 2904 1652 3011 1704
rect 3063 1652 3327 1704
rect 3379 1652 3643 1704
rect 3695 1652 3709 1704
rect 2838 1646 3709 1652
rect 3844 1704 5043 1710
rect 3844 1652 3858 1704
rect 3910 1652 4291 1704
rect 4343 1652 4649 1704
rect 4701 1652 5043 1704
rect 3844 1646 5043 1652
rect 33 1612 467 1618
rect 33 1560 401 1612
rect 453 1560 467 1612
rect 33 1554 467 1560
rect 839 1612 2241 1618
rect 839 1560 853 1612
rect 905 1560 1211 1612
rect 1263 1560 1859 1612
rect 1911 1560 2175 1612
rect 2227 1560 2241 1612
rect 839 1554 2241 1560
rect 3155 1612 4557 1618
rect 3155 1560 3169 1612
rect 3221 1560 3485 1612
rect 3537 1560 4133 1612
rect 4185 1560 4491 1612
rect 4543 1560 4557 1612
rect 3155 1554 4557 1560
rect 4929 1612 5363 1618
rect 4929 1560 4943 1612
rect 4995 1560 5363 1612
rect 4929 1554 5363 1560
rect 193 354 840 360
rect 193 302 322 354
rect 374 302 774 354
rect 826 302 840 354
rect 193 296 840 302
rect 1094 296 4302 360
rect 4556 354 5203 360
rect 4556 302 4570 354
rect 4622 302 5022 354
rect 5074 302 5203 354
rect 4556 296 5203 302
rect 1786 262 4278 268
rect 1786 210 3090 262
rect 3142 210 3248 262
rect 3300 210 3406 262
rect 3458 210 3564 262
rect 3616 210 4212 262
rect 4264 210 4278 262
rect 1786 204 4278 210
rect 1118 170 3610 176
rect 1118 118 1132 170
rect 1184 118 1780 170
rect 1832 118 1938 170
rect 1990 118 2096 170
rect 2148 118 2254 170
rect 2306 118 3610 170
rect 1118 112 3610 118
rect 1094 20 4302 84
use dtcdev_p_w1_l0p5_f1  XM3_0
timestamp 0
transform 1 0 800 0 1 564
box -144 -164 144 198
use dtcdev_p_w1_l0p5_f1  XM4_0
timestamp 0
transform 1 0 4596 0 1 564
box -144 -164 144 198
use dtcdev_p_w2_l0p5_f1  XMc1_0
timestamp 0
transform 1 0 4238 0 1 664
box -144 -264 144 298
use dtcdev_p_w2_l0p5_f1  XMc2_0
timestamp 0
transform 1 0 1158 0 1 664
box -144 -264 144 298
use dtcdev_n_w5_l0p5_f1  XMtail1_0
timestamp 0
transform 1 0 348 0 1 957
box -108 -557 108 557
use dtcdev_n_w5_l0p5_f1  XMtail1_1
timestamp 0
transform 1 0 5048 0 1 957
box -108 -557 108 557
<< labels >>
rlabel metal2 198 308 238 348 7 CLKI
port 1 w
rlabel metal2 4569 308 4609 348 7 CLKI
rlabel metal2 1791 216 1831 256 7 FN
port 2 w
rlabel metal2 1131 124 1171 164 7 FP
port 3 w
rlabel metal2 1099 308 1139 348 7 VSS
port 4 w
rlabel metal2 1099 32 1139 72 7 VSS
rlabel metal2 852 1566 892 1606 7 FN
rlabel metal2 3168 1566 3208 1606 7 FP
rlabel metal2 1700 1658 1740 1698 7 SN
port 5 w
rlabel metal2 2851 1658 2891 1698 7 SP
port 6 w
rlabel metal2 38 1566 78 1606 7 TAIL
port 7 w
rlabel metal2 4942 1566 4982 1606 7 TAIL
rlabel metal2 358 1658 398 1698 7 VDD
port 8 w
rlabel metal2 3857 1658 3897 1698 7 VDD
rlabel metal2 83 1750 123 1790 7 VSS
<< end >>
