magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -677 13200 5933 13220
rect -1200 11138 5933 13200
rect -1200 8670 6290 11138
rect -1034 6824 6290 8670
rect -357 5669 5613 6824
rect -197 4250 5453 5669
rect -1019 -1248 6275 4250
rect 283 -1253 4973 -1248
rect 923 -1260 4333 -1253
<< metal2 >>
rect 1223 11936 1313 11940
rect 1223 11880 1240 11936
rect 1296 11880 1313 11936
rect 1223 11876 1313 11880
rect 2068 11876 3188 11940
rect 3943 11936 4033 11940
rect 3943 11880 3960 11936
rect 4016 11880 4033 11936
rect 3943 11876 4033 11880
rect 1063 11816 1153 11820
rect 1063 11760 1080 11816
rect 1136 11760 1153 11816
rect 1063 11756 1153 11760
rect 2068 11756 3188 11820
rect 4103 11816 4193 11820
rect 4103 11760 4120 11816
rect 4176 11760 4193 11816
rect 4103 11756 4193 11760
rect 1383 11696 1473 11700
rect 1383 11640 1400 11696
rect 1456 11640 1473 11696
rect 1383 11636 1473 11640
rect 2068 11636 3188 11700
rect 3783 11696 3873 11700
rect 3783 11640 3800 11696
rect 3856 11640 3873 11696
rect 3783 11636 3873 11640
rect 1543 11576 1633 11580
rect 1543 11520 1560 11576
rect 1616 11520 1633 11576
rect 1543 11516 1633 11520
rect 2068 11516 3188 11580
rect 3623 11576 3713 11580
rect 3623 11520 3640 11576
rect 3696 11520 3713 11576
rect 3623 11516 3713 11520
rect 903 11456 993 11460
rect 903 11400 920 11456
rect 976 11400 993 11456
rect 903 11396 993 11400
rect 2068 11396 3188 11460
rect 4263 11456 4353 11460
rect 4263 11400 4280 11456
rect 4336 11400 4353 11456
rect 4263 11396 4353 11400
rect 743 11336 833 11340
rect 743 11280 760 11336
rect 816 11280 833 11336
rect 743 11276 833 11280
rect 2068 11276 3188 11340
rect 4423 11336 4513 11340
rect 4423 11280 4440 11336
rect 4496 11280 4513 11336
rect 4423 11276 4513 11280
rect 583 10230 673 10234
rect 583 10174 600 10230
rect 656 10174 673 10230
rect 583 10170 673 10174
rect 2068 10170 3188 10234
rect 4583 10230 4673 10234
rect 4583 10174 4600 10230
rect 4656 10174 4673 10230
rect 4583 10170 4673 10174
rect 743 10110 833 10114
rect 743 10054 760 10110
rect 816 10054 833 10110
rect 743 10050 833 10054
rect 2068 10050 3188 10114
rect 4423 10110 4513 10114
rect 4423 10054 4440 10110
rect 4496 10054 4513 10110
rect 4423 10050 4513 10054
rect 903 9990 993 9994
rect 903 9934 920 9990
rect 976 9934 993 9990
rect 903 9930 993 9934
rect 2068 9930 3188 9994
rect 4263 9990 4353 9994
rect 4263 9934 4280 9990
rect 4336 9934 4353 9990
rect 4263 9930 4353 9934
rect 1543 9866 1633 9870
rect 1543 9810 1560 9866
rect 1616 9810 1633 9866
rect 1543 9806 1633 9810
rect 3623 9866 3713 9870
rect 3623 9810 3640 9866
rect 3696 9810 3713 9866
rect 3623 9806 3713 9810
rect 1383 9746 1473 9750
rect 1383 9690 1400 9746
rect 1456 9690 1473 9746
rect 1383 9686 1473 9690
rect 3783 9746 3873 9750
rect 3783 9690 3800 9746
rect 3856 9690 3873 9746
rect 3783 9686 3873 9690
rect 2503 9506 2593 9510
rect 2503 9450 2520 9506
rect 2576 9450 2593 9506
rect 2503 9446 2593 9450
rect 2663 9506 2753 9510
rect 2663 9450 2680 9506
rect 2736 9450 2753 9506
rect 2663 9446 2753 9450
rect 2023 9386 2113 9390
rect 2023 9330 2040 9386
rect 2096 9330 2113 9386
rect 2023 9326 2113 9330
rect 3143 9386 3233 9390
rect 3143 9330 3160 9386
rect 3216 9330 3233 9386
rect 3143 9326 3233 9330
rect 2343 8744 2433 8748
rect 2343 8688 2360 8744
rect 2416 8688 2433 8744
rect 2343 8684 2433 8688
rect 2823 8744 2913 8748
rect 2823 8688 2840 8744
rect 2896 8688 2913 8744
rect 2823 8684 2913 8688
rect 2023 8624 2113 8628
rect 2023 8568 2040 8624
rect 2096 8568 2113 8624
rect 2023 8564 2113 8568
rect 3143 8624 3233 8628
rect 3143 8568 3160 8624
rect 3216 8568 3233 8624
rect 3143 8564 3233 8568
rect 1543 8504 1633 8508
rect 1543 8448 1560 8504
rect 1616 8448 1633 8504
rect 1543 8444 1633 8448
rect 3623 8504 3713 8508
rect 3623 8448 3640 8504
rect 3696 8448 3713 8504
rect 3623 8444 3713 8448
rect 2503 8384 2593 8388
rect 2503 8328 2520 8384
rect 2576 8328 2593 8384
rect 2503 8324 2593 8328
rect 2663 8264 2753 8268
rect 2663 8208 2680 8264
rect 2736 8208 2753 8264
rect 2663 8204 2753 8208
rect 1543 8144 1633 8148
rect 1543 8088 1560 8144
rect 1616 8088 1633 8144
rect 1543 8084 1633 8088
rect 3623 8144 3713 8148
rect 3623 8088 3640 8144
rect 3696 8088 3713 8144
rect 3623 8084 3713 8088
rect 1543 8020 1633 8024
rect 1543 7964 1560 8020
rect 1616 7964 1633 8020
rect 1543 7960 1633 7964
rect 3623 8020 3713 8024
rect 3623 7964 3640 8020
rect 3696 7964 3713 8020
rect 3623 7960 3713 7964
rect 1383 7900 1473 7904
rect 1383 7844 1400 7900
rect 1456 7844 1473 7900
rect 1383 7840 1473 7844
rect 3783 7900 3873 7904
rect 3783 7844 3800 7900
rect 3856 7844 3873 7900
rect 3783 7840 3873 7844
rect 1703 7780 1793 7784
rect 1703 7724 1720 7780
rect 1776 7724 1793 7780
rect 1703 7720 1793 7724
rect 2343 7780 2433 7784
rect 2343 7724 2360 7780
rect 2416 7724 2433 7780
rect 2343 7720 2433 7724
rect 2823 7780 2913 7784
rect 2823 7724 2840 7780
rect 2896 7724 2913 7780
rect 2823 7720 2913 7724
rect 3463 7780 3553 7784
rect 3463 7724 3480 7780
rect 3536 7724 3553 7780
rect 3463 7720 3553 7724
rect 1703 7122 1793 7126
rect 1703 7066 1720 7122
rect 1776 7066 1793 7122
rect 1703 7062 1793 7066
rect 3463 7122 3553 7126
rect 3463 7066 3480 7122
rect 3536 7066 3553 7122
rect 3463 7062 3553 7066
rect 903 7002 993 7006
rect 903 6946 920 7002
rect 976 6946 993 7002
rect 903 6942 993 6946
rect 4263 7002 4353 7006
rect 4263 6946 4280 7002
rect 4336 6946 4353 7002
rect 4263 6942 4353 6946
rect 1543 6878 1633 6882
rect 1543 6822 1560 6878
rect 1616 6822 1633 6878
rect 1543 6818 1633 6822
rect 3623 6878 3713 6882
rect 3623 6822 3640 6878
rect 3696 6822 3713 6878
rect 3623 6818 3713 6822
rect 1383 6758 1473 6762
rect 1383 6702 1400 6758
rect 1456 6702 1473 6758
rect 1383 6698 1473 6702
rect 3783 6758 3873 6762
rect 3783 6702 3800 6758
rect 3856 6702 3873 6758
rect 3783 6698 3873 6702
rect 1223 6638 1314 6642
rect 1223 6582 1240 6638
rect 1296 6582 1314 6638
rect 1223 6578 1314 6582
rect 3942 6638 4033 6642
rect 3942 6582 3960 6638
rect 4016 6582 4033 6638
rect 3942 6578 4033 6582
rect 2343 6518 2433 6522
rect 2343 6462 2360 6518
rect 2416 6462 2433 6518
rect 2343 6458 2433 6462
rect 2823 6518 2913 6522
rect 2823 6462 2840 6518
rect 2896 6462 2913 6518
rect 2823 6458 2913 6462
rect 1543 5412 1633 5416
rect 1543 5356 1560 5412
rect 1616 5356 1633 5412
rect 1543 5352 1633 5356
rect 3623 5412 3713 5416
rect 3623 5356 3640 5412
rect 3696 5356 3713 5412
rect 3623 5352 3713 5356
rect 2343 5292 2433 5296
rect 2343 5236 2360 5292
rect 2416 5236 2433 5292
rect 2343 5232 2433 5236
rect 2823 5172 2913 5176
rect 2823 5116 2840 5172
rect 2896 5116 2913 5172
rect 2823 5112 2913 5116
rect 1543 5052 1633 5056
rect 1543 4996 1560 5052
rect 1616 4996 1633 5052
rect 1543 4992 1633 4996
rect 3623 5052 3713 5056
rect 3623 4996 3640 5052
rect 3696 4996 3713 5052
rect 3623 4992 3713 4996
rect 1543 4928 1633 4932
rect 1543 4872 1560 4928
rect 1616 4872 1633 4928
rect 1543 4868 1633 4872
rect 3623 4928 3713 4932
rect 3623 4872 3640 4928
rect 3696 4872 3713 4928
rect 3623 4868 3713 4872
rect 1383 4808 1473 4812
rect 1383 4752 1400 4808
rect 1456 4752 1473 4808
rect 1383 4748 1473 4752
rect 3783 4808 3873 4812
rect 3783 4752 3800 4808
rect 3856 4752 3873 4808
rect 3783 4748 3873 4752
rect 1863 4688 1953 4692
rect 1863 4632 1880 4688
rect 1936 4632 1953 4688
rect 1863 4628 1953 4632
rect 3303 4688 3393 4692
rect 3303 4632 3320 4688
rect 3376 4632 3393 4688
rect 3303 4628 3393 4632
rect 1703 4568 1793 4572
rect 1703 4512 1720 4568
rect 1776 4512 1793 4568
rect 1703 4508 1793 4512
rect 3463 4568 3553 4572
rect 3463 4512 3480 4568
rect 3536 4512 3553 4568
rect 3463 4508 3553 4512
rect 1543 3462 1633 3466
rect 1543 3406 1560 3462
rect 1616 3406 1633 3462
rect 1543 3402 1633 3406
rect 3623 3462 3713 3466
rect 3623 3406 3640 3462
rect 3696 3406 3713 3462
rect 3623 3402 3713 3406
rect 1703 3342 1793 3346
rect 1703 3286 1720 3342
rect 1776 3286 1793 3342
rect 1703 3282 1793 3286
rect 3463 3222 3553 3226
rect 3463 3166 3480 3222
rect 3536 3166 3553 3222
rect 3463 3162 3553 3166
rect 1543 3102 1633 3106
rect 1543 3046 1560 3102
rect 1616 3046 1633 3102
rect 1543 3042 1633 3046
rect 3623 3102 3713 3106
rect 3623 3046 3640 3102
rect 3696 3046 3713 3102
rect 3623 3042 3713 3046
rect 1063 2978 1153 2982
rect 1063 2922 1080 2978
rect 1136 2922 1153 2978
rect 1063 2918 1153 2922
rect 4103 2978 4193 2982
rect 4103 2922 4120 2978
rect 4176 2922 4193 2978
rect 4103 2918 4193 2922
rect 1543 2858 1633 2862
rect 1543 2802 1560 2858
rect 1616 2802 1633 2858
rect 1543 2798 1633 2802
rect 3623 2858 3713 2862
rect 3623 2802 3640 2858
rect 3696 2802 3713 2858
rect 3623 2798 3713 2802
rect 1543 2738 1633 2742
rect 1543 2682 1560 2738
rect 1616 2682 1633 2738
rect 1543 2678 1633 2682
rect 3623 2738 3713 2742
rect 3623 2682 3640 2738
rect 3696 2682 3713 2738
rect 3623 2678 3713 2682
rect 3303 2618 3393 2622
rect 3303 2562 3320 2618
rect 3376 2562 3393 2618
rect 3303 2558 3393 2562
rect 1863 2498 1953 2502
rect 1863 2442 1880 2498
rect 1936 2442 1953 2498
rect 1863 2438 1953 2442
rect 1543 2378 1633 2382
rect 1543 2322 1560 2378
rect 1616 2322 1633 2378
rect 1543 2318 1633 2322
rect 3623 2378 3713 2382
rect 3623 2322 3640 2378
rect 3696 2322 3713 2378
rect 3623 2318 3713 2322
rect 1543 560 1633 564
rect 1543 504 1560 560
rect 1616 504 1633 560
rect 1543 500 1633 504
rect 3623 560 3713 564
rect 3623 504 3640 560
rect 3696 504 3713 560
rect 3623 500 3713 504
rect 2183 440 2273 444
rect 2183 384 2200 440
rect 2256 384 2273 440
rect 2183 380 2273 384
rect 2983 320 3073 324
rect 2983 264 3000 320
rect 3056 264 3073 320
rect 2983 260 3073 264
rect 1543 200 1633 204
rect 1543 144 1560 200
rect 1616 144 1633 200
rect 1543 140 1633 144
rect 3623 200 3713 204
rect 3623 144 3640 200
rect 3696 144 3713 200
rect 3623 140 3713 144
rect 1543 80 1633 84
rect 1543 24 1560 80
rect 1616 24 1633 80
rect 1543 20 1633 24
rect 3623 80 3713 84
rect 3623 24 3640 80
rect 3696 24 3713 80
rect 3623 20 3713 24
<< via2 >>
rect 1240 11880 1296 11936
rect 3960 11880 4016 11936
rect 1080 11760 1136 11816
rect 4120 11760 4176 11816
rect 1400 11640 1456 11696
rect 3800 11640 3856 11696
rect 1560 11520 1616 11576
rect 3640 11520 3696 11576
rect 920 11400 976 11456
rect 4280 11400 4336 11456
rect 760 11280 816 11336
rect 4440 11280 4496 11336
rect 600 10174 656 10230
rect 4600 10174 4656 10230
rect 760 10054 816 10110
rect 4440 10054 4496 10110
rect 920 9934 976 9990
rect 4280 9934 4336 9990
rect 1560 9810 1616 9866
rect 3640 9810 3696 9866
rect 1400 9690 1456 9746
rect 3800 9690 3856 9746
rect 2520 9450 2576 9506
rect 2680 9450 2736 9506
rect 2040 9330 2096 9386
rect 3160 9330 3216 9386
rect 2360 8688 2416 8744
rect 2840 8688 2896 8744
rect 2040 8568 2096 8624
rect 3160 8568 3216 8624
rect 1560 8448 1616 8504
rect 3640 8448 3696 8504
rect 2520 8328 2576 8384
rect 2680 8208 2736 8264
rect 1560 8088 1616 8144
rect 3640 8088 3696 8144
rect 1560 7964 1616 8020
rect 3640 7964 3696 8020
rect 1400 7844 1456 7900
rect 3800 7844 3856 7900
rect 1720 7724 1776 7780
rect 2360 7724 2416 7780
rect 2840 7724 2896 7780
rect 3480 7724 3536 7780
rect 1720 7066 1776 7122
rect 3480 7066 3536 7122
rect 920 6946 976 7002
rect 4280 6946 4336 7002
rect 1560 6822 1616 6878
rect 3640 6822 3696 6878
rect 1400 6702 1456 6758
rect 3800 6702 3856 6758
rect 1240 6582 1296 6638
rect 3960 6582 4016 6638
rect 2360 6462 2416 6518
rect 2840 6462 2896 6518
rect 1560 5356 1616 5412
rect 3640 5356 3696 5412
rect 2360 5236 2416 5292
rect 2840 5116 2896 5172
rect 1560 4996 1616 5052
rect 3640 4996 3696 5052
rect 1560 4872 1616 4928
rect 3640 4872 3696 4928
rect 1400 4752 1456 4808
rect 3800 4752 3856 4808
rect 1880 4632 1936 4688
rect 3320 4632 3376 4688
rect 1720 4512 1776 4568
rect 3480 4512 3536 4568
rect 1560 3406 1616 3462
rect 3640 3406 3696 3462
rect 1720 3286 1776 3342
rect 3480 3166 3536 3222
rect 1560 3046 1616 3102
rect 3640 3046 3696 3102
rect 1080 2922 1136 2978
rect 4120 2922 4176 2978
rect 1560 2802 1616 2858
rect 3640 2802 3696 2858
rect 1560 2682 1616 2738
rect 3640 2682 3696 2738
rect 3320 2562 3376 2618
rect 1880 2442 1936 2498
rect 1560 2322 1616 2378
rect 3640 2322 3696 2378
rect 1560 504 1616 560
rect 3640 504 3696 560
rect 2200 384 2256 440
rect 3000 264 3056 320
rect 1560 144 1616 200
rect 3640 144 3696 200
rect 1560 24 1616 80
rect 3640 24 3696 80
<< metal3 >>
rect 583 10230 673 11960
rect 1223 11936 1313 11953
rect 1223 11880 1240 11936
rect 1296 11880 1313 11936
rect 1063 11816 1153 11833
rect 1063 11760 1080 11816
rect 1136 11760 1153 11816
rect 903 11456 993 11473
rect 903 11400 920 11456
rect 976 11400 993 11456
rect 583 10174 600 10230
rect 656 10174 673 10230
rect 583 10157 673 10174
rect 743 11336 833 11353
rect 743 11280 760 11336
rect 816 11280 833 11336
rect 743 10110 833 11280
rect 743 10054 760 10110
rect 816 10054 833 10110
rect 743 10037 833 10054
rect 903 9990 993 11400
rect 903 9934 920 9990
rect 976 9934 993 9990
rect 903 7002 993 9934
rect 903 6946 920 7002
rect 976 6946 993 7002
rect 903 6929 993 6946
rect 1063 2978 1153 11760
rect 1223 6638 1313 11880
rect 1223 6582 1240 6638
rect 1296 6582 1313 6638
rect 1223 6565 1313 6582
rect 1383 11696 1473 11960
rect 1383 11640 1400 11696
rect 1456 11640 1473 11696
rect 1383 9746 1473 11640
rect 1383 9690 1400 9746
rect 1456 9690 1473 9746
rect 1383 7900 1473 9690
rect 1383 7844 1400 7900
rect 1456 7844 1473 7900
rect 1383 6758 1473 7844
rect 1383 6702 1400 6758
rect 1456 6702 1473 6758
rect 1383 4808 1473 6702
rect 1383 4752 1400 4808
rect 1456 4752 1473 4808
rect 1383 4735 1473 4752
rect 1543 11576 1633 11960
rect 1543 11520 1560 11576
rect 1616 11520 1633 11576
rect 1543 9866 1633 11520
rect 1543 9810 1560 9866
rect 1616 9810 1633 9866
rect 1543 8504 1633 9810
rect 2023 9386 2113 9403
rect 2023 9330 2040 9386
rect 2096 9330 2113 9386
rect 2023 8624 2113 9330
rect 2023 8568 2040 8624
rect 2096 8568 2113 8624
rect 2023 8551 2113 8568
rect 2343 8744 2433 11960
rect 2343 8688 2360 8744
rect 2416 8688 2433 8744
rect 1543 8448 1560 8504
rect 1616 8448 1633 8504
rect 1543 8144 1633 8448
rect 1543 8088 1560 8144
rect 1616 8088 1633 8144
rect 1543 8020 1633 8088
rect 1543 7964 1560 8020
rect 1616 7964 1633 8020
rect 1543 6878 1633 7964
rect 1543 6822 1560 6878
rect 1616 6822 1633 6878
rect 1543 5412 1633 6822
rect 1543 5356 1560 5412
rect 1616 5356 1633 5412
rect 1543 5052 1633 5356
rect 1543 4996 1560 5052
rect 1616 4996 1633 5052
rect 1543 4928 1633 4996
rect 1543 4872 1560 4928
rect 1616 4872 1633 4928
rect 1063 2922 1080 2978
rect 1136 2922 1153 2978
rect 1063 2905 1153 2922
rect 1543 3462 1633 4872
rect 1543 3406 1560 3462
rect 1616 3406 1633 3462
rect 1543 3102 1633 3406
rect 1703 7780 1793 7797
rect 1703 7724 1720 7780
rect 1776 7724 1793 7780
rect 1703 7122 1793 7724
rect 1703 7066 1720 7122
rect 1776 7066 1793 7122
rect 1703 4568 1793 7066
rect 2343 7780 2433 8688
rect 2503 9506 2593 11960
rect 2503 9450 2520 9506
rect 2576 9450 2593 9506
rect 2503 8384 2593 9450
rect 2503 8328 2520 8384
rect 2576 8328 2593 8384
rect 2503 8191 2593 8328
rect 2663 9506 2753 11960
rect 2663 9450 2680 9506
rect 2736 9450 2753 9506
rect 2663 8264 2753 9450
rect 2663 8208 2680 8264
rect 2736 8208 2753 8264
rect 2663 8191 2753 8208
rect 2823 8744 2913 11960
rect 3623 11576 3713 11960
rect 3623 11520 3640 11576
rect 3696 11520 3713 11576
rect 3623 9866 3713 11520
rect 3623 9810 3640 9866
rect 3696 9810 3713 9866
rect 2823 8688 2840 8744
rect 2896 8688 2913 8744
rect 2343 7724 2360 7780
rect 2416 7724 2433 7780
rect 2343 6518 2433 7724
rect 2343 6462 2360 6518
rect 2416 6462 2433 6518
rect 2343 5292 2433 6462
rect 2343 5236 2360 5292
rect 2416 5236 2433 5292
rect 2343 5099 2433 5236
rect 2823 7780 2913 8688
rect 3143 9386 3233 9403
rect 3143 9330 3160 9386
rect 3216 9330 3233 9386
rect 3143 8624 3233 9330
rect 3143 8568 3160 8624
rect 3216 8568 3233 8624
rect 3143 8551 3233 8568
rect 3623 8504 3713 9810
rect 3623 8448 3640 8504
rect 3696 8448 3713 8504
rect 3623 8144 3713 8448
rect 3623 8088 3640 8144
rect 3696 8088 3713 8144
rect 3623 8020 3713 8088
rect 3623 7964 3640 8020
rect 3696 7964 3713 8020
rect 2823 7724 2840 7780
rect 2896 7724 2913 7780
rect 2823 6518 2913 7724
rect 2823 6462 2840 6518
rect 2896 6462 2913 6518
rect 2823 5172 2913 6462
rect 2823 5116 2840 5172
rect 2896 5116 2913 5172
rect 2823 5099 2913 5116
rect 3463 7780 3553 7797
rect 3463 7724 3480 7780
rect 3536 7724 3553 7780
rect 3463 7122 3553 7724
rect 3463 7066 3480 7122
rect 3536 7066 3553 7122
rect 1703 4512 1720 4568
rect 1776 4512 1793 4568
rect 1703 3342 1793 4512
rect 1703 3286 1720 3342
rect 1776 3286 1793 3342
rect 1703 3149 1793 3286
rect 1863 4688 1953 4705
rect 1863 4632 1880 4688
rect 1936 4632 1953 4688
rect 1543 3046 1560 3102
rect 1616 3046 1633 3102
rect 1543 2858 1633 3046
rect 1543 2802 1560 2858
rect 1616 2802 1633 2858
rect 1543 2738 1633 2802
rect 1543 2682 1560 2738
rect 1616 2682 1633 2738
rect 1543 2378 1633 2682
rect 1863 2498 1953 4632
rect 1863 2442 1880 2498
rect 1936 2442 1953 2498
rect 1863 2425 1953 2442
rect 3303 4688 3393 4705
rect 3303 4632 3320 4688
rect 3376 4632 3393 4688
rect 3303 2618 3393 4632
rect 3463 4568 3553 7066
rect 3463 4512 3480 4568
rect 3536 4512 3553 4568
rect 3463 3222 3553 4512
rect 3463 3166 3480 3222
rect 3536 3166 3553 3222
rect 3463 3149 3553 3166
rect 3623 6878 3713 7964
rect 3623 6822 3640 6878
rect 3696 6822 3713 6878
rect 3623 5412 3713 6822
rect 3623 5356 3640 5412
rect 3696 5356 3713 5412
rect 3623 5052 3713 5356
rect 3623 4996 3640 5052
rect 3696 4996 3713 5052
rect 3623 4928 3713 4996
rect 3623 4872 3640 4928
rect 3696 4872 3713 4928
rect 3623 3462 3713 4872
rect 3783 11696 3873 11960
rect 3783 11640 3800 11696
rect 3856 11640 3873 11696
rect 3783 9746 3873 11640
rect 3783 9690 3800 9746
rect 3856 9690 3873 9746
rect 3783 7900 3873 9690
rect 3783 7844 3800 7900
rect 3856 7844 3873 7900
rect 3783 6758 3873 7844
rect 3783 6702 3800 6758
rect 3856 6702 3873 6758
rect 3783 4808 3873 6702
rect 3943 11936 4033 11953
rect 3943 11880 3960 11936
rect 4016 11880 4033 11936
rect 3943 6638 4033 11880
rect 3943 6582 3960 6638
rect 4016 6582 4033 6638
rect 3943 6565 4033 6582
rect 4103 11816 4193 11833
rect 4103 11760 4120 11816
rect 4176 11760 4193 11816
rect 3783 4752 3800 4808
rect 3856 4752 3873 4808
rect 3783 4735 3873 4752
rect 3623 3406 3640 3462
rect 3696 3406 3713 3462
rect 3303 2562 3320 2618
rect 3376 2562 3393 2618
rect 3303 2425 3393 2562
rect 3623 3102 3713 3406
rect 3623 3046 3640 3102
rect 3696 3046 3713 3102
rect 3623 2858 3713 3046
rect 4103 2978 4193 11760
rect 4263 11456 4353 11473
rect 4263 11400 4280 11456
rect 4336 11400 4353 11456
rect 4263 9990 4353 11400
rect 4423 11336 4513 11353
rect 4423 11280 4440 11336
rect 4496 11280 4513 11336
rect 4423 10110 4513 11280
rect 4583 10230 4673 11960
rect 4583 10174 4600 10230
rect 4656 10174 4673 10230
rect 4583 10157 4673 10174
rect 4423 10054 4440 10110
rect 4496 10054 4513 10110
rect 4423 10037 4513 10054
rect 4263 9934 4280 9990
rect 4336 9934 4353 9990
rect 4263 7002 4353 9934
rect 4263 6946 4280 7002
rect 4336 6946 4353 7002
rect 4263 6929 4353 6946
rect 4103 2922 4120 2978
rect 4176 2922 4193 2978
rect 4103 2905 4193 2922
rect 3623 2802 3640 2858
rect 3696 2802 3713 2858
rect 3623 2738 3713 2802
rect 3623 2682 3640 2738
rect 3696 2682 3713 2738
rect 1543 2322 1560 2378
rect 1616 2322 1633 2378
rect 1543 560 1633 2322
rect 1543 504 1560 560
rect 1616 504 1633 560
rect 1543 200 1633 504
rect 3623 2378 3713 2682
rect 3623 2322 3640 2378
rect 3696 2322 3713 2378
rect 3623 560 3713 2322
rect 3623 504 3640 560
rect 3696 504 3713 560
rect 1543 144 1560 200
rect 1616 144 1633 200
rect 1543 80 1633 144
rect 1543 24 1560 80
rect 1616 24 1633 80
rect 1543 7 1633 24
rect 2183 440 2273 457
rect 2183 384 2200 440
rect 2256 384 2273 440
rect 2183 0 2273 384
rect 2983 320 3073 457
rect 2983 264 3000 320
rect 3056 264 3073 320
rect 2983 0 3073 264
rect 3623 200 3713 504
rect 3623 144 3640 200
rect 3696 144 3713 200
rect 3623 80 3713 144
rect 3623 24 3640 80
rect 3696 24 3713 80
rect 3623 7 3713 24
use dtc_clkbuf  Xclkbuf
timestamp 0
transform 1 0 0 0 1 9910
box 60 20 2068 2030
use dtc_ctrlpair  Xctrlpair
timestamp 0
transform 1 0 1314 0 1 3022
box 82 20 2546 1918
use dtc_inpair  Xinpair
timestamp 0
transform 1 0 121 0 1 0
box 120 12 4894 2990
use dtc_latch  Xlatch
timestamp 0
transform 1 0 1314 0 1 4972
box 0 20 2628 1918
use dtc_outsr  Xoutsr
timestamp 0
transform 1 0 26 0 1 8064
box 200 20 5004 1814
use dtc_reset  Xreset
timestamp 0
transform 1 0 728 0 1 6922
box 188 12 3612 1110
use dtc_tails  Xtails
timestamp 0
transform 1 0 3188 0 1 9910
box 0 12 1472 2038
<< labels >>
rlabel metal3 583 11870 673 11960 1 CLK
port 3 n
rlabel metal3 1383 11870 1473 11960 1 VDD
port 1 n
rlabel metal3 1543 11870 1633 11960 1 VSS
port 2 n
rlabel metal3 2183 0 2273 90 5 INP
port 4 s
rlabel metal3 2343 11870 2433 11960 1 OUTP
port 6 n
rlabel metal3 2503 11870 2593 11960 1 Q
port 8 n
rlabel metal3 2663 11870 2753 11960 1 QB
port 9 n
rlabel metal3 2823 11870 2913 11960 1 OUTN
port 7 n
rlabel metal3 2983 0 3073 90 5 INN
port 5 s
<< end >>
