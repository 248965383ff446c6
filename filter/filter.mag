magic
tech sky130A
magscale 1 2
timestamp 1797408581
<< checkpaint >>
rect -1260 -1260 97691 106746
rect 103851 36091 128211 69395
<< metal3 >>
rect 86323 101280 100231 101288
rect 86323 101216 100099 101280
rect 100163 101216 100231 101280
rect 86323 101208 100231 101216
rect 96284 100380 97831 100388
rect 96284 100316 97079 100380
rect 97143 100316 97239 100380
rect 97303 100316 97399 100380
rect 97463 100316 97559 100380
rect 97623 100316 97719 100380
rect 97783 100316 97831 100380
rect 96284 100308 97831 100316
rect 95134 97140 103711 97148
rect 95134 97076 103639 97140
rect 103703 97076 103711 97140
rect 95134 97068 103711 97076
rect 81163 96960 100831 96968
rect 81163 96896 100699 96960
rect 100763 96896 100831 96960
rect 81163 96888 100831 96896
rect 45967 96780 103711 96788
rect 45967 96716 103639 96780
rect 103703 96716 103711 96780
rect 45967 96708 103711 96716
rect 84129 95340 100831 95348
rect 84129 95276 100699 95340
rect 100763 95276 100831 95340
rect 84129 95268 100831 95276
rect 93328 94080 99031 94088
rect 93328 94016 98279 94080
rect 98343 94016 98439 94080
rect 98503 94016 98599 94080
rect 98663 94016 98759 94080
rect 98823 94016 98919 94080
rect 98983 94016 99031 94080
rect 93328 94008 99031 94016
rect 63623 93900 99631 93908
rect 63623 93836 99499 93900
rect 99563 93836 99631 93900
rect 63623 93828 99631 93836
rect 86323 85982 100231 85990
rect 86323 85918 100099 85982
rect 100163 85918 100231 85982
rect 86323 85910 100231 85918
rect 96284 85082 97831 85090
rect 96284 85018 97079 85082
rect 97143 85018 97239 85082
rect 97303 85018 97399 85082
rect 97463 85018 97559 85082
rect 97623 85018 97719 85082
rect 97783 85018 97831 85082
rect 96284 85010 97831 85018
rect 95134 81842 103711 81850
rect 95134 81778 103639 81842
rect 103703 81778 103711 81842
rect 95134 81770 103711 81778
rect 81163 81662 104311 81670
rect 81163 81598 104239 81662
rect 104303 81598 104311 81662
rect 81163 81590 104311 81598
rect 45967 81482 100831 81490
rect 45967 81418 100699 81482
rect 100763 81418 100831 81482
rect 45967 81410 100831 81418
rect 84129 80042 100831 80050
rect 84129 79978 100699 80042
rect 100763 79978 100831 80042
rect 84129 79970 100831 79978
rect 93328 78782 99031 78790
rect 93328 78718 98279 78782
rect 98343 78718 98439 78782
rect 98503 78718 98599 78782
rect 98663 78718 98759 78782
rect 98823 78718 98919 78782
rect 98983 78718 99031 78782
rect 93328 78710 99031 78718
rect 63623 78602 99631 78610
rect 63623 78538 99499 78602
rect 99563 78538 99631 78602
rect 63623 78530 99631 78538
rect 86323 70684 100231 70692
rect 86323 70620 100099 70684
rect 100163 70620 100231 70684
rect 86323 70612 100231 70620
rect 96284 69784 97831 69792
rect 96284 69720 97079 69784
rect 97143 69720 97239 69784
rect 97303 69720 97399 69784
rect 97463 69720 97559 69784
rect 97623 69720 97719 69784
rect 97783 69720 97831 69784
rect 96284 69712 97831 69720
rect 95134 66544 104311 66552
rect 95134 66480 104239 66544
rect 104303 66480 104311 66544
rect 95134 66472 104311 66480
rect 81163 66364 103111 66372
rect 81163 66300 103039 66364
rect 103103 66300 103111 66364
rect 81163 66292 103111 66300
rect 45967 66184 103711 66192
rect 45967 66120 103639 66184
rect 103703 66120 103711 66184
rect 45967 66112 103711 66120
rect 84129 64744 100831 64752
rect 84129 64680 100699 64744
rect 100763 64680 100831 64744
rect 84129 64672 100831 64680
rect 93328 63484 99031 63492
rect 93328 63420 98279 63484
rect 98343 63420 98439 63484
rect 98503 63420 98599 63484
rect 98663 63420 98759 63484
rect 98823 63420 98919 63484
rect 98983 63420 99031 63484
rect 93328 63412 99031 63420
rect 63623 63304 99631 63312
rect 63623 63240 99499 63304
rect 99563 63240 99631 63304
rect 63623 63232 99631 63240
rect 86323 55386 100231 55394
rect 86323 55322 100099 55386
rect 100163 55322 100231 55386
rect 86323 55314 100231 55322
rect 96284 54486 97831 54494
rect 96284 54422 97079 54486
rect 97143 54422 97239 54486
rect 97303 54422 97399 54486
rect 97463 54422 97559 54486
rect 97623 54422 97719 54486
rect 97783 54422 97831 54486
rect 96284 54414 97831 54422
rect 95134 51246 103111 51254
rect 95134 51182 103039 51246
rect 103103 51182 103111 51246
rect 95134 51174 103111 51182
rect 81163 51066 101911 51074
rect 81163 51002 101839 51066
rect 101903 51002 101911 51066
rect 81163 50994 101911 51002
rect 45967 50886 104311 50894
rect 45967 50822 104239 50886
rect 104303 50822 104311 50886
rect 45967 50814 104311 50822
rect 84129 49446 100831 49454
rect 84129 49382 100699 49446
rect 100763 49382 100831 49446
rect 84129 49374 100831 49382
rect 93328 48186 99031 48194
rect 93328 48122 98279 48186
rect 98343 48122 98439 48186
rect 98503 48122 98599 48186
rect 98663 48122 98759 48186
rect 98823 48122 98919 48186
rect 98983 48122 99031 48186
rect 93328 48114 99031 48122
rect 63623 48006 99631 48014
rect 63623 47942 99499 48006
rect 99563 47942 99631 48006
rect 63623 47934 99631 47942
rect 86323 40088 100231 40096
rect 86323 40024 100099 40088
rect 100163 40024 100231 40088
rect 86323 40016 100231 40024
rect 96284 39188 97831 39196
rect 96284 39124 97079 39188
rect 97143 39124 97239 39188
rect 97303 39124 97399 39188
rect 97463 39124 97559 39188
rect 97623 39124 97719 39188
rect 97783 39124 97831 39188
rect 96284 39116 97831 39124
rect 95134 35948 102511 35956
rect 95134 35884 102439 35948
rect 102503 35884 102511 35948
rect 95134 35876 102511 35884
rect 81163 35768 100831 35776
rect 81163 35704 100699 35768
rect 100763 35704 100831 35768
rect 81163 35696 100831 35704
rect 45967 35588 101911 35596
rect 45967 35524 101839 35588
rect 101903 35524 101911 35588
rect 45967 35516 101911 35524
rect 84129 34148 100831 34156
rect 84129 34084 100699 34148
rect 100763 34084 100831 34148
rect 84129 34076 100831 34084
rect 93328 32888 99031 32896
rect 93328 32824 98279 32888
rect 98343 32824 98439 32888
rect 98503 32824 98599 32888
rect 98663 32824 98759 32888
rect 98823 32824 98919 32888
rect 98983 32824 99031 32888
rect 93328 32816 99031 32824
rect 63623 32708 99631 32716
rect 63623 32644 99499 32708
rect 99563 32644 99631 32708
rect 63623 32636 99631 32644
rect 86323 24790 100231 24798
rect 86323 24726 100099 24790
rect 100163 24726 100231 24790
rect 86323 24718 100231 24726
rect 96284 23890 97831 23898
rect 96284 23826 97079 23890
rect 97143 23826 97239 23890
rect 97303 23826 97399 23890
rect 97463 23826 97559 23890
rect 97623 23826 97719 23890
rect 97783 23826 97831 23890
rect 96284 23818 97831 23826
rect 95134 20650 101911 20658
rect 95134 20586 101839 20650
rect 101903 20586 101911 20650
rect 95134 20578 101911 20586
rect 81163 20470 102511 20478
rect 81163 20406 102439 20470
rect 102503 20406 102511 20470
rect 81163 20398 102511 20406
rect 45967 20290 103111 20298
rect 45967 20226 103039 20290
rect 103103 20226 103111 20290
rect 45967 20218 103111 20226
rect 84129 18850 100831 18858
rect 84129 18786 100699 18850
rect 100763 18786 100831 18850
rect 84129 18778 100831 18786
rect 93328 17590 99031 17598
rect 93328 17526 98279 17590
rect 98343 17526 98439 17590
rect 98503 17526 98599 17590
rect 98663 17526 98759 17590
rect 98823 17526 98919 17590
rect 98983 17526 99031 17590
rect 93328 17518 99031 17526
rect 63623 17410 99631 17418
rect 63623 17346 99499 17410
rect 99563 17346 99631 17410
rect 63623 17338 99631 17346
rect 86323 9492 100231 9500
rect 86323 9428 100099 9492
rect 100163 9428 100231 9492
rect 86323 9420 100231 9428
rect 96284 8592 97831 8600
rect 96284 8528 97079 8592
rect 97143 8528 97239 8592
rect 97303 8528 97399 8592
rect 97463 8528 97559 8592
rect 97623 8528 97719 8592
rect 97783 8528 97831 8592
rect 96284 8520 97831 8528
rect 95134 5352 102511 5360
rect 95134 5288 102439 5352
rect 102503 5288 102511 5352
rect 95134 5280 102511 5288
rect 81163 5172 101311 5180
rect 81163 5108 101239 5172
rect 101303 5108 101311 5172
rect 81163 5100 101311 5108
rect 45967 4992 102511 5000
rect 45967 4928 102439 4992
rect 102503 4928 102511 4992
rect 45967 4920 102511 4928
rect 84129 3552 100831 3560
rect 84129 3488 100699 3552
rect 100763 3488 100831 3552
rect 84129 3480 100831 3488
rect 93328 2292 99031 2300
rect 93328 2228 98279 2292
rect 98343 2228 98439 2292
rect 98503 2228 98599 2292
rect 98663 2228 98759 2292
rect 98823 2228 98919 2292
rect 98983 2228 99031 2292
rect 93328 2220 99031 2228
rect 63623 2112 99631 2120
rect 63623 2048 99499 2112
rect 99563 2048 99631 2112
rect 63623 2040 99631 2048
<< via3 >>
rect 100099 101216 100163 101280
rect 97079 100316 97143 100380
rect 97239 100316 97303 100380
rect 97399 100316 97463 100380
rect 97559 100316 97623 100380
rect 97719 100316 97783 100380
rect 103639 97076 103703 97140
rect 100699 96896 100763 96960
rect 103639 96716 103703 96780
rect 100699 95276 100763 95340
rect 98279 94016 98343 94080
rect 98439 94016 98503 94080
rect 98599 94016 98663 94080
rect 98759 94016 98823 94080
rect 98919 94016 98983 94080
rect 99499 93836 99563 93900
rect 100099 85918 100163 85982
rect 97079 85018 97143 85082
rect 97239 85018 97303 85082
rect 97399 85018 97463 85082
rect 97559 85018 97623 85082
rect 97719 85018 97783 85082
rect 103639 81778 103703 81842
rect 104239 81598 104303 81662
rect 100699 81418 100763 81482
rect 100699 79978 100763 80042
rect 98279 78718 98343 78782
rect 98439 78718 98503 78782
rect 98599 78718 98663 78782
rect 98759 78718 98823 78782
rect 98919 78718 98983 78782
rect 99499 78538 99563 78602
rect 100099 70620 100163 70684
rect 97079 69720 97143 69784
rect 97239 69720 97303 69784
rect 97399 69720 97463 69784
rect 97559 69720 97623 69784
rect 97719 69720 97783 69784
rect 104239 66480 104303 66544
rect 103039 66300 103103 66364
rect 103639 66120 103703 66184
rect 100699 64680 100763 64744
rect 98279 63420 98343 63484
rect 98439 63420 98503 63484
rect 98599 63420 98663 63484
rect 98759 63420 98823 63484
rect 98919 63420 98983 63484
rect 99499 63240 99563 63304
rect 100099 55322 100163 55386
rect 97079 54422 97143 54486
rect 97239 54422 97303 54486
rect 97399 54422 97463 54486
rect 97559 54422 97623 54486
rect 97719 54422 97783 54486
rect 103039 51182 103103 51246
rect 101839 51002 101903 51066
rect 104239 50822 104303 50886
rect 100699 49382 100763 49446
rect 98279 48122 98343 48186
rect 98439 48122 98503 48186
rect 98599 48122 98663 48186
rect 98759 48122 98823 48186
rect 98919 48122 98983 48186
rect 99499 47942 99563 48006
rect 100099 40024 100163 40088
rect 97079 39124 97143 39188
rect 97239 39124 97303 39188
rect 97399 39124 97463 39188
rect 97559 39124 97623 39188
rect 97719 39124 97783 39188
rect 102439 35884 102503 35948
rect 100699 35704 100763 35768
rect 101839 35524 101903 35588
rect 100699 34084 100763 34148
rect 98279 32824 98343 32888
rect 98439 32824 98503 32888
rect 98599 32824 98663 32888
rect 98759 32824 98823 32888
rect 98919 32824 98983 32888
rect 99499 32644 99563 32708
rect 100099 24726 100163 24790
rect 97079 23826 97143 23890
rect 97239 23826 97303 23890
rect 97399 23826 97463 23890
rect 97559 23826 97623 23890
rect 97719 23826 97783 23890
rect 101839 20586 101903 20650
rect 102439 20406 102503 20470
rect 103039 20226 103103 20290
rect 100699 18786 100763 18850
rect 98279 17526 98343 17590
rect 98439 17526 98503 17590
rect 98599 17526 98663 17590
rect 98759 17526 98823 17590
rect 98919 17526 98983 17590
rect 99499 17346 99563 17410
rect 100099 9428 100163 9492
rect 97079 8528 97143 8592
rect 97239 8528 97303 8592
rect 97399 8528 97463 8592
rect 97559 8528 97623 8592
rect 97719 8528 97783 8592
rect 102439 5288 102503 5352
rect 101239 5108 101303 5172
rect 102439 4928 102503 4992
rect 100699 3488 100763 3552
rect 98279 2228 98343 2292
rect 98439 2228 98503 2292
rect 98599 2228 98663 2292
rect 98759 2228 98823 2292
rect 98919 2228 98983 2292
rect 99499 2048 99563 2112
<< metal4 >>
rect 97031 100380 97831 105886
rect 97031 100316 97079 100380
rect 97143 100316 97239 100380
rect 97303 100316 97399 100380
rect 97463 100316 97559 100380
rect 97623 100316 97719 100380
rect 97783 100316 97831 100380
rect 97031 85082 97831 100316
rect 97031 85018 97079 85082
rect 97143 85018 97239 85082
rect 97303 85018 97399 85082
rect 97463 85018 97559 85082
rect 97623 85018 97719 85082
rect 97783 85018 97831 85082
rect 97031 69784 97831 85018
rect 97031 69720 97079 69784
rect 97143 69720 97239 69784
rect 97303 69720 97399 69784
rect 97463 69720 97559 69784
rect 97623 69720 97719 69784
rect 97783 69720 97831 69784
rect 97031 54486 97831 69720
rect 97031 54422 97079 54486
rect 97143 54422 97239 54486
rect 97303 54422 97399 54486
rect 97463 54422 97559 54486
rect 97623 54422 97719 54486
rect 97783 54422 97831 54486
rect 97031 39188 97831 54422
rect 97031 39124 97079 39188
rect 97143 39124 97239 39188
rect 97303 39124 97399 39188
rect 97463 39124 97559 39188
rect 97623 39124 97719 39188
rect 97783 39124 97831 39188
rect 97031 23890 97831 39124
rect 97031 23826 97079 23890
rect 97143 23826 97239 23890
rect 97303 23826 97399 23890
rect 97463 23826 97559 23890
rect 97623 23826 97719 23890
rect 97783 23826 97831 23890
rect 97031 8592 97831 23826
rect 97031 8528 97079 8592
rect 97143 8528 97239 8592
rect 97303 8528 97399 8592
rect 97463 8528 97559 8592
rect 97623 8528 97719 8592
rect 97783 8528 97831 8592
rect 97031 8360 97831 8528
rect 98231 94080 99031 105886
rect 98231 94016 98279 94080
rect 98343 94016 98439 94080
rect 98503 94016 98599 94080
rect 98663 94016 98759 94080
rect 98823 94016 98919 94080
rect 98983 94016 99031 94080
rect 98231 78782 99031 94016
rect 98231 78718 98279 78782
rect 98343 78718 98439 78782
rect 98503 78718 98599 78782
rect 98663 78718 98759 78782
rect 98823 78718 98919 78782
rect 98983 78718 99031 78782
rect 98231 64893 99031 78718
rect 98231 64657 98513 64893
rect 98749 64657 99031 64893
rect 98231 63484 99031 64657
rect 98231 63420 98279 63484
rect 98343 63420 98439 63484
rect 98503 63420 98599 63484
rect 98663 63420 98759 63484
rect 98823 63420 98919 63484
rect 98983 63420 99031 63484
rect 98231 48186 99031 63420
rect 98231 48122 98279 48186
rect 98343 48122 98439 48186
rect 98503 48122 98599 48186
rect 98663 48122 98759 48186
rect 98823 48122 98919 48186
rect 98983 48122 99031 48186
rect 98231 32888 99031 48122
rect 98231 32824 98279 32888
rect 98343 32824 98439 32888
rect 98503 32824 98599 32888
rect 98663 32824 98759 32888
rect 98823 32824 98919 32888
rect 98983 32824 99031 32888
rect 98231 17590 99031 32824
rect 98231 17526 98279 17590
rect 98343 17526 98439 17590
rect 98503 17526 98599 17590
rect 98663 17526 98759 17590
rect 98823 17526 98919 17590
rect 98983 17526 99031 17590
rect 98231 2292 99031 17526
rect 98231 2228 98279 2292
rect 98343 2228 98439 2292
rect 98503 2228 98599 2292
rect 98663 2228 98759 2292
rect 98823 2228 98919 2292
rect 98983 2228 99031 2292
rect 98231 2060 99031 2228
rect 99431 93900 99631 105886
rect 99431 93836 99499 93900
rect 99563 93836 99631 93900
rect 99431 78602 99631 93836
rect 99431 78538 99499 78602
rect 99563 78538 99631 78602
rect 99431 63304 99631 78538
rect 99431 63240 99499 63304
rect 99563 63240 99631 63304
rect 99431 48006 99631 63240
rect 99431 47942 99499 48006
rect 99563 47942 99631 48006
rect 99431 32708 99631 47942
rect 99431 32644 99499 32708
rect 99563 32644 99631 32708
rect 99431 17410 99631 32644
rect 99431 17346 99499 17410
rect 99563 17346 99631 17410
rect 99431 2112 99631 17346
rect 100031 101280 100231 105886
rect 100031 101216 100099 101280
rect 100163 101216 100231 101280
rect 100031 85982 100231 101216
rect 100031 85918 100099 85982
rect 100163 85918 100231 85982
rect 100031 70684 100231 85918
rect 100031 70620 100099 70684
rect 100163 70620 100231 70684
rect 100031 55386 100231 70620
rect 100031 55322 100099 55386
rect 100163 55322 100231 55386
rect 100031 40088 100231 55322
rect 100031 40024 100099 40088
rect 100163 40024 100231 40088
rect 100031 24790 100231 40024
rect 100031 24726 100099 24790
rect 100163 24726 100231 24790
rect 100031 9492 100231 24726
rect 100031 9428 100099 9492
rect 100163 9428 100231 9492
rect 100031 9260 100231 9428
rect 100631 96960 100831 105886
rect 100631 96896 100699 96960
rect 100763 96896 100831 96960
rect 100631 95340 100831 96896
rect 100631 95276 100699 95340
rect 100763 95276 100831 95340
rect 100631 81482 100831 95276
rect 100631 81418 100699 81482
rect 100763 81418 100831 81482
rect 100631 80042 100831 81418
rect 100631 79978 100699 80042
rect 100763 79978 100831 80042
rect 100631 64744 100831 79978
rect 103631 97140 103711 97308
rect 103631 97076 103639 97140
rect 103703 97076 103711 97140
rect 103631 96780 103711 97076
rect 103631 96716 103639 96780
rect 103703 96716 103711 96780
rect 103631 81842 103711 96716
rect 103631 81778 103639 81842
rect 103703 81778 103711 81842
rect 101831 68095 101911 68175
rect 101751 68093 101991 68095
rect 101751 67857 101753 68093
rect 101989 67857 101991 68093
rect 101751 67855 101991 67857
rect 100631 64680 100699 64744
rect 100763 64680 100831 64744
rect 100631 49446 100831 64680
rect 100631 49382 100699 49446
rect 100763 49382 100831 49446
rect 100631 35768 100831 49382
rect 100631 35704 100699 35768
rect 100763 35704 100831 35768
rect 100631 34148 100831 35704
rect 100631 34084 100699 34148
rect 100763 34084 100831 34148
rect 100631 18850 100831 34084
rect 101831 51066 101911 67855
rect 103631 66815 103711 81778
rect 104231 81662 104311 81830
rect 104231 81598 104239 81662
rect 104303 81598 104311 81662
rect 103551 66813 103791 66815
rect 103551 66577 103553 66813
rect 103789 66577 103791 66813
rect 103551 66575 103791 66577
rect 103031 66364 103111 66532
rect 103031 66300 103039 66364
rect 103103 66300 103111 66364
rect 102431 65535 102511 65615
rect 102351 65533 102591 65535
rect 102351 65297 102353 65533
rect 102589 65297 102591 65533
rect 102351 65295 102591 65297
rect 101831 51002 101839 51066
rect 101903 51002 101911 51066
rect 101831 35588 101911 51002
rect 101831 35524 101839 35588
rect 101903 35524 101911 35588
rect 101831 20650 101911 35524
rect 101831 20586 101839 20650
rect 101903 20586 101911 20650
rect 101831 20418 101911 20586
rect 102431 35948 102511 65295
rect 103031 51246 103111 66300
rect 103631 66184 103711 66575
rect 103631 66120 103639 66184
rect 103703 66120 103711 66184
rect 103631 65952 103711 66120
rect 104231 66544 104311 81598
rect 104231 66480 104239 66544
rect 104303 66480 104311 66544
rect 103031 51182 103039 51246
rect 103103 51182 103111 51246
rect 103031 38911 103111 51182
rect 104231 50886 104311 66480
rect 104231 50822 104239 50886
rect 104303 50822 104311 50886
rect 102951 38909 103191 38911
rect 102951 38673 102953 38909
rect 103189 38673 103191 38909
rect 102951 38671 103191 38673
rect 102431 35884 102439 35948
rect 102503 35884 102511 35948
rect 102431 20470 102511 35884
rect 100631 18786 100699 18850
rect 100763 18786 100831 18850
rect 100631 3552 100831 18786
rect 102431 20406 102439 20470
rect 102503 20406 102511 20470
rect 102431 5352 102511 20406
rect 103031 20290 103111 38671
rect 104231 37631 104311 50822
rect 104151 37629 104391 37631
rect 104151 37393 104153 37629
rect 104389 37393 104391 37629
rect 104151 37391 104391 37393
rect 104231 37311 104311 37391
rect 103031 20226 103039 20290
rect 103103 20226 103111 20290
rect 103031 20058 103111 20226
rect 101231 5172 101311 5340
rect 101231 5108 101239 5172
rect 101303 5108 101311 5172
rect 101231 4940 101311 5108
rect 102431 5288 102439 5352
rect 102503 5288 102511 5352
rect 102431 4992 102511 5288
rect 102431 4928 102439 4992
rect 102503 4928 102511 4992
rect 102431 4760 102511 4928
rect 100631 3488 100699 3552
rect 100763 3488 100831 3552
rect 100631 3320 100831 3488
rect 99431 2048 99499 2112
rect 99563 2048 99631 2112
rect 99431 1880 99631 2048
<< via4 >>
rect 98513 64657 98749 64893
rect 101753 67857 101989 68093
rect 103553 66577 103789 66813
rect 102353 65297 102589 65533
rect 102953 38673 103189 38909
rect 104153 37393 104389 37629
<< metal5 >>
rect 101711 68093 106311 68135
rect 101711 67857 101753 68093
rect 101989 67857 106311 68093
rect 101711 67815 106311 67857
rect 103511 66813 113031 66855
rect 103511 66577 103553 66813
rect 103789 66577 113031 66813
rect 103511 66535 113031 66577
rect 102311 65533 114151 65575
rect 102311 65297 102353 65533
rect 102589 65297 114151 65533
rect 102311 65255 114151 65297
rect 98471 64893 105151 64935
rect 98471 64657 98513 64893
rect 98749 64657 105151 64893
rect 98471 64615 105151 64657
rect 102911 38909 110791 38951
rect 102911 38673 102953 38909
rect 103189 38673 110791 38909
rect 102911 38631 110791 38673
rect 104111 37629 108551 37671
rect 104111 37393 104153 37629
rect 104389 37393 108551 37629
rect 104111 37351 108551 37393
use caparray  caparray
timestamp 1797396514
transform 1 0 105611 0 1 38733
box -500 -1382 21340 29402
use ota  xota1 ../ota
timestamp 1797408469
transform 1 0 7 0 1 1840
box -7 -1840 96424 11858
use ota  xota2
timestamp 1797408469
transform 1 0 7 0 1 17138
box -7 -1840 96424 11858
use ota  xota3
timestamp 1797408469
transform 1 0 7 0 1 32436
box -7 -1840 96424 11858
use ota  xota4
timestamp 1797408469
transform 1 0 7 0 1 47734
box -7 -1840 96424 11858
use ota  xota5
timestamp 1797408469
transform 1 0 7 0 1 63032
box -7 -1840 96424 11858
use ota  xota6
timestamp 1797408469
transform 1 0 7 0 1 78330
box -7 -1840 96424 11858
use ota  xota7
timestamp 1797408469
transform 1 0 7 0 1 93628
box -7 -1840 96424 11858
<< labels >>
flabel metal4 101231 5180 101311 5260 0 FreeSans 3 0 0 0 in
port 1 nsew signal bidirectional
flabel metal4 103631 97148 103711 97228 0 FreeSans 3 0 0 0 out
port 2 nsew signal bidirectional
flabel metal4 100691 105726 100771 105806 0 FreeSans 3 0 0 0 vref
port 3 nsew signal bidirectional
flabel metal4 99491 105726 99571 105806 0 FreeSans 3 0 0 0 vcn
port 4 nsew signal bidirectional
flabel metal4 100091 105726 100171 105806 0 FreeSans 3 0 0 0 vcp
port 5 nsew signal bidirectional
flabel metal4 97391 105726 97471 105806 0 FreeSans 3 0 0 0 vdd
port 6 nsew power bidirectional
flabel metal4 98591 105726 98671 105806 0 FreeSans 3 0 0 0 vss
port 7 nsew ground bidirectional
flabel metal4 102431 65455 102511 65535 0 FreeSans 3 0 0 0 n1
flabel metal4 103031 66372 103111 66452 0 FreeSans 3 0 0 0 n3
flabel metal4 101831 68015 101911 68095 0 FreeSans 3 0 0 0 nL2
flabel metal4 104231 81670 104311 81750 0 FreeSans 3 0 0 0 nL4
<< end >>
