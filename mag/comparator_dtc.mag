magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -920 12816 5862 12828
rect -1197 12729 5862 12816
rect -1197 11218 6022 12729
rect -1197 8742 6133 11218
rect -1191 7248 6133 8742
rect -1171 5129 6113 7248
rect -1240 -1253 6182 5129
rect 766 -1260 4176 -1253
<< nwell >>
rect 1615 6356 3327 7036
<< metal2 >>
rect 500 11544 590 11548
rect 500 11488 517 11544
rect 573 11488 590 11544
rect 500 11484 590 11488
rect 180 11452 270 11456
rect 180 11396 197 11452
rect 253 11396 270 11452
rect 180 11392 270 11396
rect 1386 11360 1476 11364
rect 1386 11304 1403 11360
rect 1459 11304 1476 11360
rect 1386 11300 1476 11304
rect 340 11268 430 11272
rect 340 11212 357 11268
rect 413 11212 430 11268
rect 340 11208 430 11212
rect 660 10162 750 10166
rect 660 10106 677 10162
rect 733 10106 750 10162
rect 660 10102 750 10106
rect 1911 10162 4623 10166
rect 1911 10106 4209 10162
rect 4265 10106 4623 10162
rect 1911 10102 4623 10106
rect 500 10070 590 10074
rect 500 10014 517 10070
rect 573 10014 590 10070
rect 500 10010 590 10014
rect 1386 9946 1476 9950
rect 1386 9890 1403 9946
rect 1459 9890 1476 9946
rect 1386 9886 1476 9890
rect 3466 9946 3556 9950
rect 3466 9890 3483 9946
rect 3539 9890 3556 9946
rect 3466 9886 3556 9890
rect 340 9854 430 9858
rect 340 9798 357 9854
rect 413 9798 430 9854
rect 340 9794 430 9798
rect 4512 9854 4602 9858
rect 4512 9798 4529 9854
rect 4585 9798 4602 9854
rect 4512 9794 4602 9798
rect 2346 9762 2436 9766
rect 2346 9706 2363 9762
rect 2419 9706 2436 9762
rect 2346 9702 2436 9706
rect 2506 9762 2596 9766
rect 2506 9706 2523 9762
rect 2579 9706 2596 9762
rect 2506 9702 2596 9706
rect 1866 9670 1956 9674
rect 1866 9614 1883 9670
rect 1939 9614 1956 9670
rect 1866 9610 1956 9614
rect 2986 9670 3076 9674
rect 2986 9614 3003 9670
rect 3059 9614 3076 9670
rect 2986 9610 3076 9614
rect 2186 9028 2276 9032
rect 2186 8972 2203 9028
rect 2259 8972 2276 9028
rect 2186 8968 2276 8972
rect 2666 9028 2756 9032
rect 2666 8972 2683 9028
rect 2739 8972 2756 9028
rect 2666 8968 2756 8972
rect 1866 8936 1956 8940
rect 1866 8880 1883 8936
rect 1939 8880 1956 8936
rect 1866 8876 1956 8880
rect 2986 8936 3076 8940
rect 2986 8880 3003 8936
rect 3059 8880 3076 8936
rect 2986 8876 3076 8880
rect 1386 8844 1476 8848
rect 1386 8788 1403 8844
rect 1459 8788 1476 8844
rect 1386 8784 1476 8788
rect 3466 8844 3556 8848
rect 3466 8788 3483 8844
rect 3539 8788 3556 8844
rect 3466 8784 3556 8788
rect 2346 8752 2436 8756
rect 2346 8696 2363 8752
rect 2419 8696 2436 8752
rect 2346 8692 2436 8696
rect 2506 8660 2596 8664
rect 2506 8604 2523 8660
rect 2579 8604 2596 8660
rect 2506 8600 2596 8604
rect 1386 8568 1476 8572
rect 1386 8512 1403 8568
rect 1459 8512 1476 8568
rect 1386 8508 1476 8512
rect 3466 8568 3556 8572
rect 3466 8512 3483 8568
rect 3539 8512 3556 8568
rect 3466 8508 3556 8512
rect 340 8352 430 8356
rect 340 8296 357 8352
rect 413 8296 430 8352
rect 340 8292 430 8296
rect 4512 8352 4602 8356
rect 4512 8296 4529 8352
rect 4585 8296 4602 8352
rect 4512 8292 4602 8296
rect 1386 8260 1476 8264
rect 1386 8204 1403 8260
rect 1459 8204 1476 8260
rect 1386 8200 1476 8204
rect 3466 8260 3556 8264
rect 3466 8204 3483 8260
rect 3539 8204 3556 8260
rect 3466 8200 3556 8204
rect 2186 8168 2276 8172
rect 2186 8112 2203 8168
rect 2259 8112 2276 8168
rect 2186 8108 2276 8112
rect 2666 8168 2756 8172
rect 2666 8112 2683 8168
rect 2739 8112 2756 8168
rect 2666 8108 2756 8112
rect 1546 7062 1636 7066
rect 1546 7006 1563 7062
rect 1619 7006 1636 7062
rect 1546 7002 1636 7006
rect 3306 7062 3396 7066
rect 3306 7006 3323 7062
rect 3379 7006 3396 7062
rect 3306 7002 3396 7006
rect 1386 6970 1476 6974
rect 1386 6914 1403 6970
rect 1459 6914 1476 6970
rect 1386 6910 1476 6914
rect 3466 6970 3556 6974
rect 3466 6914 3483 6970
rect 3539 6914 3556 6970
rect 3466 6910 3556 6914
rect 2186 6878 2276 6882
rect 2186 6822 2203 6878
rect 2259 6822 2276 6878
rect 2186 6818 2276 6822
rect 2666 6786 2756 6790
rect 2666 6730 2683 6786
rect 2739 6730 2756 6786
rect 2666 6726 2756 6730
rect 1386 6694 1476 6698
rect 1386 6638 1403 6694
rect 1459 6638 1476 6694
rect 1386 6634 1476 6638
rect 3466 6694 3556 6698
rect 3466 6638 3483 6694
rect 3539 6638 3556 6694
rect 3466 6634 3556 6638
rect 500 6602 590 6606
rect 500 6546 517 6602
rect 573 6546 590 6602
rect 500 6542 590 6546
rect 4352 6602 4442 6606
rect 4352 6546 4369 6602
rect 4425 6546 4442 6602
rect 4352 6542 4442 6546
rect 180 6478 270 6482
rect 180 6422 197 6478
rect 253 6422 270 6478
rect 180 6418 270 6422
rect 4672 6478 4762 6482
rect 4672 6422 4689 6478
rect 4745 6422 4762 6478
rect 4672 6418 4762 6422
rect 1386 6386 1476 6390
rect 1386 6330 1403 6386
rect 1459 6330 1476 6386
rect 1386 6326 1476 6330
rect 3466 6386 3556 6390
rect 3466 6330 3483 6386
rect 3539 6330 3556 6386
rect 3466 6326 3556 6330
rect 3306 6294 3396 6298
rect 3306 6238 3323 6294
rect 3379 6238 3396 6294
rect 3306 6234 3396 6238
rect 1546 6202 1636 6206
rect 1546 6146 1563 6202
rect 1619 6146 1636 6202
rect 1546 6142 1636 6146
rect 1386 6110 1476 6114
rect 1386 6054 1403 6110
rect 1459 6054 1476 6110
rect 1386 6050 1476 6054
rect 3466 6110 3556 6114
rect 3466 6054 3483 6110
rect 3539 6054 3556 6110
rect 3466 6050 3556 6054
rect 20 3852 110 3856
rect 20 3796 37 3852
rect 93 3796 110 3852
rect 20 3792 110 3796
rect 1546 3852 1636 3856
rect 1546 3796 1563 3852
rect 1619 3796 1636 3852
rect 1546 3792 1636 3796
rect 3306 3852 3396 3856
rect 3306 3796 3323 3852
rect 3379 3796 3396 3852
rect 3306 3792 3396 3796
rect 4832 3852 4922 3856
rect 4832 3796 4849 3852
rect 4905 3796 4922 3852
rect 4832 3792 4922 3796
rect 340 3760 430 3764
rect 340 3704 357 3760
rect 413 3704 430 3760
rect 340 3700 430 3704
rect 1706 3760 1796 3764
rect 1706 3704 1723 3760
rect 1779 3704 1796 3760
rect 1706 3700 1796 3704
rect 3146 3760 3236 3764
rect 3146 3704 3163 3760
rect 3219 3704 3236 3760
rect 3146 3700 3236 3704
rect 4512 3760 4602 3764
rect 4512 3704 4529 3760
rect 4585 3704 4602 3760
rect 4512 3700 4602 3704
rect 1386 3668 1476 3672
rect 1386 3612 1403 3668
rect 1459 3612 1476 3668
rect 1386 3608 1476 3612
rect 3466 3668 3556 3672
rect 3466 3612 3483 3668
rect 3539 3612 3556 3668
rect 3466 3608 3556 3612
rect 20 3476 110 3480
rect 20 3420 37 3476
rect 93 3420 110 3476
rect 20 3416 110 3420
rect 4832 3476 4922 3480
rect 4832 3420 4849 3476
rect 4905 3420 4922 3476
rect 4832 3416 4922 3420
rect 1386 3384 1476 3388
rect 1386 3328 1403 3384
rect 1459 3328 1476 3384
rect 1386 3324 1476 3328
rect 3466 3384 3556 3388
rect 3466 3328 3483 3384
rect 3539 3328 3556 3384
rect 3466 3324 3556 3328
rect 1706 3292 1796 3296
rect 1706 3236 1723 3292
rect 1779 3236 1796 3292
rect 1706 3232 1796 3236
rect 3146 3200 3236 3204
rect 3146 3144 3163 3200
rect 3219 3144 3236 3200
rect 3146 3140 3236 3144
rect 1386 3108 1476 3112
rect 1386 3052 1403 3108
rect 1459 3052 1476 3108
rect 1386 3048 1476 3052
rect 3466 3108 3556 3112
rect 3466 3052 3483 3108
rect 3539 3052 3556 3108
rect 3466 3048 3556 3052
rect 1386 1916 1476 1920
rect 1386 1860 1403 1916
rect 1459 1860 1476 1916
rect 1386 1856 1476 1860
rect 3466 1916 3556 1920
rect 3466 1860 3483 1916
rect 3539 1860 3556 1916
rect 3466 1856 3556 1860
rect 2826 1824 2916 1828
rect 2826 1768 2843 1824
rect 2899 1768 2916 1824
rect 2826 1764 2916 1768
rect 2026 1732 2116 1736
rect 2026 1676 2043 1732
rect 2099 1676 2116 1732
rect 2026 1672 2116 1676
rect 1386 1640 1476 1644
rect 1386 1584 1403 1640
rect 1459 1584 1476 1640
rect 1386 1580 1476 1584
rect 3466 1640 3556 1644
rect 3466 1584 3483 1640
rect 3539 1584 3556 1640
rect 3466 1580 3556 1584
rect 1386 448 1476 452
rect 1386 392 1403 448
rect 1459 392 1476 448
rect 1386 388 1476 392
rect 3466 448 3556 452
rect 3466 392 3483 448
rect 3539 392 3556 448
rect 3466 388 3556 392
rect 1706 356 1796 360
rect 1706 300 1723 356
rect 1779 300 1796 356
rect 1706 296 1796 300
rect 3146 264 3236 268
rect 3146 208 3163 264
rect 3219 208 3236 264
rect 3146 204 3236 208
rect 1386 172 1476 176
rect 1386 116 1403 172
rect 1459 116 1476 172
rect 1386 112 1476 116
rect 3466 172 3556 176
rect 3466 116 3483 172
rect 3539 116 3556 172
rect 3466 112 3556 116
rect 20 80 110 84
rect 20 24 37 80
rect 93 24 110 80
rect 20 20 110 24
rect 4832 80 4922 84
rect 4832 24 4849 80
rect 4905 24 4922 80
rect 4832 20 4922 24
<< via2 >>
rect 517 11488 573 11544
rect 197 11396 253 11452
rect 1403 11304 1459 11360
rect 357 11212 413 11268
rect 677 10106 733 10162
rect 4209 10106 4265 10162
rect 517 10014 573 10070
rect 1403 9890 1459 9946
rect 3483 9890 3539 9946
rect 357 9798 413 9854
rect 4529 9798 4585 9854
rect 2363 9706 2419 9762
rect 2523 9706 2579 9762
rect 1883 9614 1939 9670
rect 3003 9614 3059 9670
rect 2203 8972 2259 9028
rect 2683 8972 2739 9028
rect 1883 8880 1939 8936
rect 3003 8880 3059 8936
rect 1403 8788 1459 8844
rect 3483 8788 3539 8844
rect 2363 8696 2419 8752
rect 2523 8604 2579 8660
rect 1403 8512 1459 8568
rect 3483 8512 3539 8568
rect 357 8296 413 8352
rect 4529 8296 4585 8352
rect 1403 8204 1459 8260
rect 3483 8204 3539 8260
rect 2203 8112 2259 8168
rect 2683 8112 2739 8168
rect 1563 7006 1619 7062
rect 3323 7006 3379 7062
rect 1403 6914 1459 6970
rect 3483 6914 3539 6970
rect 2203 6822 2259 6878
rect 2683 6730 2739 6786
rect 1403 6638 1459 6694
rect 3483 6638 3539 6694
rect 517 6546 573 6602
rect 4369 6546 4425 6602
rect 197 6422 253 6478
rect 4689 6422 4745 6478
rect 1403 6330 1459 6386
rect 3483 6330 3539 6386
rect 3323 6238 3379 6294
rect 1563 6146 1619 6202
rect 1403 6054 1459 6110
rect 3483 6054 3539 6110
rect 37 3796 93 3852
rect 1563 3796 1619 3852
rect 3323 3796 3379 3852
rect 4849 3796 4905 3852
rect 357 3704 413 3760
rect 1723 3704 1779 3760
rect 3163 3704 3219 3760
rect 4529 3704 4585 3760
rect 1403 3612 1459 3668
rect 3483 3612 3539 3668
rect 37 3420 93 3476
rect 4849 3420 4905 3476
rect 1403 3328 1459 3384
rect 3483 3328 3539 3384
rect 1723 3236 1779 3292
rect 3163 3144 3219 3200
rect 1403 3052 1459 3108
rect 3483 3052 3539 3108
rect 1403 1860 1459 1916
rect 3483 1860 3539 1916
rect 2843 1768 2899 1824
rect 2043 1676 2099 1732
rect 1403 1584 1459 1640
rect 3483 1584 3539 1640
rect 1403 392 1459 448
rect 3483 392 3539 448
rect 1723 300 1779 356
rect 3163 208 3219 264
rect 1403 116 1459 172
rect 3483 116 3539 172
rect 37 24 93 80
rect 4849 24 4905 80
<< metal3 >>
rect 180 11452 270 11469
rect 180 11396 197 11452
rect 253 11396 270 11452
rect 180 6478 270 11396
rect 180 6422 197 6478
rect 253 6422 270 6478
rect 180 6405 270 6422
rect 340 11268 430 11568
rect 340 11212 357 11268
rect 413 11212 430 11268
rect 340 9854 430 11212
rect 340 9798 357 9854
rect 413 9798 430 9854
rect 340 8352 430 9798
rect 340 8296 357 8352
rect 413 8296 430 8352
rect 20 3852 110 3869
rect 20 3796 37 3852
rect 93 3796 110 3852
rect 20 3476 110 3796
rect 340 3760 430 8296
rect 500 11544 590 11561
rect 500 11488 517 11544
rect 573 11488 590 11544
rect 500 10070 590 11488
rect 660 10162 750 11568
rect 660 10106 677 10162
rect 733 10106 750 10162
rect 660 10089 750 10106
rect 1386 11360 1476 11568
rect 1386 11304 1403 11360
rect 1459 11304 1476 11360
rect 500 10014 517 10070
rect 573 10014 590 10070
rect 500 6602 590 10014
rect 500 6546 517 6602
rect 573 6546 590 6602
rect 500 6529 590 6546
rect 1386 9946 1476 11304
rect 1386 9890 1403 9946
rect 1459 9890 1476 9946
rect 1386 8844 1476 9890
rect 1866 9670 1956 9687
rect 1866 9614 1883 9670
rect 1939 9614 1956 9670
rect 1866 8936 1956 9614
rect 1866 8880 1883 8936
rect 1939 8880 1956 8936
rect 1866 8863 1956 8880
rect 2186 9028 2276 11568
rect 2186 8972 2203 9028
rect 2259 8972 2276 9028
rect 1386 8788 1403 8844
rect 1459 8788 1476 8844
rect 1386 8568 1476 8788
rect 1386 8512 1403 8568
rect 1459 8512 1476 8568
rect 1386 8260 1476 8512
rect 1386 8204 1403 8260
rect 1459 8204 1476 8260
rect 1386 6970 1476 8204
rect 2186 8168 2276 8972
rect 2346 9762 2436 11568
rect 2346 9706 2363 9762
rect 2419 9706 2436 9762
rect 2346 8752 2436 9706
rect 2346 8696 2363 8752
rect 2419 8696 2436 8752
rect 2346 8587 2436 8696
rect 2506 9762 2596 11568
rect 2506 9706 2523 9762
rect 2579 9706 2596 9762
rect 2506 8660 2596 9706
rect 2506 8604 2523 8660
rect 2579 8604 2596 8660
rect 2506 8587 2596 8604
rect 2666 9028 2756 11568
rect 3466 9946 3556 11568
rect 4192 10162 4282 11568
rect 4192 10106 4209 10162
rect 4265 10106 4282 10162
rect 4192 10089 4282 10106
rect 3466 9890 3483 9946
rect 3539 9890 3556 9946
rect 2666 8972 2683 9028
rect 2739 8972 2756 9028
rect 2186 8112 2203 8168
rect 2259 8112 2276 8168
rect 1386 6914 1403 6970
rect 1459 6914 1476 6970
rect 1386 6694 1476 6914
rect 1386 6638 1403 6694
rect 1459 6638 1476 6694
rect 340 3704 357 3760
rect 413 3704 430 3760
rect 340 3687 430 3704
rect 1386 6386 1476 6638
rect 1386 6330 1403 6386
rect 1459 6330 1476 6386
rect 1386 6110 1476 6330
rect 1386 6054 1403 6110
rect 1459 6054 1476 6110
rect 20 3420 37 3476
rect 93 3420 110 3476
rect 20 80 110 3420
rect 1386 3668 1476 6054
rect 1546 7062 1636 7079
rect 1546 7006 1563 7062
rect 1619 7006 1636 7062
rect 1546 6202 1636 7006
rect 2186 6878 2276 8112
rect 2186 6822 2203 6878
rect 2259 6822 2276 6878
rect 2186 6713 2276 6822
rect 2666 8168 2756 8972
rect 2986 9670 3076 9687
rect 2986 9614 3003 9670
rect 3059 9614 3076 9670
rect 2986 8936 3076 9614
rect 2986 8880 3003 8936
rect 3059 8880 3076 8936
rect 2986 8863 3076 8880
rect 2666 8112 2683 8168
rect 2739 8112 2756 8168
rect 2666 6786 2756 8112
rect 3466 8844 3556 9890
rect 3466 8788 3483 8844
rect 3539 8788 3556 8844
rect 3466 8568 3556 8788
rect 3466 8512 3483 8568
rect 3539 8512 3556 8568
rect 3466 8260 3556 8512
rect 3466 8204 3483 8260
rect 3539 8204 3556 8260
rect 2666 6730 2683 6786
rect 2739 6730 2756 6786
rect 2666 6713 2756 6730
rect 3306 7062 3396 7079
rect 3306 7006 3323 7062
rect 3379 7006 3396 7062
rect 1546 6146 1563 6202
rect 1619 6146 1636 6202
rect 1546 3852 1636 6146
rect 1546 3796 1563 3852
rect 1619 3796 1636 3852
rect 1546 3779 1636 3796
rect 3306 6294 3396 7006
rect 3306 6238 3323 6294
rect 3379 6238 3396 6294
rect 3306 3852 3396 6238
rect 3306 3796 3323 3852
rect 3379 3796 3396 3852
rect 3306 3779 3396 3796
rect 3466 6970 3556 8204
rect 3466 6914 3483 6970
rect 3539 6914 3556 6970
rect 3466 6694 3556 6914
rect 3466 6638 3483 6694
rect 3539 6638 3556 6694
rect 3466 6386 3556 6638
rect 4352 6602 4442 11561
rect 4352 6546 4369 6602
rect 4425 6546 4442 6602
rect 4352 6529 4442 6546
rect 4512 9854 4602 11568
rect 4512 9798 4529 9854
rect 4585 9798 4602 9854
rect 4512 8352 4602 9798
rect 4512 8296 4529 8352
rect 4585 8296 4602 8352
rect 3466 6330 3483 6386
rect 3539 6330 3556 6386
rect 3466 6110 3556 6330
rect 3466 6054 3483 6110
rect 3539 6054 3556 6110
rect 1386 3612 1403 3668
rect 1459 3612 1476 3668
rect 1386 3384 1476 3612
rect 1386 3328 1403 3384
rect 1459 3328 1476 3384
rect 1386 3108 1476 3328
rect 1386 3052 1403 3108
rect 1459 3052 1476 3108
rect 1386 1916 1476 3052
rect 1386 1860 1403 1916
rect 1459 1860 1476 1916
rect 1386 1640 1476 1860
rect 1386 1584 1403 1640
rect 1459 1584 1476 1640
rect 1386 448 1476 1584
rect 1386 392 1403 448
rect 1459 392 1476 448
rect 1386 172 1476 392
rect 1706 3760 1796 3777
rect 1706 3704 1723 3760
rect 1779 3704 1796 3760
rect 1706 3292 1796 3704
rect 1706 3236 1723 3292
rect 1779 3236 1796 3292
rect 1706 356 1796 3236
rect 3146 3760 3236 3777
rect 3146 3704 3163 3760
rect 3219 3704 3236 3760
rect 3146 3200 3236 3704
rect 3146 3144 3163 3200
rect 3219 3144 3236 3200
rect 1706 300 1723 356
rect 1779 300 1796 356
rect 1706 191 1796 300
rect 2026 1732 2116 1841
rect 2026 1676 2043 1732
rect 2099 1676 2116 1732
rect 1386 116 1403 172
rect 1459 116 1476 172
rect 1386 99 1476 116
rect 20 24 37 80
rect 93 24 110 80
rect 20 7 110 24
rect 2026 0 2116 1676
rect 2826 1824 2916 1841
rect 2826 1768 2843 1824
rect 2899 1768 2916 1824
rect 2826 0 2916 1768
rect 3146 264 3236 3144
rect 3146 208 3163 264
rect 3219 208 3236 264
rect 3146 191 3236 208
rect 3466 3668 3556 6054
rect 4512 3760 4602 8296
rect 4672 6478 4762 11469
rect 4672 6422 4689 6478
rect 4745 6422 4762 6478
rect 4672 6405 4762 6422
rect 4512 3704 4529 3760
rect 4585 3704 4602 3760
rect 4512 3687 4602 3704
rect 4832 3852 4922 3869
rect 4832 3796 4849 3852
rect 4905 3796 4922 3852
rect 3466 3612 3483 3668
rect 3539 3612 3556 3668
rect 3466 3384 3556 3612
rect 3466 3328 3483 3384
rect 3539 3328 3556 3384
rect 3466 3108 3556 3328
rect 3466 3052 3483 3108
rect 3539 3052 3556 3108
rect 3466 1916 3556 3052
rect 3466 1860 3483 1916
rect 3539 1860 3556 1916
rect 3466 1640 3556 1860
rect 3466 1584 3483 1640
rect 3539 1584 3556 1640
rect 3466 448 3556 1584
rect 3466 392 3483 448
rect 3539 392 3556 448
rect 3466 172 3556 392
rect 3466 116 3483 172
rect 3539 116 3556 172
rect 3466 99 3556 116
rect 4832 3476 4922 3796
rect 4832 3420 4849 3476
rect 4905 3420 4922 3476
rect 4832 80 4922 3420
rect 4832 24 4849 80
rect 4905 24 4922 80
rect 4832 7 4922 24
use dtc_clkbuf  Xclkbuf
timestamp 0
transform 1 0 3 0 1 9990
box 60 12 1908 1566
use dtc_ctrlpair  Xctrlpair
timestamp 0
transform 1 0 89 0 1 3520
box 0 20 4764 2970
use dtc_inpair  Xinpair
timestamp 0
transform 1 0 0 0 1 0
box 33 12 4909 3488
use dtc_latch  Xlatch
timestamp 0
transform 1 0 147 0 1 6522
box 60 12 4588 1934
use dtc_outsr  Xoutsr
timestamp 0
transform 1 0 29 0 1 8488
box 40 20 4844 1470
<< labels >>
rlabel metal3 340 11478 430 11568 1 VDD
port 1 n
rlabel metal3 660 11478 750 11568 1 CLK
port 3 n
rlabel metal3 1386 11478 1476 11568 1 VSS
port 2 n
rlabel metal3 2026 0 2116 90 5 INP
port 4 s
rlabel metal3 2186 11478 2276 11568 1 OUTP
port 6 n
rlabel metal3 2346 11478 2436 11568 1 Q
port 8 n
rlabel metal3 2506 11478 2596 11568 1 QB
port 9 n
rlabel metal3 2666 11478 2756 11568 1 OUTN
port 7 n
rlabel metal3 2826 0 2916 90 5 INN
port 5 s
<< end >>
