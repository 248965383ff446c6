magic
tech sky130A
magscale 1 2
timestamp 1797422383
<< checkpaint >>
rect -1260 -1260 101255 106746
rect 107415 38971 131775 66515
<< metal3 >>
rect 86323 101280 103795 101288
rect 86323 101216 103663 101280
rect 103727 101216 103795 101280
rect 86323 101208 103795 101216
rect 99848 100380 101395 100388
rect 99848 100316 100643 100380
rect 100707 100316 100803 100380
rect 100867 100316 100963 100380
rect 101027 100316 101123 100380
rect 101187 100316 101283 100380
rect 101347 100316 101395 100380
rect 99848 100308 101395 100316
rect 88521 99660 104395 99668
rect 88521 99596 104263 99660
rect 104327 99596 104395 99660
rect 88521 99588 104395 99596
rect 46111 99480 107275 99488
rect 46111 99416 107203 99480
rect 107267 99416 107275 99480
rect 46111 99408 107275 99416
rect 98698 96780 107275 96788
rect 98698 96716 107203 96780
rect 107267 96716 107275 96780
rect 98698 96708 107275 96716
rect 90163 96600 104395 96608
rect 90163 96536 104263 96600
rect 104327 96536 104395 96600
rect 90163 96528 104395 96536
rect 93328 94080 102595 94088
rect 93328 94016 101843 94080
rect 101907 94016 102003 94080
rect 102067 94016 102163 94080
rect 102227 94016 102323 94080
rect 102387 94016 102483 94080
rect 102547 94016 102595 94080
rect 93328 94008 102595 94016
rect 63623 93900 103195 93908
rect 63623 93836 103063 93900
rect 103127 93836 103195 93900
rect 63623 93828 103195 93836
rect 86323 85982 103795 85990
rect 86323 85918 103663 85982
rect 103727 85918 103795 85982
rect 86323 85910 103795 85918
rect 99848 85082 101395 85090
rect 99848 85018 100643 85082
rect 100707 85018 100803 85082
rect 100867 85018 100963 85082
rect 101027 85018 101123 85082
rect 101187 85018 101283 85082
rect 101347 85018 101395 85082
rect 99848 85010 101395 85018
rect 88521 84362 107875 84370
rect 88521 84298 107803 84362
rect 107867 84298 107875 84362
rect 88521 84290 107875 84298
rect 46111 84182 104395 84190
rect 46111 84118 104263 84182
rect 104327 84118 104395 84182
rect 46111 84110 104395 84118
rect 98698 81482 107275 81490
rect 98698 81418 107203 81482
rect 107267 81418 107275 81482
rect 98698 81410 107275 81418
rect 90163 81302 104395 81310
rect 90163 81238 104263 81302
rect 104327 81238 104395 81302
rect 90163 81230 104395 81238
rect 93328 78782 102595 78790
rect 93328 78718 101843 78782
rect 101907 78718 102003 78782
rect 102067 78718 102163 78782
rect 102227 78718 102323 78782
rect 102387 78718 102483 78782
rect 102547 78718 102595 78782
rect 93328 78710 102595 78718
rect 63623 78602 103195 78610
rect 63623 78538 103063 78602
rect 103127 78538 103195 78602
rect 63623 78530 103195 78538
rect 86323 70684 103795 70692
rect 86323 70620 103663 70684
rect 103727 70620 103795 70684
rect 86323 70612 103795 70620
rect 99848 69784 101395 69792
rect 99848 69720 100643 69784
rect 100707 69720 100803 69784
rect 100867 69720 100963 69784
rect 101027 69720 101123 69784
rect 101187 69720 101283 69784
rect 101347 69720 101395 69784
rect 99848 69712 101395 69720
rect 88521 69064 106675 69072
rect 88521 69000 106603 69064
rect 106667 69000 106675 69064
rect 88521 68992 106675 69000
rect 46111 68884 107275 68892
rect 46111 68820 107203 68884
rect 107267 68820 107275 68884
rect 46111 68812 107275 68820
rect 98698 66184 107875 66192
rect 98698 66120 107803 66184
rect 107867 66120 107875 66184
rect 98698 66112 107875 66120
rect 90163 66004 104395 66012
rect 90163 65940 104263 66004
rect 104327 65940 104395 66004
rect 90163 65932 104395 65940
rect 93328 63484 102595 63492
rect 93328 63420 101843 63484
rect 101907 63420 102003 63484
rect 102067 63420 102163 63484
rect 102227 63420 102323 63484
rect 102387 63420 102483 63484
rect 102547 63420 102595 63484
rect 93328 63412 102595 63420
rect 63623 63304 103195 63312
rect 63623 63240 103063 63304
rect 103127 63240 103195 63304
rect 63623 63232 103195 63240
rect 86323 55386 103795 55394
rect 86323 55322 103663 55386
rect 103727 55322 103795 55386
rect 86323 55314 103795 55322
rect 99848 54486 101395 54494
rect 99848 54422 100643 54486
rect 100707 54422 100803 54486
rect 100867 54422 100963 54486
rect 101027 54422 101123 54486
rect 101187 54422 101283 54486
rect 101347 54422 101395 54486
rect 99848 54414 101395 54422
rect 88521 53766 105475 53774
rect 88521 53702 105403 53766
rect 105467 53702 105475 53766
rect 88521 53694 105475 53702
rect 46111 53586 107875 53594
rect 46111 53522 107803 53586
rect 107867 53522 107875 53586
rect 46111 53514 107875 53522
rect 98698 50886 106675 50894
rect 98698 50822 106603 50886
rect 106667 50822 106675 50886
rect 98698 50814 106675 50822
rect 90163 50706 104395 50714
rect 90163 50642 104263 50706
rect 104327 50642 104395 50706
rect 90163 50634 104395 50642
rect 93328 48186 102595 48194
rect 93328 48122 101843 48186
rect 101907 48122 102003 48186
rect 102067 48122 102163 48186
rect 102227 48122 102323 48186
rect 102387 48122 102483 48186
rect 102547 48122 102595 48186
rect 93328 48114 102595 48122
rect 63623 48006 103195 48014
rect 63623 47942 103063 48006
rect 103127 47942 103195 48006
rect 63623 47934 103195 47942
rect 86323 40088 103795 40096
rect 86323 40024 103663 40088
rect 103727 40024 103795 40088
rect 86323 40016 103795 40024
rect 99848 39188 101395 39196
rect 99848 39124 100643 39188
rect 100707 39124 100803 39188
rect 100867 39124 100963 39188
rect 101027 39124 101123 39188
rect 101187 39124 101283 39188
rect 101347 39124 101395 39188
rect 99848 39116 101395 39124
rect 88521 38468 104395 38476
rect 88521 38404 104263 38468
rect 104327 38404 104395 38468
rect 88521 38396 104395 38404
rect 46111 38288 105475 38296
rect 46111 38224 105403 38288
rect 105467 38224 105475 38288
rect 46111 38216 105475 38224
rect 98698 35588 106075 35596
rect 98698 35524 106003 35588
rect 106067 35524 106075 35588
rect 98698 35516 106075 35524
rect 90163 35408 104395 35416
rect 90163 35344 104263 35408
rect 104327 35344 104395 35408
rect 90163 35336 104395 35344
rect 93328 32888 102595 32896
rect 93328 32824 101843 32888
rect 101907 32824 102003 32888
rect 102067 32824 102163 32888
rect 102227 32824 102323 32888
rect 102387 32824 102483 32888
rect 102547 32824 102595 32888
rect 93328 32816 102595 32824
rect 63623 32708 103195 32716
rect 63623 32644 103063 32708
rect 103127 32644 103195 32708
rect 63623 32636 103195 32644
rect 86323 24790 103795 24798
rect 86323 24726 103663 24790
rect 103727 24726 103795 24790
rect 86323 24718 103795 24726
rect 99848 23890 101395 23898
rect 99848 23826 100643 23890
rect 100707 23826 100803 23890
rect 100867 23826 100963 23890
rect 101027 23826 101123 23890
rect 101187 23826 101283 23890
rect 101347 23826 101395 23890
rect 99848 23818 101395 23826
rect 88521 23170 106075 23178
rect 88521 23106 106003 23170
rect 106067 23106 106075 23170
rect 88521 23098 106075 23106
rect 46111 22990 106675 22998
rect 46111 22926 106603 22990
rect 106667 22926 106675 22990
rect 46111 22918 106675 22926
rect 98698 20290 105475 20298
rect 98698 20226 105403 20290
rect 105467 20226 105475 20290
rect 98698 20218 105475 20226
rect 90163 20110 104395 20118
rect 90163 20046 104263 20110
rect 104327 20046 104395 20110
rect 90163 20038 104395 20046
rect 93328 17590 102595 17598
rect 93328 17526 101843 17590
rect 101907 17526 102003 17590
rect 102067 17526 102163 17590
rect 102227 17526 102323 17590
rect 102387 17526 102483 17590
rect 102547 17526 102595 17590
rect 93328 17518 102595 17526
rect 63623 17410 103195 17418
rect 63623 17346 103063 17410
rect 103127 17346 103195 17410
rect 63623 17338 103195 17346
rect 86323 9492 103795 9500
rect 86323 9428 103663 9492
rect 103727 9428 103795 9492
rect 86323 9420 103795 9428
rect 99848 8592 101395 8600
rect 99848 8528 100643 8592
rect 100707 8528 100803 8592
rect 100867 8528 100963 8592
rect 101027 8528 101123 8592
rect 101187 8528 101283 8592
rect 101347 8528 101395 8592
rect 99848 8520 101395 8528
rect 88521 7872 104875 7880
rect 88521 7808 104803 7872
rect 104867 7808 104875 7872
rect 88521 7800 104875 7808
rect 46111 7692 106075 7700
rect 46111 7628 106003 7692
rect 106067 7628 106075 7692
rect 46111 7620 106075 7628
rect 98698 4992 106075 5000
rect 98698 4928 106003 4992
rect 106067 4928 106075 4992
rect 98698 4920 106075 4928
rect 90163 4812 104395 4820
rect 90163 4748 104263 4812
rect 104327 4748 104395 4812
rect 90163 4740 104395 4748
rect 93328 2292 102595 2300
rect 93328 2228 101843 2292
rect 101907 2228 102003 2292
rect 102067 2228 102163 2292
rect 102227 2228 102323 2292
rect 102387 2228 102483 2292
rect 102547 2228 102595 2292
rect 93328 2220 102595 2228
rect 63623 2112 103195 2120
rect 63623 2048 103063 2112
rect 103127 2048 103195 2112
rect 63623 2040 103195 2048
<< via3 >>
rect 103663 101216 103727 101280
rect 100643 100316 100707 100380
rect 100803 100316 100867 100380
rect 100963 100316 101027 100380
rect 101123 100316 101187 100380
rect 101283 100316 101347 100380
rect 104263 99596 104327 99660
rect 107203 99416 107267 99480
rect 107203 96716 107267 96780
rect 104263 96536 104327 96600
rect 101843 94016 101907 94080
rect 102003 94016 102067 94080
rect 102163 94016 102227 94080
rect 102323 94016 102387 94080
rect 102483 94016 102547 94080
rect 103063 93836 103127 93900
rect 103663 85918 103727 85982
rect 100643 85018 100707 85082
rect 100803 85018 100867 85082
rect 100963 85018 101027 85082
rect 101123 85018 101187 85082
rect 101283 85018 101347 85082
rect 107803 84298 107867 84362
rect 104263 84118 104327 84182
rect 107203 81418 107267 81482
rect 104263 81238 104327 81302
rect 101843 78718 101907 78782
rect 102003 78718 102067 78782
rect 102163 78718 102227 78782
rect 102323 78718 102387 78782
rect 102483 78718 102547 78782
rect 103063 78538 103127 78602
rect 103663 70620 103727 70684
rect 100643 69720 100707 69784
rect 100803 69720 100867 69784
rect 100963 69720 101027 69784
rect 101123 69720 101187 69784
rect 101283 69720 101347 69784
rect 106603 69000 106667 69064
rect 107203 68820 107267 68884
rect 107803 66120 107867 66184
rect 104263 65940 104327 66004
rect 101843 63420 101907 63484
rect 102003 63420 102067 63484
rect 102163 63420 102227 63484
rect 102323 63420 102387 63484
rect 102483 63420 102547 63484
rect 103063 63240 103127 63304
rect 103663 55322 103727 55386
rect 100643 54422 100707 54486
rect 100803 54422 100867 54486
rect 100963 54422 101027 54486
rect 101123 54422 101187 54486
rect 101283 54422 101347 54486
rect 105403 53702 105467 53766
rect 107803 53522 107867 53586
rect 106603 50822 106667 50886
rect 104263 50642 104327 50706
rect 101843 48122 101907 48186
rect 102003 48122 102067 48186
rect 102163 48122 102227 48186
rect 102323 48122 102387 48186
rect 102483 48122 102547 48186
rect 103063 47942 103127 48006
rect 103663 40024 103727 40088
rect 100643 39124 100707 39188
rect 100803 39124 100867 39188
rect 100963 39124 101027 39188
rect 101123 39124 101187 39188
rect 101283 39124 101347 39188
rect 104263 38404 104327 38468
rect 105403 38224 105467 38288
rect 106003 35524 106067 35588
rect 104263 35344 104327 35408
rect 101843 32824 101907 32888
rect 102003 32824 102067 32888
rect 102163 32824 102227 32888
rect 102323 32824 102387 32888
rect 102483 32824 102547 32888
rect 103063 32644 103127 32708
rect 103663 24726 103727 24790
rect 100643 23826 100707 23890
rect 100803 23826 100867 23890
rect 100963 23826 101027 23890
rect 101123 23826 101187 23890
rect 101283 23826 101347 23890
rect 106003 23106 106067 23170
rect 106603 22926 106667 22990
rect 105403 20226 105467 20290
rect 104263 20046 104327 20110
rect 101843 17526 101907 17590
rect 102003 17526 102067 17590
rect 102163 17526 102227 17590
rect 102323 17526 102387 17590
rect 102483 17526 102547 17590
rect 103063 17346 103127 17410
rect 103663 9428 103727 9492
rect 100643 8528 100707 8592
rect 100803 8528 100867 8592
rect 100963 8528 101027 8592
rect 101123 8528 101187 8592
rect 101283 8528 101347 8592
rect 104803 7808 104867 7872
rect 106003 7628 106067 7692
rect 106003 4928 106067 4992
rect 104263 4748 104327 4812
rect 101843 2228 101907 2292
rect 102003 2228 102067 2292
rect 102163 2228 102227 2292
rect 102323 2228 102387 2292
rect 102483 2228 102547 2292
rect 103063 2048 103127 2112
<< metal4 >>
rect 100595 100380 101395 105886
rect 100595 100316 100643 100380
rect 100707 100316 100803 100380
rect 100867 100316 100963 100380
rect 101027 100316 101123 100380
rect 101187 100316 101283 100380
rect 101347 100316 101395 100380
rect 100595 85082 101395 100316
rect 100595 85018 100643 85082
rect 100707 85018 100803 85082
rect 100867 85018 100963 85082
rect 101027 85018 101123 85082
rect 101187 85018 101283 85082
rect 101347 85018 101395 85082
rect 100595 69784 101395 85018
rect 100595 69720 100643 69784
rect 100707 69720 100803 69784
rect 100867 69720 100963 69784
rect 101027 69720 101123 69784
rect 101187 69720 101283 69784
rect 101347 69720 101395 69784
rect 100595 54486 101395 69720
rect 100595 54422 100643 54486
rect 100707 54422 100803 54486
rect 100867 54422 100963 54486
rect 101027 54422 101123 54486
rect 101187 54422 101283 54486
rect 101347 54422 101395 54486
rect 100595 39188 101395 54422
rect 100595 39124 100643 39188
rect 100707 39124 100803 39188
rect 100867 39124 100963 39188
rect 101027 39124 101123 39188
rect 101187 39124 101283 39188
rect 101347 39124 101395 39188
rect 100595 23890 101395 39124
rect 100595 23826 100643 23890
rect 100707 23826 100803 23890
rect 100867 23826 100963 23890
rect 101027 23826 101123 23890
rect 101187 23826 101283 23890
rect 101347 23826 101395 23890
rect 100595 8592 101395 23826
rect 100595 8528 100643 8592
rect 100707 8528 100803 8592
rect 100867 8528 100963 8592
rect 101027 8528 101123 8592
rect 101187 8528 101283 8592
rect 101347 8528 101395 8592
rect 100595 8360 101395 8528
rect 101795 94080 102595 105886
rect 101795 94016 101843 94080
rect 101907 94016 102003 94080
rect 102067 94016 102163 94080
rect 102227 94016 102323 94080
rect 102387 94016 102483 94080
rect 102547 94016 102595 94080
rect 101795 78782 102595 94016
rect 101795 78718 101843 78782
rect 101907 78718 102003 78782
rect 102067 78718 102163 78782
rect 102227 78718 102323 78782
rect 102387 78718 102483 78782
rect 102547 78718 102595 78782
rect 101795 63484 102595 78718
rect 101795 63420 101843 63484
rect 101907 63420 102003 63484
rect 102067 63420 102163 63484
rect 102227 63420 102323 63484
rect 102387 63420 102483 63484
rect 102547 63420 102595 63484
rect 101795 62013 102595 63420
rect 101795 61777 102077 62013
rect 102313 61777 102595 62013
rect 101795 48186 102595 61777
rect 101795 48122 101843 48186
rect 101907 48122 102003 48186
rect 102067 48122 102163 48186
rect 102227 48122 102323 48186
rect 102387 48122 102483 48186
rect 102547 48122 102595 48186
rect 101795 32888 102595 48122
rect 101795 32824 101843 32888
rect 101907 32824 102003 32888
rect 102067 32824 102163 32888
rect 102227 32824 102323 32888
rect 102387 32824 102483 32888
rect 102547 32824 102595 32888
rect 101795 17590 102595 32824
rect 101795 17526 101843 17590
rect 101907 17526 102003 17590
rect 102067 17526 102163 17590
rect 102227 17526 102323 17590
rect 102387 17526 102483 17590
rect 102547 17526 102595 17590
rect 101795 2292 102595 17526
rect 101795 2228 101843 2292
rect 101907 2228 102003 2292
rect 102067 2228 102163 2292
rect 102227 2228 102323 2292
rect 102387 2228 102483 2292
rect 102547 2228 102595 2292
rect 101795 2060 102595 2228
rect 102995 93900 103195 105886
rect 102995 93836 103063 93900
rect 103127 93836 103195 93900
rect 102995 78602 103195 93836
rect 102995 78538 103063 78602
rect 103127 78538 103195 78602
rect 102995 63304 103195 78538
rect 102995 63240 103063 63304
rect 103127 63240 103195 63304
rect 102995 48006 103195 63240
rect 102995 47942 103063 48006
rect 103127 47942 103195 48006
rect 102995 32708 103195 47942
rect 102995 32644 103063 32708
rect 103127 32644 103195 32708
rect 102995 17410 103195 32644
rect 102995 17346 103063 17410
rect 103127 17346 103195 17410
rect 102995 2112 103195 17346
rect 103595 101280 103795 105886
rect 103595 101216 103663 101280
rect 103727 101216 103795 101280
rect 103595 85982 103795 101216
rect 103595 85918 103663 85982
rect 103727 85918 103795 85982
rect 103595 70684 103795 85918
rect 103595 70620 103663 70684
rect 103727 70620 103795 70684
rect 103595 55386 103795 70620
rect 103595 55322 103663 55386
rect 103727 55322 103795 55386
rect 103595 40088 103795 55322
rect 103595 40024 103663 40088
rect 103727 40024 103795 40088
rect 103595 24790 103795 40024
rect 103595 24726 103663 24790
rect 103727 24726 103795 24790
rect 103595 9492 103795 24726
rect 103595 9428 103663 9492
rect 103727 9428 103795 9492
rect 103595 9260 103795 9428
rect 104195 99660 104395 105886
rect 104195 99596 104263 99660
rect 104327 99596 104395 99660
rect 104195 96600 104395 99596
rect 104195 96536 104263 96600
rect 104327 96536 104395 96600
rect 104195 84182 104395 96536
rect 104195 84118 104263 84182
rect 104327 84118 104395 84182
rect 104195 81302 104395 84118
rect 104195 81238 104263 81302
rect 104327 81238 104395 81302
rect 104195 66004 104395 81238
rect 107195 99480 107275 99648
rect 107195 99416 107203 99480
rect 107267 99416 107275 99480
rect 107195 96780 107275 99416
rect 107195 96716 107203 96780
rect 107267 96716 107275 96780
rect 107195 81482 107275 96716
rect 107195 81418 107203 81482
rect 107267 81418 107275 81482
rect 104195 65940 104263 66004
rect 104327 65940 104395 66004
rect 104195 50706 104395 65940
rect 106595 69064 106675 69232
rect 106595 69000 106603 69064
rect 106667 69000 106675 69064
rect 105395 65215 105475 65295
rect 105315 65213 105555 65215
rect 105315 64977 105317 65213
rect 105553 64977 105555 65213
rect 105315 64975 105555 64977
rect 104195 50642 104263 50706
rect 104327 50642 104395 50706
rect 104195 38468 104395 50642
rect 104195 38404 104263 38468
rect 104327 38404 104395 38468
rect 104195 35408 104395 38404
rect 104195 35344 104263 35408
rect 104327 35344 104395 35408
rect 104195 20110 104395 35344
rect 104195 20046 104263 20110
rect 104327 20046 104395 20110
rect 105395 53766 105475 64975
rect 105995 62655 106075 62735
rect 105915 62653 106155 62655
rect 105915 62417 105917 62653
rect 106153 62417 106155 62653
rect 105915 62415 106155 62417
rect 105395 53702 105403 53766
rect 105467 53702 105475 53766
rect 105395 38288 105475 53702
rect 105395 38224 105403 38288
rect 105467 38224 105475 38288
rect 105395 20290 105475 38224
rect 105395 20226 105403 20290
rect 105467 20226 105475 20290
rect 105395 20058 105475 20226
rect 105995 35588 106075 62415
rect 106595 50886 106675 69000
rect 107195 68884 107275 81418
rect 107195 68820 107203 68884
rect 107267 68820 107275 68884
rect 107195 63935 107275 68820
rect 107795 84362 107875 84530
rect 107795 84298 107803 84362
rect 107867 84298 107875 84362
rect 107795 66184 107875 84298
rect 107795 66120 107803 66184
rect 107867 66120 107875 66184
rect 107115 63933 107355 63935
rect 107115 63697 107117 63933
rect 107353 63697 107355 63933
rect 107115 63695 107355 63697
rect 107195 63615 107275 63695
rect 106595 50822 106603 50886
rect 106667 50822 106675 50886
rect 106595 41791 106675 50822
rect 107795 53586 107875 66120
rect 107795 53522 107803 53586
rect 107867 53522 107875 53586
rect 106515 41789 106755 41791
rect 106515 41553 106517 41789
rect 106753 41553 106755 41789
rect 106515 41551 106755 41553
rect 105995 35524 106003 35588
rect 106067 35524 106075 35588
rect 105995 23170 106075 35524
rect 105995 23106 106003 23170
rect 106067 23106 106075 23170
rect 104195 4812 104395 20046
rect 104795 7872 104875 8040
rect 104795 7808 104803 7872
rect 104867 7808 104875 7872
rect 104795 7640 104875 7808
rect 105995 7692 106075 23106
rect 106595 22990 106675 41551
rect 107795 40511 107875 53522
rect 107715 40509 107955 40511
rect 107715 40273 107717 40509
rect 107953 40273 107955 40509
rect 107715 40271 107955 40273
rect 107795 40191 107875 40271
rect 106595 22926 106603 22990
rect 106667 22926 106675 22990
rect 106595 22758 106675 22926
rect 104195 4748 104263 4812
rect 104327 4748 104395 4812
rect 105995 7628 106003 7692
rect 106067 7628 106075 7692
rect 105995 4992 106075 7628
rect 105995 4928 106003 4992
rect 106067 4928 106075 4992
rect 105995 4760 106075 4928
rect 104195 4580 104395 4748
rect 102995 2048 103063 2112
rect 103127 2048 103195 2112
rect 102995 1880 103195 2048
<< via4 >>
rect 102077 61777 102313 62013
rect 105317 64977 105553 65213
rect 105917 62417 106153 62653
rect 107117 63697 107353 63933
rect 106517 41553 106753 41789
rect 107717 40273 107953 40509
<< metal5 >>
rect 105275 65213 109875 65255
rect 105275 64977 105317 65213
rect 105553 64977 109875 65213
rect 105275 64935 109875 64977
rect 107075 63933 116595 63975
rect 107075 63697 107117 63933
rect 107353 63697 116595 63933
rect 107075 63655 116595 63697
rect 105875 62653 117715 62695
rect 105875 62417 105917 62653
rect 106153 62417 117715 62653
rect 105875 62375 117715 62417
rect 102035 62013 108715 62055
rect 102035 61777 102077 62013
rect 102313 61777 108715 62013
rect 102035 61735 108715 61777
rect 106475 41789 113235 41831
rect 106475 41553 106517 41789
rect 106753 41553 113235 41789
rect 106475 41511 113235 41553
rect 107675 40509 112115 40551
rect 107675 40273 107717 40509
rect 107953 40273 112115 40509
rect 107675 40231 112115 40273
use caparray  caparray
timestamp 1797422362
transform 1 0 109175 0 1 41613
box -500 -1382 21340 23642
use ota  xota1 ../ota
timestamp 1797421274
transform 1 0 7 0 1 1840
box -7 -1840 99988 11858
use ota  xota2
timestamp 1797421274
transform 1 0 7 0 1 17138
box -7 -1840 99988 11858
use ota  xota3
timestamp 1797421274
transform 1 0 7 0 1 32436
box -7 -1840 99988 11858
use ota  xota4
timestamp 1797421274
transform 1 0 7 0 1 47734
box -7 -1840 99988 11858
use ota  xota5
timestamp 1797421274
transform 1 0 7 0 1 63032
box -7 -1840 99988 11858
use ota  xota6
timestamp 1797421274
transform 1 0 7 0 1 78330
box -7 -1840 99988 11858
use ota  xota7
timestamp 1797421274
transform 1 0 7 0 1 93628
box -7 -1840 99988 11858
<< labels >>
flabel metal4 104795 7880 104875 7960 0 FreeSans 3 0 0 0 in
port 1 nsew signal bidirectional
flabel metal4 107195 99488 107275 99568 0 FreeSans 3 0 0 0 out
port 2 nsew signal bidirectional
flabel metal4 104255 105726 104335 105806 0 FreeSans 3 0 0 0 vref
port 3 nsew signal bidirectional
flabel metal4 103055 105726 103135 105806 0 FreeSans 3 0 0 0 vcn
port 4 nsew signal bidirectional
flabel metal4 103655 105726 103735 105806 0 FreeSans 3 0 0 0 vcp
port 5 nsew signal bidirectional
flabel metal4 100955 105726 101035 105806 0 FreeSans 3 0 0 0 vdd
port 6 nsew power bidirectional
flabel metal4 102155 105726 102235 105806 0 FreeSans 3 0 0 0 vss
port 7 nsew ground bidirectional
flabel metal4 105995 62575 106075 62655 0 FreeSans 3 0 0 0 n1
flabel metal4 106595 69072 106675 69152 0 FreeSans 3 0 0 0 n3
flabel metal4 105395 65135 105475 65215 0 FreeSans 3 0 0 0 nL2
flabel metal4 107795 84370 107875 84450 0 FreeSans 3 0 0 0 nL4
<< end >>
