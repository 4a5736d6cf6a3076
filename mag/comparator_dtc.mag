magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -920 11632 6316 11644
rect -1030 11361 6316 11632
rect -1080 6650 6476 11361
rect -1227 5129 6623 6650
rect -1240 -1253 6636 5129
rect 993 -1260 4403 -1253
<< nwell >>
rect 1842 5356 3554 5852
<< metal2 >>
rect 500 10360 590 10364
rect 500 10304 517 10360
rect 573 10304 590 10360
rect 500 10300 590 10304
rect 1613 10268 1703 10272
rect 1613 10212 1630 10268
rect 1686 10212 1703 10268
rect 1613 10208 1703 10212
rect 340 10176 430 10180
rect 340 10120 357 10176
rect 413 10120 430 10176
rect 340 10116 430 10120
rect 180 10084 270 10088
rect 180 10028 197 10084
rect 253 10028 270 10084
rect 180 10024 270 10028
rect 2138 10084 5216 10088
rect 2138 10028 5143 10084
rect 5199 10028 5216 10084
rect 2138 10024 5216 10028
rect 500 8978 590 8982
rect 500 8922 517 8978
rect 573 8922 590 8978
rect 500 8918 590 8922
rect 2138 8978 4896 8982
rect 2138 8922 4823 8978
rect 4879 8922 4896 8978
rect 2138 8918 4896 8922
rect 660 8886 750 8890
rect 660 8830 677 8886
rect 733 8830 750 8886
rect 660 8826 750 8830
rect 2138 8886 4850 8890
rect 2138 8830 4663 8886
rect 4719 8830 4850 8886
rect 2138 8826 4850 8830
rect 1613 8762 1703 8766
rect 1613 8706 1630 8762
rect 1686 8706 1703 8762
rect 1613 8702 1703 8706
rect 3693 8762 3783 8766
rect 3693 8706 3710 8762
rect 3766 8706 3783 8762
rect 3693 8702 3783 8706
rect 340 8670 430 8674
rect 340 8614 357 8670
rect 413 8614 430 8670
rect 340 8610 430 8614
rect 4966 8670 5056 8674
rect 4966 8614 4983 8670
rect 5039 8614 5056 8670
rect 4966 8610 5056 8614
rect 2573 8578 2663 8582
rect 2573 8522 2590 8578
rect 2646 8522 2663 8578
rect 2573 8518 2663 8522
rect 2733 8578 2823 8582
rect 2733 8522 2750 8578
rect 2806 8522 2823 8578
rect 2733 8518 2823 8522
rect 2093 8486 2183 8490
rect 2093 8430 2110 8486
rect 2166 8430 2183 8486
rect 2093 8426 2183 8430
rect 3213 8486 3303 8490
rect 3213 8430 3230 8486
rect 3286 8430 3303 8486
rect 3213 8426 3303 8430
rect 2413 7844 2503 7848
rect 2413 7788 2430 7844
rect 2486 7788 2503 7844
rect 2413 7784 2503 7788
rect 2893 7844 2983 7848
rect 2893 7788 2910 7844
rect 2966 7788 2983 7844
rect 2893 7784 2983 7788
rect 2093 7752 2183 7756
rect 2093 7696 2110 7752
rect 2166 7696 2183 7752
rect 2093 7692 2183 7696
rect 3213 7752 3303 7756
rect 3213 7696 3230 7752
rect 3286 7696 3303 7752
rect 3213 7692 3303 7696
rect 1613 7660 1703 7664
rect 1613 7604 1630 7660
rect 1686 7604 1703 7660
rect 1613 7600 1703 7604
rect 3693 7660 3783 7664
rect 3693 7604 3710 7660
rect 3766 7604 3783 7660
rect 3693 7600 3783 7604
rect 2573 7568 2663 7572
rect 2573 7512 2590 7568
rect 2646 7512 2663 7568
rect 2573 7508 2663 7512
rect 2733 7476 2823 7480
rect 2733 7420 2750 7476
rect 2806 7420 2823 7476
rect 2733 7416 2823 7420
rect 1613 7384 1703 7388
rect 1613 7328 1630 7384
rect 1686 7328 1703 7384
rect 1613 7324 1703 7328
rect 3693 7384 3783 7388
rect 3693 7328 3710 7384
rect 3766 7328 3783 7384
rect 3693 7324 3783 7328
rect 1613 7168 1703 7172
rect 1613 7112 1630 7168
rect 1686 7112 1703 7168
rect 1613 7108 1703 7112
rect 3693 7168 3783 7172
rect 3693 7112 3710 7168
rect 3766 7112 3783 7168
rect 3693 7108 3783 7112
rect 340 7076 430 7080
rect 340 7020 357 7076
rect 413 7020 430 7076
rect 340 7016 430 7020
rect 4966 7076 5056 7080
rect 4966 7020 4983 7076
rect 5039 7020 5056 7076
rect 4966 7016 5056 7020
rect 2413 6984 2503 6988
rect 2413 6928 2430 6984
rect 2486 6928 2503 6984
rect 2413 6924 2503 6928
rect 2893 6984 2983 6988
rect 2893 6928 2910 6984
rect 2966 6928 2983 6984
rect 2893 6924 2983 6928
rect 1773 5878 1863 5882
rect 1773 5822 1790 5878
rect 1846 5822 1863 5878
rect 1773 5818 1863 5822
rect 3533 5878 3623 5882
rect 3533 5822 3550 5878
rect 3606 5822 3623 5878
rect 3533 5818 3623 5822
rect 1613 5786 1703 5790
rect 1613 5730 1630 5786
rect 1686 5730 1703 5786
rect 1613 5726 1703 5730
rect 3693 5786 3783 5790
rect 3693 5730 3710 5786
rect 3766 5730 3783 5786
rect 3693 5726 3783 5730
rect 2413 5694 2503 5698
rect 2413 5638 2430 5694
rect 2486 5638 2503 5694
rect 2413 5634 2503 5638
rect 2893 5602 2983 5606
rect 2893 5546 2910 5602
rect 2966 5546 2983 5602
rect 2893 5542 2983 5546
rect 1613 5510 1703 5514
rect 1613 5454 1630 5510
rect 1686 5454 1703 5510
rect 1613 5450 1703 5454
rect 3693 5510 3783 5514
rect 3693 5454 3710 5510
rect 3766 5454 3783 5510
rect 3693 5450 3783 5454
rect 1613 5386 1703 5390
rect 1613 5330 1630 5386
rect 1686 5330 1703 5386
rect 1613 5326 1703 5330
rect 3693 5386 3783 5390
rect 3693 5330 3710 5386
rect 3766 5330 3783 5386
rect 3693 5326 3783 5330
rect 3533 5294 3623 5298
rect 3533 5238 3550 5294
rect 3606 5238 3623 5294
rect 3533 5234 3623 5238
rect 1773 5202 1863 5206
rect 1773 5146 1790 5202
rect 1846 5146 1863 5202
rect 1773 5142 1863 5146
rect 180 5110 270 5114
rect 180 5054 197 5110
rect 253 5054 270 5110
rect 180 5050 270 5054
rect 1613 5110 1703 5114
rect 1613 5054 1630 5110
rect 1686 5054 1703 5110
rect 1613 5050 1703 5054
rect 3693 5110 3783 5114
rect 3693 5054 3710 5110
rect 3766 5054 3783 5110
rect 3693 5050 3783 5054
rect 5126 5110 5216 5114
rect 5126 5054 5143 5110
rect 5199 5054 5216 5110
rect 5126 5050 5216 5054
rect 20 3852 110 3856
rect 20 3796 37 3852
rect 93 3796 110 3852
rect 20 3792 110 3796
rect 1773 3852 1863 3856
rect 1773 3796 1790 3852
rect 1846 3796 1863 3852
rect 1773 3792 1863 3796
rect 3533 3852 3623 3856
rect 3533 3796 3550 3852
rect 3606 3796 3623 3852
rect 3533 3792 3623 3796
rect 5286 3852 5376 3856
rect 5286 3796 5303 3852
rect 5359 3796 5376 3852
rect 5286 3792 5376 3796
rect 340 3760 430 3764
rect 340 3704 357 3760
rect 413 3704 430 3760
rect 340 3700 430 3704
rect 1933 3760 2023 3764
rect 1933 3704 1950 3760
rect 2006 3704 2023 3760
rect 1933 3700 2023 3704
rect 3373 3760 3463 3764
rect 3373 3704 3390 3760
rect 3446 3704 3463 3760
rect 3373 3700 3463 3704
rect 4966 3760 5056 3764
rect 4966 3704 4983 3760
rect 5039 3704 5056 3760
rect 4966 3700 5056 3704
rect 1613 3668 1703 3672
rect 1613 3612 1630 3668
rect 1686 3612 1703 3668
rect 1613 3608 1703 3612
rect 3693 3668 3783 3672
rect 3693 3612 3710 3668
rect 3766 3612 3783 3668
rect 3693 3608 3783 3612
rect 20 3476 227 3480
rect 20 3420 37 3476
rect 93 3420 227 3476
rect 20 3416 227 3420
rect 5169 3476 5376 3480
rect 5169 3420 5303 3476
rect 5359 3420 5376 3476
rect 5169 3416 5376 3420
rect 1613 3384 1703 3388
rect 1613 3328 1630 3384
rect 1686 3328 1703 3384
rect 1613 3324 1703 3328
rect 3693 3384 3783 3388
rect 3693 3328 3710 3384
rect 3766 3328 3783 3384
rect 3693 3324 3783 3328
rect 1933 3292 2023 3296
rect 1933 3236 1950 3292
rect 2006 3236 2023 3292
rect 1933 3232 2023 3236
rect 3373 3200 3463 3204
rect 3373 3144 3390 3200
rect 3446 3144 3463 3200
rect 3373 3140 3463 3144
rect 1613 3108 1703 3112
rect 1613 3052 1630 3108
rect 1686 3052 1703 3108
rect 1613 3048 1703 3052
rect 3693 3108 3783 3112
rect 3693 3052 3710 3108
rect 3766 3052 3783 3108
rect 3693 3048 3783 3052
rect 1613 1916 1703 1920
rect 1613 1860 1630 1916
rect 1686 1860 1703 1916
rect 1613 1856 1703 1860
rect 3693 1916 3783 1920
rect 3693 1860 3710 1916
rect 3766 1860 3783 1916
rect 3693 1856 3783 1860
rect 3053 1824 3143 1828
rect 3053 1768 3070 1824
rect 3126 1768 3143 1824
rect 3053 1764 3143 1768
rect 2253 1732 2343 1736
rect 2253 1676 2270 1732
rect 2326 1676 2343 1732
rect 2253 1672 2343 1676
rect 1613 1640 1703 1644
rect 1613 1584 1630 1640
rect 1686 1584 1703 1640
rect 1613 1580 1703 1584
rect 3693 1640 3783 1644
rect 3693 1584 3710 1640
rect 3766 1584 3783 1640
rect 3693 1580 3783 1584
rect 1613 448 1703 452
rect 1613 392 1630 448
rect 1686 392 1703 448
rect 1613 388 1703 392
rect 3693 448 3783 452
rect 3693 392 3710 448
rect 3766 392 3783 448
rect 3693 388 3783 392
rect 1933 356 2023 360
rect 1933 300 1950 356
rect 2006 300 2023 356
rect 1933 296 2023 300
rect 3373 264 3463 268
rect 3373 208 3390 264
rect 3446 208 3463 264
rect 3373 204 3463 208
rect 1613 172 1703 176
rect 1613 116 1630 172
rect 1686 116 1703 172
rect 1613 112 1703 116
rect 3693 172 3783 176
rect 3693 116 3710 172
rect 3766 116 3783 172
rect 3693 112 3783 116
rect 20 80 227 84
rect 20 24 37 80
rect 93 24 227 80
rect 20 20 227 24
rect 5169 80 5376 84
rect 5169 24 5303 80
rect 5359 24 5376 80
rect 5169 20 5376 24
<< via2 >>
rect 517 10304 573 10360
rect 1630 10212 1686 10268
rect 357 10120 413 10176
rect 197 10028 253 10084
rect 5143 10028 5199 10084
rect 517 8922 573 8978
rect 4823 8922 4879 8978
rect 677 8830 733 8886
rect 4663 8830 4719 8886
rect 1630 8706 1686 8762
rect 3710 8706 3766 8762
rect 357 8614 413 8670
rect 4983 8614 5039 8670
rect 2590 8522 2646 8578
rect 2750 8522 2806 8578
rect 2110 8430 2166 8486
rect 3230 8430 3286 8486
rect 2430 7788 2486 7844
rect 2910 7788 2966 7844
rect 2110 7696 2166 7752
rect 3230 7696 3286 7752
rect 1630 7604 1686 7660
rect 3710 7604 3766 7660
rect 2590 7512 2646 7568
rect 2750 7420 2806 7476
rect 1630 7328 1686 7384
rect 3710 7328 3766 7384
rect 1630 7112 1686 7168
rect 3710 7112 3766 7168
rect 357 7020 413 7076
rect 4983 7020 5039 7076
rect 2430 6928 2486 6984
rect 2910 6928 2966 6984
rect 1790 5822 1846 5878
rect 3550 5822 3606 5878
rect 1630 5730 1686 5786
rect 3710 5730 3766 5786
rect 2430 5638 2486 5694
rect 2910 5546 2966 5602
rect 1630 5454 1686 5510
rect 3710 5454 3766 5510
rect 1630 5330 1686 5386
rect 3710 5330 3766 5386
rect 3550 5238 3606 5294
rect 1790 5146 1846 5202
rect 197 5054 253 5110
rect 1630 5054 1686 5110
rect 3710 5054 3766 5110
rect 5143 5054 5199 5110
rect 37 3796 93 3852
rect 1790 3796 1846 3852
rect 3550 3796 3606 3852
rect 5303 3796 5359 3852
rect 357 3704 413 3760
rect 1950 3704 2006 3760
rect 3390 3704 3446 3760
rect 4983 3704 5039 3760
rect 1630 3612 1686 3668
rect 3710 3612 3766 3668
rect 37 3420 93 3476
rect 5303 3420 5359 3476
rect 1630 3328 1686 3384
rect 3710 3328 3766 3384
rect 1950 3236 2006 3292
rect 3390 3144 3446 3200
rect 1630 3052 1686 3108
rect 3710 3052 3766 3108
rect 1630 1860 1686 1916
rect 3710 1860 3766 1916
rect 3070 1768 3126 1824
rect 2270 1676 2326 1732
rect 1630 1584 1686 1640
rect 3710 1584 3766 1640
rect 1630 392 1686 448
rect 3710 392 3766 448
rect 1950 300 2006 356
rect 3390 208 3446 264
rect 1630 116 1686 172
rect 3710 116 3766 172
rect 37 24 93 80
rect 5303 24 5359 80
<< metal3 >>
rect 340 10176 430 10384
rect 340 10120 357 10176
rect 413 10120 430 10176
rect 180 10084 270 10101
rect 180 10028 197 10084
rect 253 10028 270 10084
rect 180 5110 270 10028
rect 180 5054 197 5110
rect 253 5054 270 5110
rect 180 5037 270 5054
rect 340 8670 430 10120
rect 500 10360 590 10377
rect 500 10304 517 10360
rect 573 10304 590 10360
rect 500 8978 590 10304
rect 500 8922 517 8978
rect 573 8922 590 8978
rect 500 8905 590 8922
rect 660 8886 750 10384
rect 660 8830 677 8886
rect 733 8830 750 8886
rect 660 8813 750 8830
rect 1613 10268 1703 10384
rect 1613 10212 1630 10268
rect 1686 10212 1703 10268
rect 340 8614 357 8670
rect 413 8614 430 8670
rect 340 7076 430 8614
rect 340 7020 357 7076
rect 413 7020 430 7076
rect 20 3852 110 3869
rect 20 3796 37 3852
rect 93 3796 110 3852
rect 20 3476 110 3796
rect 340 3760 430 7020
rect 340 3704 357 3760
rect 413 3704 430 3760
rect 340 3687 430 3704
rect 1613 8762 1703 10212
rect 1613 8706 1630 8762
rect 1686 8706 1703 8762
rect 1613 7660 1703 8706
rect 2093 8486 2183 8503
rect 2093 8430 2110 8486
rect 2166 8430 2183 8486
rect 2093 7752 2183 8430
rect 2093 7696 2110 7752
rect 2166 7696 2183 7752
rect 2093 7679 2183 7696
rect 2413 7844 2503 10384
rect 2413 7788 2430 7844
rect 2486 7788 2503 7844
rect 1613 7604 1630 7660
rect 1686 7604 1703 7660
rect 1613 7384 1703 7604
rect 1613 7328 1630 7384
rect 1686 7328 1703 7384
rect 1613 7168 1703 7328
rect 1613 7112 1630 7168
rect 1686 7112 1703 7168
rect 1613 5786 1703 7112
rect 2413 6984 2503 7788
rect 2573 8578 2663 10384
rect 2573 8522 2590 8578
rect 2646 8522 2663 8578
rect 2573 7568 2663 8522
rect 2573 7512 2590 7568
rect 2646 7512 2663 7568
rect 2573 7403 2663 7512
rect 2733 8578 2823 10384
rect 2733 8522 2750 8578
rect 2806 8522 2823 8578
rect 2733 7476 2823 8522
rect 2733 7420 2750 7476
rect 2806 7420 2823 7476
rect 2733 7403 2823 7420
rect 2893 7844 2983 10384
rect 3693 8762 3783 10384
rect 4646 8886 4736 10384
rect 4806 8978 4896 10377
rect 4806 8922 4823 8978
rect 4879 8922 4896 8978
rect 4806 8905 4896 8922
rect 4646 8830 4663 8886
rect 4719 8830 4736 8886
rect 4646 8813 4736 8830
rect 3693 8706 3710 8762
rect 3766 8706 3783 8762
rect 2893 7788 2910 7844
rect 2966 7788 2983 7844
rect 2413 6928 2430 6984
rect 2486 6928 2503 6984
rect 1613 5730 1630 5786
rect 1686 5730 1703 5786
rect 1613 5510 1703 5730
rect 1613 5454 1630 5510
rect 1686 5454 1703 5510
rect 1613 5386 1703 5454
rect 1613 5330 1630 5386
rect 1686 5330 1703 5386
rect 1613 5110 1703 5330
rect 1613 5054 1630 5110
rect 1686 5054 1703 5110
rect 20 3420 37 3476
rect 93 3420 110 3476
rect 20 80 110 3420
rect 1613 3668 1703 5054
rect 1773 5878 1863 5895
rect 1773 5822 1790 5878
rect 1846 5822 1863 5878
rect 1773 5202 1863 5822
rect 2413 5694 2503 6928
rect 2413 5638 2430 5694
rect 2486 5638 2503 5694
rect 2413 5529 2503 5638
rect 2893 6984 2983 7788
rect 3213 8486 3303 8503
rect 3213 8430 3230 8486
rect 3286 8430 3303 8486
rect 3213 7752 3303 8430
rect 3213 7696 3230 7752
rect 3286 7696 3303 7752
rect 3213 7679 3303 7696
rect 2893 6928 2910 6984
rect 2966 6928 2983 6984
rect 2893 5602 2983 6928
rect 3693 7660 3783 8706
rect 3693 7604 3710 7660
rect 3766 7604 3783 7660
rect 3693 7384 3783 7604
rect 3693 7328 3710 7384
rect 3766 7328 3783 7384
rect 3693 7168 3783 7328
rect 3693 7112 3710 7168
rect 3766 7112 3783 7168
rect 2893 5546 2910 5602
rect 2966 5546 2983 5602
rect 2893 5529 2983 5546
rect 3533 5878 3623 5895
rect 3533 5822 3550 5878
rect 3606 5822 3623 5878
rect 1773 5146 1790 5202
rect 1846 5146 1863 5202
rect 1773 3852 1863 5146
rect 1773 3796 1790 3852
rect 1846 3796 1863 3852
rect 1773 3779 1863 3796
rect 3533 5294 3623 5822
rect 3533 5238 3550 5294
rect 3606 5238 3623 5294
rect 3533 3852 3623 5238
rect 3533 3796 3550 3852
rect 3606 3796 3623 3852
rect 3533 3779 3623 3796
rect 3693 5786 3783 7112
rect 3693 5730 3710 5786
rect 3766 5730 3783 5786
rect 3693 5510 3783 5730
rect 3693 5454 3710 5510
rect 3766 5454 3783 5510
rect 3693 5386 3783 5454
rect 3693 5330 3710 5386
rect 3766 5330 3783 5386
rect 3693 5110 3783 5330
rect 3693 5054 3710 5110
rect 3766 5054 3783 5110
rect 1613 3612 1630 3668
rect 1686 3612 1703 3668
rect 1613 3384 1703 3612
rect 1613 3328 1630 3384
rect 1686 3328 1703 3384
rect 1613 3108 1703 3328
rect 1613 3052 1630 3108
rect 1686 3052 1703 3108
rect 1613 1916 1703 3052
rect 1613 1860 1630 1916
rect 1686 1860 1703 1916
rect 1613 1640 1703 1860
rect 1613 1584 1630 1640
rect 1686 1584 1703 1640
rect 1613 448 1703 1584
rect 1613 392 1630 448
rect 1686 392 1703 448
rect 1613 172 1703 392
rect 1933 3760 2023 3777
rect 1933 3704 1950 3760
rect 2006 3704 2023 3760
rect 1933 3292 2023 3704
rect 1933 3236 1950 3292
rect 2006 3236 2023 3292
rect 1933 356 2023 3236
rect 3373 3760 3463 3777
rect 3373 3704 3390 3760
rect 3446 3704 3463 3760
rect 3373 3200 3463 3704
rect 3373 3144 3390 3200
rect 3446 3144 3463 3200
rect 1933 300 1950 356
rect 2006 300 2023 356
rect 1933 191 2023 300
rect 2253 1732 2343 1841
rect 2253 1676 2270 1732
rect 2326 1676 2343 1732
rect 1613 116 1630 172
rect 1686 116 1703 172
rect 1613 99 1703 116
rect 20 24 37 80
rect 93 24 110 80
rect 20 7 110 24
rect 2253 0 2343 1676
rect 3053 1824 3143 1841
rect 3053 1768 3070 1824
rect 3126 1768 3143 1824
rect 3053 0 3143 1768
rect 3373 264 3463 3144
rect 3373 208 3390 264
rect 3446 208 3463 264
rect 3373 191 3463 208
rect 3693 3668 3783 5054
rect 4966 8670 5056 10384
rect 4966 8614 4983 8670
rect 5039 8614 5056 8670
rect 4966 7076 5056 8614
rect 4966 7020 4983 7076
rect 5039 7020 5056 7076
rect 4966 3760 5056 7020
rect 5126 10084 5216 10101
rect 5126 10028 5143 10084
rect 5199 10028 5216 10084
rect 5126 5110 5216 10028
rect 5126 5054 5143 5110
rect 5199 5054 5216 5110
rect 5126 5037 5216 5054
rect 4966 3704 4983 3760
rect 5039 3704 5056 3760
rect 4966 3687 5056 3704
rect 5286 3852 5376 3869
rect 5286 3796 5303 3852
rect 5359 3796 5376 3852
rect 3693 3612 3710 3668
rect 3766 3612 3783 3668
rect 3693 3384 3783 3612
rect 3693 3328 3710 3384
rect 3766 3328 3783 3384
rect 3693 3108 3783 3328
rect 3693 3052 3710 3108
rect 3766 3052 3783 3108
rect 3693 1916 3783 3052
rect 3693 1860 3710 1916
rect 3766 1860 3783 1916
rect 3693 1640 3783 1860
rect 3693 1584 3710 1640
rect 3766 1584 3783 1640
rect 3693 448 3783 1584
rect 3693 392 3710 448
rect 3766 392 3783 448
rect 3693 172 3783 392
rect 3693 116 3710 172
rect 3766 116 3783 172
rect 3693 99 3783 116
rect 5286 3476 5376 3796
rect 5286 3420 5303 3476
rect 5359 3420 5376 3476
rect 5286 80 5376 3420
rect 5286 24 5303 80
rect 5359 24 5376 80
rect 5286 7 5376 24
use dtc_clkbuf  Xclkbuf
timestamp 0
transform 1 0 230 0 1 8806
box 0 12 1908 1566
use dtc_ctrlpair  Xctrlpair
timestamp 0
transform 1 0 0 0 1 3520
box 33 20 5363 1870
use dtc_inpair  Xinpair
timestamp 0
transform 1 0 227 0 1 0
box 0 12 4942 3488
use dtc_latch  Xlatch
timestamp 0
transform 1 0 374 0 1 5430
box 0 20 4648 1842
use dtc_outsr  Xoutsr
timestamp 0
transform 1 0 256 0 1 7304
box 40 20 4844 1470
<< labels >>
rlabel metal3 340 10294 430 10384 1 VDD
port 1 n
rlabel metal3 660 10294 750 10384 1 CLK
port 3 n
rlabel metal3 1613 10294 1703 10384 1 VSS
port 2 n
rlabel metal3 2253 0 2343 90 5 INP
port 4 s
rlabel metal3 2413 10294 2503 10384 1 OUTP
port 6 n
rlabel metal3 2573 10294 2663 10384 1 Q
port 8 n
rlabel metal3 2733 10294 2823 10384 1 QB
port 9 n
rlabel metal3 2893 10294 2983 10384 1 OUTN
port 7 n
rlabel metal3 3053 0 3143 90 5 INN
port 5 s
<< end >>
