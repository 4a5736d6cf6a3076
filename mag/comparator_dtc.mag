magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -920 12868 5856 12880
rect -1200 12781 5856 12868
rect -1200 11270 6016 12781
rect -1200 8794 6130 11270
rect -1194 7300 6130 8794
rect -1174 5181 6110 7300
rect -1240 -1253 6176 5181
rect 763 -1260 4173 -1253
<< nwell >>
rect 1612 6408 3324 7088
<< metal2 >>
rect 500 11596 590 11600
rect 500 11540 517 11596
rect 573 11540 590 11596
rect 500 11536 590 11540
rect 180 11504 270 11508
rect 180 11448 197 11504
rect 253 11448 270 11504
rect 180 11444 270 11448
rect 1383 11412 1473 11416
rect 1383 11356 1400 11412
rect 1456 11356 1473 11412
rect 1383 11352 1473 11356
rect 340 11320 430 11324
rect 340 11264 357 11320
rect 413 11264 430 11320
rect 340 11260 430 11264
rect 660 10214 750 10218
rect 660 10158 677 10214
rect 733 10158 750 10214
rect 660 10154 750 10158
rect 1908 10214 4620 10218
rect 1908 10158 4203 10214
rect 4259 10158 4620 10214
rect 1908 10154 4620 10158
rect 500 10122 590 10126
rect 500 10066 517 10122
rect 573 10066 590 10122
rect 500 10062 590 10066
rect 1383 9998 1473 10002
rect 1383 9942 1400 9998
rect 1456 9942 1473 9998
rect 1383 9938 1473 9942
rect 3463 9998 3553 10002
rect 3463 9942 3480 9998
rect 3536 9942 3553 9998
rect 3463 9938 3553 9942
rect 340 9906 430 9910
rect 340 9850 357 9906
rect 413 9850 430 9906
rect 340 9846 430 9850
rect 4506 9906 4596 9910
rect 4506 9850 4523 9906
rect 4579 9850 4596 9906
rect 4506 9846 4596 9850
rect 2343 9814 2433 9818
rect 2343 9758 2360 9814
rect 2416 9758 2433 9814
rect 2343 9754 2433 9758
rect 2503 9814 2593 9818
rect 2503 9758 2520 9814
rect 2576 9758 2593 9814
rect 2503 9754 2593 9758
rect 1863 9722 1953 9726
rect 1863 9666 1880 9722
rect 1936 9666 1953 9722
rect 1863 9662 1953 9666
rect 2983 9722 3073 9726
rect 2983 9666 3000 9722
rect 3056 9666 3073 9722
rect 2983 9662 3073 9666
rect 2183 9080 2273 9084
rect 2183 9024 2200 9080
rect 2256 9024 2273 9080
rect 2183 9020 2273 9024
rect 2663 9080 2753 9084
rect 2663 9024 2680 9080
rect 2736 9024 2753 9080
rect 2663 9020 2753 9024
rect 1863 8988 1953 8992
rect 1863 8932 1880 8988
rect 1936 8932 1953 8988
rect 1863 8928 1953 8932
rect 2983 8988 3073 8992
rect 2983 8932 3000 8988
rect 3056 8932 3073 8988
rect 2983 8928 3073 8932
rect 1383 8896 1473 8900
rect 1383 8840 1400 8896
rect 1456 8840 1473 8896
rect 1383 8836 1473 8840
rect 3463 8896 3553 8900
rect 3463 8840 3480 8896
rect 3536 8840 3553 8896
rect 3463 8836 3553 8840
rect 2343 8804 2433 8808
rect 2343 8748 2360 8804
rect 2416 8748 2433 8804
rect 2343 8744 2433 8748
rect 2503 8712 2593 8716
rect 2503 8656 2520 8712
rect 2576 8656 2593 8712
rect 2503 8652 2593 8656
rect 1383 8620 1473 8624
rect 1383 8564 1400 8620
rect 1456 8564 1473 8620
rect 1383 8560 1473 8564
rect 3463 8620 3553 8624
rect 3463 8564 3480 8620
rect 3536 8564 3553 8620
rect 3463 8560 3553 8564
rect 340 8404 430 8408
rect 340 8348 357 8404
rect 413 8348 430 8404
rect 340 8344 430 8348
rect 4506 8404 4596 8408
rect 4506 8348 4523 8404
rect 4579 8348 4596 8404
rect 4506 8344 4596 8348
rect 1383 8312 1473 8316
rect 1383 8256 1400 8312
rect 1456 8256 1473 8312
rect 1383 8252 1473 8256
rect 3463 8312 3553 8316
rect 3463 8256 3480 8312
rect 3536 8256 3553 8312
rect 3463 8252 3553 8256
rect 2183 8220 2273 8224
rect 2183 8164 2200 8220
rect 2256 8164 2273 8220
rect 2183 8160 2273 8164
rect 2663 8220 2753 8224
rect 2663 8164 2680 8220
rect 2736 8164 2753 8220
rect 2663 8160 2753 8164
rect 1543 7114 1633 7118
rect 1543 7058 1560 7114
rect 1616 7058 1633 7114
rect 1543 7054 1633 7058
rect 3303 7114 3393 7118
rect 3303 7058 3320 7114
rect 3376 7058 3393 7114
rect 3303 7054 3393 7058
rect 1383 7022 1473 7026
rect 1383 6966 1400 7022
rect 1456 6966 1473 7022
rect 1383 6962 1473 6966
rect 3463 7022 3553 7026
rect 3463 6966 3480 7022
rect 3536 6966 3553 7022
rect 3463 6962 3553 6966
rect 2183 6930 2273 6934
rect 2183 6874 2200 6930
rect 2256 6874 2273 6930
rect 2183 6870 2273 6874
rect 2663 6838 2753 6842
rect 2663 6782 2680 6838
rect 2736 6782 2753 6838
rect 2663 6778 2753 6782
rect 1383 6746 1473 6750
rect 1383 6690 1400 6746
rect 1456 6690 1473 6746
rect 1383 6686 1473 6690
rect 3463 6746 3553 6750
rect 3463 6690 3480 6746
rect 3536 6690 3553 6746
rect 3463 6686 3553 6690
rect 500 6654 590 6658
rect 500 6598 517 6654
rect 573 6598 590 6654
rect 500 6594 590 6598
rect 4346 6654 4436 6658
rect 4346 6598 4363 6654
rect 4419 6598 4436 6654
rect 4346 6594 4436 6598
rect 180 6530 270 6534
rect 180 6474 197 6530
rect 253 6474 270 6530
rect 180 6470 270 6474
rect 4666 6530 4756 6534
rect 4666 6474 4683 6530
rect 4739 6474 4756 6530
rect 4666 6470 4756 6474
rect 1383 6438 1473 6442
rect 1383 6382 1400 6438
rect 1456 6382 1473 6438
rect 1383 6378 1473 6382
rect 3463 6438 3553 6442
rect 3463 6382 3480 6438
rect 3536 6382 3553 6438
rect 3463 6378 3553 6382
rect 3303 6346 3393 6350
rect 3303 6290 3320 6346
rect 3376 6290 3393 6346
rect 3303 6286 3393 6290
rect 1543 6254 1633 6258
rect 1543 6198 1560 6254
rect 1616 6198 1633 6254
rect 1543 6194 1633 6198
rect 1383 6162 1473 6166
rect 1383 6106 1400 6162
rect 1456 6106 1473 6162
rect 1383 6102 1473 6106
rect 3463 6162 3553 6166
rect 3463 6106 3480 6162
rect 3536 6106 3553 6162
rect 3463 6102 3553 6106
rect 20 3904 110 3908
rect 20 3848 37 3904
rect 93 3848 110 3904
rect 20 3844 110 3848
rect 1543 3904 1633 3908
rect 1543 3848 1560 3904
rect 1616 3848 1633 3904
rect 1543 3844 1633 3848
rect 3303 3904 3393 3908
rect 3303 3848 3320 3904
rect 3376 3848 3393 3904
rect 3303 3844 3393 3848
rect 4826 3904 4916 3908
rect 4826 3848 4843 3904
rect 4899 3848 4916 3904
rect 4826 3844 4916 3848
rect 340 3812 430 3816
rect 340 3756 357 3812
rect 413 3756 430 3812
rect 340 3752 430 3756
rect 1703 3812 1793 3816
rect 1703 3756 1720 3812
rect 1776 3756 1793 3812
rect 1703 3752 1793 3756
rect 3143 3812 3233 3816
rect 3143 3756 3160 3812
rect 3216 3756 3233 3812
rect 3143 3752 3233 3756
rect 4506 3812 4596 3816
rect 4506 3756 4523 3812
rect 4579 3756 4596 3812
rect 4506 3752 4596 3756
rect 1383 3720 1473 3724
rect 1383 3664 1400 3720
rect 1456 3664 1473 3720
rect 1383 3660 1473 3664
rect 3463 3720 3553 3724
rect 3463 3664 3480 3720
rect 3536 3664 3553 3720
rect 3463 3660 3553 3664
rect 20 3528 313 3532
rect 20 3472 37 3528
rect 93 3472 313 3528
rect 20 3468 313 3472
rect 4623 3528 4916 3532
rect 4623 3472 4843 3528
rect 4899 3472 4916 3528
rect 4623 3468 4916 3472
rect 1383 3436 1473 3440
rect 1383 3380 1400 3436
rect 1456 3380 1473 3436
rect 1383 3376 1473 3380
rect 3463 3436 3553 3440
rect 3463 3380 3480 3436
rect 3536 3380 3553 3436
rect 3463 3376 3553 3380
rect 1703 3344 1793 3348
rect 1703 3288 1720 3344
rect 1776 3288 1793 3344
rect 1703 3284 1793 3288
rect 3143 3252 3233 3256
rect 3143 3196 3160 3252
rect 3216 3196 3233 3252
rect 3143 3192 3233 3196
rect 1383 3160 1473 3164
rect 1383 3104 1400 3160
rect 1456 3104 1473 3160
rect 1383 3100 1473 3104
rect 3463 3160 3553 3164
rect 3463 3104 3480 3160
rect 3536 3104 3553 3160
rect 3463 3100 3553 3104
rect 1383 1942 1473 1946
rect 1383 1886 1400 1942
rect 1456 1886 1473 1942
rect 1383 1882 1473 1886
rect 3463 1942 3553 1946
rect 3463 1886 3480 1942
rect 3536 1886 3553 1942
rect 3463 1882 3553 1886
rect 2823 1850 2913 1854
rect 2823 1794 2840 1850
rect 2896 1794 2913 1850
rect 2823 1790 2913 1794
rect 2023 1758 2113 1762
rect 2023 1702 2040 1758
rect 2096 1702 2113 1758
rect 2023 1698 2113 1702
rect 1383 1666 1473 1670
rect 1383 1610 1400 1666
rect 1456 1610 1473 1666
rect 1383 1606 1473 1610
rect 3463 1666 3553 1670
rect 3463 1610 3480 1666
rect 3536 1610 3553 1666
rect 3463 1606 3553 1610
rect 1383 448 1473 452
rect 1383 392 1400 448
rect 1456 392 1473 448
rect 1383 388 1473 392
rect 3463 448 3553 452
rect 3463 392 3480 448
rect 3536 392 3553 448
rect 3463 388 3553 392
rect 1703 356 1793 360
rect 1703 300 1720 356
rect 1776 300 1793 356
rect 1703 296 1793 300
rect 3143 264 3233 268
rect 3143 208 3160 264
rect 3216 208 3233 264
rect 3143 204 3233 208
rect 1383 172 1473 176
rect 1383 116 1400 172
rect 1456 116 1473 172
rect 1383 112 1473 116
rect 3463 172 3553 176
rect 3463 116 3480 172
rect 3536 116 3553 172
rect 3463 112 3553 116
rect 20 80 313 84
rect 20 24 37 80
rect 93 24 313 80
rect 20 20 313 24
rect 4623 80 4916 84
rect 4623 24 4843 80
rect 4899 24 4916 80
rect 4623 20 4916 24
<< via2 >>
rect 517 11540 573 11596
rect 197 11448 253 11504
rect 1400 11356 1456 11412
rect 357 11264 413 11320
rect 677 10158 733 10214
rect 4203 10158 4259 10214
rect 517 10066 573 10122
rect 1400 9942 1456 9998
rect 3480 9942 3536 9998
rect 357 9850 413 9906
rect 4523 9850 4579 9906
rect 2360 9758 2416 9814
rect 2520 9758 2576 9814
rect 1880 9666 1936 9722
rect 3000 9666 3056 9722
rect 2200 9024 2256 9080
rect 2680 9024 2736 9080
rect 1880 8932 1936 8988
rect 3000 8932 3056 8988
rect 1400 8840 1456 8896
rect 3480 8840 3536 8896
rect 2360 8748 2416 8804
rect 2520 8656 2576 8712
rect 1400 8564 1456 8620
rect 3480 8564 3536 8620
rect 357 8348 413 8404
rect 4523 8348 4579 8404
rect 1400 8256 1456 8312
rect 3480 8256 3536 8312
rect 2200 8164 2256 8220
rect 2680 8164 2736 8220
rect 1560 7058 1616 7114
rect 3320 7058 3376 7114
rect 1400 6966 1456 7022
rect 3480 6966 3536 7022
rect 2200 6874 2256 6930
rect 2680 6782 2736 6838
rect 1400 6690 1456 6746
rect 3480 6690 3536 6746
rect 517 6598 573 6654
rect 4363 6598 4419 6654
rect 197 6474 253 6530
rect 4683 6474 4739 6530
rect 1400 6382 1456 6438
rect 3480 6382 3536 6438
rect 3320 6290 3376 6346
rect 1560 6198 1616 6254
rect 1400 6106 1456 6162
rect 3480 6106 3536 6162
rect 37 3848 93 3904
rect 1560 3848 1616 3904
rect 3320 3848 3376 3904
rect 4843 3848 4899 3904
rect 357 3756 413 3812
rect 1720 3756 1776 3812
rect 3160 3756 3216 3812
rect 4523 3756 4579 3812
rect 1400 3664 1456 3720
rect 3480 3664 3536 3720
rect 37 3472 93 3528
rect 4843 3472 4899 3528
rect 1400 3380 1456 3436
rect 3480 3380 3536 3436
rect 1720 3288 1776 3344
rect 3160 3196 3216 3252
rect 1400 3104 1456 3160
rect 3480 3104 3536 3160
rect 1400 1886 1456 1942
rect 3480 1886 3536 1942
rect 2840 1794 2896 1850
rect 2040 1702 2096 1758
rect 1400 1610 1456 1666
rect 3480 1610 3536 1666
rect 1400 392 1456 448
rect 3480 392 3536 448
rect 1720 300 1776 356
rect 3160 208 3216 264
rect 1400 116 1456 172
rect 3480 116 3536 172
rect 37 24 93 80
rect 4843 24 4899 80
<< metal3 >>
rect 180 11504 270 11521
rect 180 11448 197 11504
rect 253 11448 270 11504
rect 180 6530 270 11448
rect 180 6474 197 6530
rect 253 6474 270 6530
rect 180 6457 270 6474
rect 340 11320 430 11620
rect 340 11264 357 11320
rect 413 11264 430 11320
rect 340 9906 430 11264
rect 340 9850 357 9906
rect 413 9850 430 9906
rect 340 8404 430 9850
rect 340 8348 357 8404
rect 413 8348 430 8404
rect 20 3904 110 3921
rect 20 3848 37 3904
rect 93 3848 110 3904
rect 20 3528 110 3848
rect 340 3812 430 8348
rect 500 11596 590 11613
rect 500 11540 517 11596
rect 573 11540 590 11596
rect 500 10122 590 11540
rect 660 10214 750 11620
rect 660 10158 677 10214
rect 733 10158 750 10214
rect 660 10141 750 10158
rect 1383 11412 1473 11620
rect 1383 11356 1400 11412
rect 1456 11356 1473 11412
rect 500 10066 517 10122
rect 573 10066 590 10122
rect 500 6654 590 10066
rect 500 6598 517 6654
rect 573 6598 590 6654
rect 500 6581 590 6598
rect 1383 9998 1473 11356
rect 1383 9942 1400 9998
rect 1456 9942 1473 9998
rect 1383 8896 1473 9942
rect 1863 9722 1953 9739
rect 1863 9666 1880 9722
rect 1936 9666 1953 9722
rect 1863 8988 1953 9666
rect 1863 8932 1880 8988
rect 1936 8932 1953 8988
rect 1863 8915 1953 8932
rect 2183 9080 2273 11620
rect 2183 9024 2200 9080
rect 2256 9024 2273 9080
rect 1383 8840 1400 8896
rect 1456 8840 1473 8896
rect 1383 8620 1473 8840
rect 1383 8564 1400 8620
rect 1456 8564 1473 8620
rect 1383 8312 1473 8564
rect 1383 8256 1400 8312
rect 1456 8256 1473 8312
rect 1383 7022 1473 8256
rect 2183 8220 2273 9024
rect 2343 9814 2433 11620
rect 2343 9758 2360 9814
rect 2416 9758 2433 9814
rect 2343 8804 2433 9758
rect 2343 8748 2360 8804
rect 2416 8748 2433 8804
rect 2343 8639 2433 8748
rect 2503 9814 2593 11620
rect 2503 9758 2520 9814
rect 2576 9758 2593 9814
rect 2503 8712 2593 9758
rect 2503 8656 2520 8712
rect 2576 8656 2593 8712
rect 2503 8639 2593 8656
rect 2663 9080 2753 11620
rect 3463 9998 3553 11620
rect 4186 10214 4276 11620
rect 4186 10158 4203 10214
rect 4259 10158 4276 10214
rect 4186 10141 4276 10158
rect 3463 9942 3480 9998
rect 3536 9942 3553 9998
rect 2663 9024 2680 9080
rect 2736 9024 2753 9080
rect 2183 8164 2200 8220
rect 2256 8164 2273 8220
rect 1383 6966 1400 7022
rect 1456 6966 1473 7022
rect 1383 6746 1473 6966
rect 1383 6690 1400 6746
rect 1456 6690 1473 6746
rect 340 3756 357 3812
rect 413 3756 430 3812
rect 340 3739 430 3756
rect 1383 6438 1473 6690
rect 1383 6382 1400 6438
rect 1456 6382 1473 6438
rect 1383 6162 1473 6382
rect 1383 6106 1400 6162
rect 1456 6106 1473 6162
rect 20 3472 37 3528
rect 93 3472 110 3528
rect 20 80 110 3472
rect 1383 3720 1473 6106
rect 1543 7114 1633 7131
rect 1543 7058 1560 7114
rect 1616 7058 1633 7114
rect 1543 6254 1633 7058
rect 2183 6930 2273 8164
rect 2183 6874 2200 6930
rect 2256 6874 2273 6930
rect 2183 6765 2273 6874
rect 2663 8220 2753 9024
rect 2983 9722 3073 9739
rect 2983 9666 3000 9722
rect 3056 9666 3073 9722
rect 2983 8988 3073 9666
rect 2983 8932 3000 8988
rect 3056 8932 3073 8988
rect 2983 8915 3073 8932
rect 2663 8164 2680 8220
rect 2736 8164 2753 8220
rect 2663 6838 2753 8164
rect 3463 8896 3553 9942
rect 3463 8840 3480 8896
rect 3536 8840 3553 8896
rect 3463 8620 3553 8840
rect 3463 8564 3480 8620
rect 3536 8564 3553 8620
rect 3463 8312 3553 8564
rect 3463 8256 3480 8312
rect 3536 8256 3553 8312
rect 2663 6782 2680 6838
rect 2736 6782 2753 6838
rect 2663 6765 2753 6782
rect 3303 7114 3393 7131
rect 3303 7058 3320 7114
rect 3376 7058 3393 7114
rect 1543 6198 1560 6254
rect 1616 6198 1633 6254
rect 1543 3904 1633 6198
rect 1543 3848 1560 3904
rect 1616 3848 1633 3904
rect 1543 3831 1633 3848
rect 3303 6346 3393 7058
rect 3303 6290 3320 6346
rect 3376 6290 3393 6346
rect 3303 3904 3393 6290
rect 3303 3848 3320 3904
rect 3376 3848 3393 3904
rect 3303 3831 3393 3848
rect 3463 7022 3553 8256
rect 3463 6966 3480 7022
rect 3536 6966 3553 7022
rect 3463 6746 3553 6966
rect 3463 6690 3480 6746
rect 3536 6690 3553 6746
rect 3463 6438 3553 6690
rect 4346 6654 4436 11613
rect 4346 6598 4363 6654
rect 4419 6598 4436 6654
rect 4346 6581 4436 6598
rect 4506 9906 4596 11620
rect 4506 9850 4523 9906
rect 4579 9850 4596 9906
rect 4506 8404 4596 9850
rect 4506 8348 4523 8404
rect 4579 8348 4596 8404
rect 3463 6382 3480 6438
rect 3536 6382 3553 6438
rect 3463 6162 3553 6382
rect 3463 6106 3480 6162
rect 3536 6106 3553 6162
rect 1383 3664 1400 3720
rect 1456 3664 1473 3720
rect 1383 3436 1473 3664
rect 1383 3380 1400 3436
rect 1456 3380 1473 3436
rect 1383 3160 1473 3380
rect 1383 3104 1400 3160
rect 1456 3104 1473 3160
rect 1383 1942 1473 3104
rect 1383 1886 1400 1942
rect 1456 1886 1473 1942
rect 1383 1666 1473 1886
rect 1383 1610 1400 1666
rect 1456 1610 1473 1666
rect 1383 448 1473 1610
rect 1383 392 1400 448
rect 1456 392 1473 448
rect 1383 172 1473 392
rect 1703 3812 1793 3829
rect 1703 3756 1720 3812
rect 1776 3756 1793 3812
rect 1703 3344 1793 3756
rect 1703 3288 1720 3344
rect 1776 3288 1793 3344
rect 1703 356 1793 3288
rect 3143 3812 3233 3829
rect 3143 3756 3160 3812
rect 3216 3756 3233 3812
rect 3143 3252 3233 3756
rect 3143 3196 3160 3252
rect 3216 3196 3233 3252
rect 1703 300 1720 356
rect 1776 300 1793 356
rect 1703 191 1793 300
rect 2023 1758 2113 1867
rect 2023 1702 2040 1758
rect 2096 1702 2113 1758
rect 1383 116 1400 172
rect 1456 116 1473 172
rect 1383 99 1473 116
rect 20 24 37 80
rect 93 24 110 80
rect 20 7 110 24
rect 2023 0 2113 1702
rect 2823 1850 2913 1867
rect 2823 1794 2840 1850
rect 2896 1794 2913 1850
rect 2823 0 2913 1794
rect 3143 264 3233 3196
rect 3143 208 3160 264
rect 3216 208 3233 264
rect 3143 191 3233 208
rect 3463 3720 3553 6106
rect 4506 3812 4596 8348
rect 4666 6530 4756 11521
rect 4666 6474 4683 6530
rect 4739 6474 4756 6530
rect 4666 6457 4756 6474
rect 4506 3756 4523 3812
rect 4579 3756 4596 3812
rect 4506 3739 4596 3756
rect 4826 3904 4916 3921
rect 4826 3848 4843 3904
rect 4899 3848 4916 3904
rect 3463 3664 3480 3720
rect 3536 3664 3553 3720
rect 3463 3436 3553 3664
rect 3463 3380 3480 3436
rect 3536 3380 3553 3436
rect 3463 3160 3553 3380
rect 3463 3104 3480 3160
rect 3536 3104 3553 3160
rect 3463 1942 3553 3104
rect 3463 1886 3480 1942
rect 3536 1886 3553 1942
rect 3463 1666 3553 1886
rect 3463 1610 3480 1666
rect 3536 1610 3553 1666
rect 3463 448 3553 1610
rect 3463 392 3480 448
rect 3536 392 3553 448
rect 3463 172 3553 392
rect 3463 116 3480 172
rect 3536 116 3553 172
rect 3463 99 3553 116
rect 4826 3528 4916 3848
rect 4826 3472 4843 3528
rect 4899 3472 4916 3528
rect 4826 80 4916 3472
rect 4826 24 4843 80
rect 4899 24 4916 80
rect 4826 7 4916 24
use dtc_clkbuf  Xclkbuf
timestamp 0
transform 1 0 0 0 1 10042
box 60 12 1908 1566
use dtc_ctrlpair  Xctrlpair
timestamp 0
transform 1 0 86 0 1 3572
box 0 20 4764 2970
use dtc_inpair  Xinpair
timestamp 0
transform 1 0 313 0 1 0
box 0 12 4310 3540
use dtc_latch  Xlatch
timestamp 0
transform 1 0 144 0 1 6574
box 60 12 4588 1934
use dtc_outsr  Xoutsr
timestamp 0
transform 1 0 26 0 1 8540
box 40 20 4844 1470
<< labels >>
rlabel metal3 340 11530 430 11620 1 VDD
port 1 n
rlabel metal3 660 11530 750 11620 1 CLK
port 3 n
rlabel metal3 1383 11530 1473 11620 1 VSS
port 2 n
rlabel metal3 2023 0 2113 90 5 INP
port 4 s
rlabel metal3 2183 11530 2273 11620 1 OUTP
port 6 n
rlabel metal3 2343 11530 2433 11620 1 Q
port 8 n
rlabel metal3 2503 11530 2593 11620 1 QB
port 9 n
rlabel metal3 2663 11530 2753 11620 1 OUTN
port 7 n
rlabel metal3 2823 0 2913 90 5 INN
port 5 s
<< end >>
