magic
tech sky130A
magscale 1 2
timestamp 1797407758
<< checkpaint >>
rect -1260 -1260 66892 106746
rect 73052 36091 97412 69395
<< metal3 >>
rect 60509 95160 68232 95168
rect 60509 95096 67480 95160
rect 67544 95096 67640 95160
rect 67704 95096 67800 95160
rect 67864 95096 67960 95160
rect 68024 95096 68120 95160
rect 68184 95096 68232 95160
rect 60509 95088 68232 95096
rect 65485 94980 67032 94988
rect 65485 94916 66280 94980
rect 66344 94916 66440 94980
rect 66504 94916 66600 94980
rect 66664 94916 66760 94980
rect 66824 94916 66920 94980
rect 66984 94916 67032 94980
rect 65485 94908 67032 94916
rect 65227 94800 72912 94808
rect 65227 94736 72840 94800
rect 72904 94736 72912 94800
rect 65227 94728 72912 94736
rect 53120 94620 69432 94628
rect 53120 94556 69300 94620
rect 69364 94556 69432 94620
rect 53120 94548 69432 94556
rect 38028 94440 68832 94448
rect 38028 94376 68700 94440
rect 68764 94376 68832 94440
rect 38028 94368 68832 94376
rect 55304 94260 70032 94268
rect 55304 94196 69900 94260
rect 69964 94196 70032 94260
rect 55304 94188 70032 94196
rect 50746 94080 70032 94088
rect 50746 94016 69900 94080
rect 69964 94016 70032 94080
rect 50746 94008 70032 94016
rect 24074 93900 72912 93908
rect 24074 93836 72840 93900
rect 72904 93836 72912 93900
rect 24074 93828 72912 93836
rect 60509 79862 68232 79870
rect 60509 79798 67480 79862
rect 67544 79798 67640 79862
rect 67704 79798 67800 79862
rect 67864 79798 67960 79862
rect 68024 79798 68120 79862
rect 68184 79798 68232 79862
rect 60509 79790 68232 79798
rect 65485 79682 67032 79690
rect 65485 79618 66280 79682
rect 66344 79618 66440 79682
rect 66504 79618 66600 79682
rect 66664 79618 66760 79682
rect 66824 79618 66920 79682
rect 66984 79618 67032 79682
rect 65485 79610 67032 79618
rect 65227 79502 72912 79510
rect 65227 79438 72840 79502
rect 72904 79438 72912 79502
rect 65227 79430 72912 79438
rect 53120 79322 69432 79330
rect 53120 79258 69300 79322
rect 69364 79258 69432 79322
rect 53120 79250 69432 79258
rect 38028 79142 68832 79150
rect 38028 79078 68700 79142
rect 68764 79078 68832 79142
rect 38028 79070 68832 79078
rect 55304 78962 70032 78970
rect 55304 78898 69900 78962
rect 69964 78898 70032 78962
rect 55304 78890 70032 78898
rect 50746 78782 73512 78790
rect 50746 78718 73440 78782
rect 73504 78718 73512 78782
rect 50746 78710 73512 78718
rect 24074 78602 70032 78610
rect 24074 78538 69900 78602
rect 69964 78538 70032 78602
rect 24074 78530 70032 78538
rect 60509 64564 68232 64572
rect 60509 64500 67480 64564
rect 67544 64500 67640 64564
rect 67704 64500 67800 64564
rect 67864 64500 67960 64564
rect 68024 64500 68120 64564
rect 68184 64500 68232 64564
rect 60509 64492 68232 64500
rect 65485 64384 67032 64392
rect 65485 64320 66280 64384
rect 66344 64320 66440 64384
rect 66504 64320 66600 64384
rect 66664 64320 66760 64384
rect 66824 64320 66920 64384
rect 66984 64320 67032 64384
rect 65485 64312 67032 64320
rect 65227 64204 73512 64212
rect 65227 64140 73440 64204
rect 73504 64140 73512 64204
rect 65227 64132 73512 64140
rect 53120 64024 69432 64032
rect 53120 63960 69300 64024
rect 69364 63960 69432 64024
rect 53120 63952 69432 63960
rect 38028 63844 68832 63852
rect 38028 63780 68700 63844
rect 68764 63780 68832 63844
rect 38028 63772 68832 63780
rect 55304 63664 70032 63672
rect 55304 63600 69900 63664
rect 69964 63600 70032 63664
rect 55304 63592 70032 63600
rect 50746 63484 72312 63492
rect 50746 63420 72240 63484
rect 72304 63420 72312 63484
rect 50746 63412 72312 63420
rect 24074 63304 72912 63312
rect 24074 63240 72840 63304
rect 72904 63240 72912 63304
rect 24074 63232 72912 63240
rect 60509 49266 68232 49274
rect 60509 49202 67480 49266
rect 67544 49202 67640 49266
rect 67704 49202 67800 49266
rect 67864 49202 67960 49266
rect 68024 49202 68120 49266
rect 68184 49202 68232 49266
rect 60509 49194 68232 49202
rect 65485 49086 67032 49094
rect 65485 49022 66280 49086
rect 66344 49022 66440 49086
rect 66504 49022 66600 49086
rect 66664 49022 66760 49086
rect 66824 49022 66920 49086
rect 66984 49022 67032 49086
rect 65485 49014 67032 49022
rect 65227 48906 72312 48914
rect 65227 48842 72240 48906
rect 72304 48842 72312 48906
rect 65227 48834 72312 48842
rect 53120 48726 69432 48734
rect 53120 48662 69300 48726
rect 69364 48662 69432 48726
rect 53120 48654 69432 48662
rect 38028 48546 68832 48554
rect 38028 48482 68700 48546
rect 68764 48482 68832 48546
rect 38028 48474 68832 48482
rect 55304 48366 70032 48374
rect 55304 48302 69900 48366
rect 69964 48302 70032 48366
rect 55304 48294 70032 48302
rect 50746 48186 71112 48194
rect 50746 48122 71040 48186
rect 71104 48122 71112 48186
rect 50746 48114 71112 48122
rect 24074 48006 73512 48014
rect 24074 47942 73440 48006
rect 73504 47942 73512 48006
rect 24074 47934 73512 47942
rect 60509 33968 68232 33976
rect 60509 33904 67480 33968
rect 67544 33904 67640 33968
rect 67704 33904 67800 33968
rect 67864 33904 67960 33968
rect 68024 33904 68120 33968
rect 68184 33904 68232 33968
rect 60509 33896 68232 33904
rect 65485 33788 67032 33796
rect 65485 33724 66280 33788
rect 66344 33724 66440 33788
rect 66504 33724 66600 33788
rect 66664 33724 66760 33788
rect 66824 33724 66920 33788
rect 66984 33724 67032 33788
rect 65485 33716 67032 33724
rect 65227 33608 71712 33616
rect 65227 33544 71640 33608
rect 71704 33544 71712 33608
rect 65227 33536 71712 33544
rect 53120 33428 69432 33436
rect 53120 33364 69300 33428
rect 69364 33364 69432 33428
rect 53120 33356 69432 33364
rect 38028 33248 68832 33256
rect 38028 33184 68700 33248
rect 68764 33184 68832 33248
rect 38028 33176 68832 33184
rect 55304 33068 70032 33076
rect 55304 33004 69900 33068
rect 69964 33004 70032 33068
rect 55304 32996 70032 33004
rect 50746 32888 70032 32896
rect 50746 32824 69900 32888
rect 69964 32824 70032 32888
rect 50746 32816 70032 32824
rect 24074 32708 71112 32716
rect 24074 32644 71040 32708
rect 71104 32644 71112 32708
rect 24074 32636 71112 32644
rect 60509 18670 68232 18678
rect 60509 18606 67480 18670
rect 67544 18606 67640 18670
rect 67704 18606 67800 18670
rect 67864 18606 67960 18670
rect 68024 18606 68120 18670
rect 68184 18606 68232 18670
rect 60509 18598 68232 18606
rect 65485 18490 67032 18498
rect 65485 18426 66280 18490
rect 66344 18426 66440 18490
rect 66504 18426 66600 18490
rect 66664 18426 66760 18490
rect 66824 18426 66920 18490
rect 66984 18426 67032 18490
rect 65485 18418 67032 18426
rect 65227 18310 71112 18318
rect 65227 18246 71040 18310
rect 71104 18246 71112 18310
rect 65227 18238 71112 18246
rect 53120 18130 69432 18138
rect 53120 18066 69300 18130
rect 69364 18066 69432 18130
rect 53120 18058 69432 18066
rect 38028 17950 68832 17958
rect 38028 17886 68700 17950
rect 68764 17886 68832 17950
rect 38028 17878 68832 17886
rect 55304 17770 70032 17778
rect 55304 17706 69900 17770
rect 69964 17706 70032 17770
rect 55304 17698 70032 17706
rect 50746 17590 71712 17598
rect 50746 17526 71640 17590
rect 71704 17526 71712 17590
rect 50746 17518 71712 17526
rect 24074 17410 72312 17418
rect 24074 17346 72240 17410
rect 72304 17346 72312 17410
rect 24074 17338 72312 17346
rect 60509 3372 68232 3380
rect 60509 3308 67480 3372
rect 67544 3308 67640 3372
rect 67704 3308 67800 3372
rect 67864 3308 67960 3372
rect 68024 3308 68120 3372
rect 68184 3308 68232 3372
rect 60509 3300 68232 3308
rect 65485 3192 67032 3200
rect 65485 3128 66280 3192
rect 66344 3128 66440 3192
rect 66504 3128 66600 3192
rect 66664 3128 66760 3192
rect 66824 3128 66920 3192
rect 66984 3128 67032 3192
rect 65485 3120 67032 3128
rect 65227 3012 71712 3020
rect 65227 2948 71640 3012
rect 71704 2948 71712 3012
rect 65227 2940 71712 2948
rect 53120 2832 69432 2840
rect 53120 2768 69300 2832
rect 69364 2768 69432 2832
rect 53120 2760 69432 2768
rect 38028 2652 68832 2660
rect 38028 2588 68700 2652
rect 68764 2588 68832 2652
rect 38028 2580 68832 2588
rect 55304 2472 70032 2480
rect 55304 2408 69900 2472
rect 69964 2408 70032 2472
rect 55304 2400 70032 2408
rect 50746 2292 70512 2300
rect 50746 2228 70440 2292
rect 70504 2228 70512 2292
rect 50746 2220 70512 2228
rect 24074 2112 71712 2120
rect 24074 2048 71640 2112
rect 71704 2048 71712 2112
rect 24074 2040 71712 2048
<< via3 >>
rect 67480 95096 67544 95160
rect 67640 95096 67704 95160
rect 67800 95096 67864 95160
rect 67960 95096 68024 95160
rect 68120 95096 68184 95160
rect 66280 94916 66344 94980
rect 66440 94916 66504 94980
rect 66600 94916 66664 94980
rect 66760 94916 66824 94980
rect 66920 94916 66984 94980
rect 72840 94736 72904 94800
rect 69300 94556 69364 94620
rect 68700 94376 68764 94440
rect 69900 94196 69964 94260
rect 69900 94016 69964 94080
rect 72840 93836 72904 93900
rect 67480 79798 67544 79862
rect 67640 79798 67704 79862
rect 67800 79798 67864 79862
rect 67960 79798 68024 79862
rect 68120 79798 68184 79862
rect 66280 79618 66344 79682
rect 66440 79618 66504 79682
rect 66600 79618 66664 79682
rect 66760 79618 66824 79682
rect 66920 79618 66984 79682
rect 72840 79438 72904 79502
rect 69300 79258 69364 79322
rect 68700 79078 68764 79142
rect 69900 78898 69964 78962
rect 73440 78718 73504 78782
rect 69900 78538 69964 78602
rect 67480 64500 67544 64564
rect 67640 64500 67704 64564
rect 67800 64500 67864 64564
rect 67960 64500 68024 64564
rect 68120 64500 68184 64564
rect 66280 64320 66344 64384
rect 66440 64320 66504 64384
rect 66600 64320 66664 64384
rect 66760 64320 66824 64384
rect 66920 64320 66984 64384
rect 73440 64140 73504 64204
rect 69300 63960 69364 64024
rect 68700 63780 68764 63844
rect 69900 63600 69964 63664
rect 72240 63420 72304 63484
rect 72840 63240 72904 63304
rect 67480 49202 67544 49266
rect 67640 49202 67704 49266
rect 67800 49202 67864 49266
rect 67960 49202 68024 49266
rect 68120 49202 68184 49266
rect 66280 49022 66344 49086
rect 66440 49022 66504 49086
rect 66600 49022 66664 49086
rect 66760 49022 66824 49086
rect 66920 49022 66984 49086
rect 72240 48842 72304 48906
rect 69300 48662 69364 48726
rect 68700 48482 68764 48546
rect 69900 48302 69964 48366
rect 71040 48122 71104 48186
rect 73440 47942 73504 48006
rect 67480 33904 67544 33968
rect 67640 33904 67704 33968
rect 67800 33904 67864 33968
rect 67960 33904 68024 33968
rect 68120 33904 68184 33968
rect 66280 33724 66344 33788
rect 66440 33724 66504 33788
rect 66600 33724 66664 33788
rect 66760 33724 66824 33788
rect 66920 33724 66984 33788
rect 71640 33544 71704 33608
rect 69300 33364 69364 33428
rect 68700 33184 68764 33248
rect 69900 33004 69964 33068
rect 69900 32824 69964 32888
rect 71040 32644 71104 32708
rect 67480 18606 67544 18670
rect 67640 18606 67704 18670
rect 67800 18606 67864 18670
rect 67960 18606 68024 18670
rect 68120 18606 68184 18670
rect 66280 18426 66344 18490
rect 66440 18426 66504 18490
rect 66600 18426 66664 18490
rect 66760 18426 66824 18490
rect 66920 18426 66984 18490
rect 71040 18246 71104 18310
rect 69300 18066 69364 18130
rect 68700 17886 68764 17950
rect 69900 17706 69964 17770
rect 71640 17526 71704 17590
rect 72240 17346 72304 17410
rect 67480 3308 67544 3372
rect 67640 3308 67704 3372
rect 67800 3308 67864 3372
rect 67960 3308 68024 3372
rect 68120 3308 68184 3372
rect 66280 3128 66344 3192
rect 66440 3128 66504 3192
rect 66600 3128 66664 3192
rect 66760 3128 66824 3192
rect 66920 3128 66984 3192
rect 71640 2948 71704 3012
rect 69300 2768 69364 2832
rect 68700 2588 68764 2652
rect 69900 2408 69964 2472
rect 70440 2228 70504 2292
rect 71640 2048 71704 2112
<< metal4 >>
rect 66232 94980 67032 105886
rect 66232 94916 66280 94980
rect 66344 94916 66440 94980
rect 66504 94916 66600 94980
rect 66664 94916 66760 94980
rect 66824 94916 66920 94980
rect 66984 94916 67032 94980
rect 66232 79682 67032 94916
rect 66232 79618 66280 79682
rect 66344 79618 66440 79682
rect 66504 79618 66600 79682
rect 66664 79618 66760 79682
rect 66824 79618 66920 79682
rect 66984 79618 67032 79682
rect 66232 64384 67032 79618
rect 66232 64320 66280 64384
rect 66344 64320 66440 64384
rect 66504 64320 66600 64384
rect 66664 64320 66760 64384
rect 66824 64320 66920 64384
rect 66984 64320 67032 64384
rect 66232 49086 67032 64320
rect 66232 49022 66280 49086
rect 66344 49022 66440 49086
rect 66504 49022 66600 49086
rect 66664 49022 66760 49086
rect 66824 49022 66920 49086
rect 66984 49022 67032 49086
rect 66232 33788 67032 49022
rect 66232 33724 66280 33788
rect 66344 33724 66440 33788
rect 66504 33724 66600 33788
rect 66664 33724 66760 33788
rect 66824 33724 66920 33788
rect 66984 33724 67032 33788
rect 66232 18490 67032 33724
rect 66232 18426 66280 18490
rect 66344 18426 66440 18490
rect 66504 18426 66600 18490
rect 66664 18426 66760 18490
rect 66824 18426 66920 18490
rect 66984 18426 67032 18490
rect 66232 3192 67032 18426
rect 66232 3128 66280 3192
rect 66344 3128 66440 3192
rect 66504 3128 66600 3192
rect 66664 3128 66760 3192
rect 66824 3128 66920 3192
rect 66984 3128 67032 3192
rect 67432 95160 68232 105886
rect 67432 95096 67480 95160
rect 67544 95096 67640 95160
rect 67704 95096 67800 95160
rect 67864 95096 67960 95160
rect 68024 95096 68120 95160
rect 68184 95096 68232 95160
rect 67432 79862 68232 95096
rect 67432 79798 67480 79862
rect 67544 79798 67640 79862
rect 67704 79798 67800 79862
rect 67864 79798 67960 79862
rect 68024 79798 68120 79862
rect 68184 79798 68232 79862
rect 67432 64893 68232 79798
rect 67432 64657 67714 64893
rect 67950 64657 68232 64893
rect 67432 64564 68232 64657
rect 67432 64500 67480 64564
rect 67544 64500 67640 64564
rect 67704 64500 67800 64564
rect 67864 64500 67960 64564
rect 68024 64500 68120 64564
rect 68184 64500 68232 64564
rect 67432 49266 68232 64500
rect 67432 49202 67480 49266
rect 67544 49202 67640 49266
rect 67704 49202 67800 49266
rect 67864 49202 67960 49266
rect 68024 49202 68120 49266
rect 68184 49202 68232 49266
rect 67432 33968 68232 49202
rect 67432 33904 67480 33968
rect 67544 33904 67640 33968
rect 67704 33904 67800 33968
rect 67864 33904 67960 33968
rect 68024 33904 68120 33968
rect 68184 33904 68232 33968
rect 67432 18670 68232 33904
rect 67432 18606 67480 18670
rect 67544 18606 67640 18670
rect 67704 18606 67800 18670
rect 67864 18606 67960 18670
rect 68024 18606 68120 18670
rect 68184 18606 68232 18670
rect 67432 3372 68232 18606
rect 67432 3308 67480 3372
rect 67544 3308 67640 3372
rect 67704 3308 67800 3372
rect 67864 3308 67960 3372
rect 68024 3308 68120 3372
rect 68184 3308 68232 3372
rect 67432 3140 68232 3308
rect 68632 94440 68832 105886
rect 68632 94376 68700 94440
rect 68764 94376 68832 94440
rect 68632 79142 68832 94376
rect 68632 79078 68700 79142
rect 68764 79078 68832 79142
rect 68632 63844 68832 79078
rect 68632 63780 68700 63844
rect 68764 63780 68832 63844
rect 68632 48546 68832 63780
rect 68632 48482 68700 48546
rect 68764 48482 68832 48546
rect 68632 33248 68832 48482
rect 68632 33184 68700 33248
rect 68764 33184 68832 33248
rect 68632 17950 68832 33184
rect 68632 17886 68700 17950
rect 68764 17886 68832 17950
rect 66232 2960 67032 3128
rect 68632 2652 68832 17886
rect 68632 2588 68700 2652
rect 68764 2588 68832 2652
rect 69232 94620 69432 105886
rect 69232 94556 69300 94620
rect 69364 94556 69432 94620
rect 69232 79322 69432 94556
rect 69232 79258 69300 79322
rect 69364 79258 69432 79322
rect 69232 64024 69432 79258
rect 69232 63960 69300 64024
rect 69364 63960 69432 64024
rect 69232 48726 69432 63960
rect 69232 48662 69300 48726
rect 69364 48662 69432 48726
rect 69232 33428 69432 48662
rect 69232 33364 69300 33428
rect 69364 33364 69432 33428
rect 69232 18130 69432 33364
rect 69232 18066 69300 18130
rect 69364 18066 69432 18130
rect 69232 2832 69432 18066
rect 69232 2768 69300 2832
rect 69364 2768 69432 2832
rect 69232 2600 69432 2768
rect 69832 94260 70032 105886
rect 69832 94196 69900 94260
rect 69964 94196 70032 94260
rect 69832 94080 70032 94196
rect 69832 94016 69900 94080
rect 69964 94016 70032 94080
rect 69832 78962 70032 94016
rect 69832 78898 69900 78962
rect 69964 78898 70032 78962
rect 69832 78602 70032 78898
rect 69832 78538 69900 78602
rect 69964 78538 70032 78602
rect 69832 63664 70032 78538
rect 72832 94800 72912 94968
rect 72832 94736 72840 94800
rect 72904 94736 72912 94800
rect 72832 93900 72912 94736
rect 72832 93836 72840 93900
rect 72904 93836 72912 93900
rect 72832 79502 72912 93836
rect 72832 79438 72840 79502
rect 72904 79438 72912 79502
rect 71032 68095 71112 68175
rect 70952 68093 71192 68095
rect 70952 67857 70954 68093
rect 71190 67857 71192 68093
rect 70952 67855 71192 67857
rect 69832 63600 69900 63664
rect 69964 63600 70032 63664
rect 69832 48366 70032 63600
rect 69832 48302 69900 48366
rect 69964 48302 70032 48366
rect 69832 33068 70032 48302
rect 69832 33004 69900 33068
rect 69964 33004 70032 33068
rect 69832 32888 70032 33004
rect 69832 32824 69900 32888
rect 69964 32824 70032 32888
rect 69832 17770 70032 32824
rect 71032 48186 71112 67855
rect 72832 66815 72912 79438
rect 73432 78782 73512 78950
rect 73432 78718 73440 78782
rect 73504 78718 73512 78782
rect 72752 66813 72992 66815
rect 72752 66577 72754 66813
rect 72990 66577 72992 66813
rect 72752 66575 72992 66577
rect 71632 65535 71712 65615
rect 71552 65533 71792 65535
rect 71552 65297 71554 65533
rect 71790 65297 71792 65533
rect 71552 65295 71792 65297
rect 71032 48122 71040 48186
rect 71104 48122 71112 48186
rect 71032 32708 71112 48122
rect 71032 32644 71040 32708
rect 71104 32644 71112 32708
rect 71032 18310 71112 32644
rect 71032 18246 71040 18310
rect 71104 18246 71112 18310
rect 71032 18078 71112 18246
rect 71632 33608 71712 65295
rect 72232 63484 72312 63652
rect 72232 63420 72240 63484
rect 72304 63420 72312 63484
rect 72232 48906 72312 63420
rect 72832 63304 72912 66575
rect 72832 63240 72840 63304
rect 72904 63240 72912 63304
rect 72832 63072 72912 63240
rect 73432 64204 73512 78718
rect 73432 64140 73440 64204
rect 73504 64140 73512 64204
rect 72232 48842 72240 48906
rect 72304 48842 72312 48906
rect 72232 38911 72312 48842
rect 73432 48006 73512 64140
rect 73432 47942 73440 48006
rect 73504 47942 73512 48006
rect 72152 38909 72392 38911
rect 72152 38673 72154 38909
rect 72390 38673 72392 38909
rect 72152 38671 72392 38673
rect 71632 33544 71640 33608
rect 71704 33544 71712 33608
rect 69832 17706 69900 17770
rect 69964 17706 70032 17770
rect 68632 2420 68832 2588
rect 69832 2472 70032 17706
rect 69832 2408 69900 2472
rect 69964 2408 70032 2472
rect 71632 17590 71712 33544
rect 71632 17526 71640 17590
rect 71704 17526 71712 17590
rect 71632 3012 71712 17526
rect 72232 17410 72312 38671
rect 73432 37631 73512 47942
rect 73352 37629 73592 37631
rect 73352 37393 73354 37629
rect 73590 37393 73592 37629
rect 73352 37391 73592 37393
rect 73432 37311 73512 37391
rect 72232 17346 72240 17410
rect 72304 17346 72312 17410
rect 72232 17178 72312 17346
rect 71632 2948 71640 3012
rect 71704 2948 71712 3012
rect 69832 2240 70032 2408
rect 70432 2292 70512 2460
rect 70432 2228 70440 2292
rect 70504 2228 70512 2292
rect 70432 2060 70512 2228
rect 71632 2112 71712 2948
rect 71632 2048 71640 2112
rect 71704 2048 71712 2112
rect 71632 1880 71712 2048
<< via4 >>
rect 67714 64657 67950 64893
rect 70954 67857 71190 68093
rect 72754 66577 72990 66813
rect 71554 65297 71790 65533
rect 72154 38673 72390 38909
rect 73354 37393 73590 37629
<< metal5 >>
rect 70912 68093 75512 68135
rect 70912 67857 70954 68093
rect 71190 67857 75512 68093
rect 70912 67815 75512 67857
rect 72712 66813 82232 66855
rect 72712 66577 72754 66813
rect 72990 66577 82232 66813
rect 72712 66535 82232 66577
rect 71512 65533 83352 65575
rect 71512 65297 71554 65533
rect 71790 65297 83352 65533
rect 71512 65255 83352 65297
rect 67672 64893 74352 64935
rect 67672 64657 67714 64893
rect 67950 64657 74352 64893
rect 67672 64615 74352 64657
rect 72112 38909 79992 38951
rect 72112 38673 72154 38909
rect 72390 38673 79992 38909
rect 72112 38631 79992 38673
rect 73312 37629 77752 37671
rect 73312 37393 73354 37629
rect 73590 37393 77752 37629
rect 73312 37351 77752 37393
use caparray  caparray
timestamp 1797396514
transform 1 0 74812 0 1 38733
box -500 -1382 21340 29402
use ota  xota1 ../ota
timestamp 1797407537
transform 1 0 0 0 1 1840
box 0 -1840 65632 11858
use ota  xota2
timestamp 1797407537
transform 1 0 0 0 1 17138
box 0 -1840 65632 11858
use ota  xota3
timestamp 1797407537
transform 1 0 0 0 1 32436
box 0 -1840 65632 11858
use ota  xota4
timestamp 1797407537
transform 1 0 0 0 1 47734
box 0 -1840 65632 11858
use ota  xota5
timestamp 1797407537
transform 1 0 0 0 1 63032
box 0 -1840 65632 11858
use ota  xota6
timestamp 1797407537
transform 1 0 0 0 1 78330
box 0 -1840 65632 11858
use ota  xota7
timestamp 1797407537
transform 1 0 0 0 1 93628
box 0 -1840 65632 11858
<< labels >>
flabel metal4 70432 2300 70512 2380 0 FreeSans 3 0 0 0 in
port 1 nsew signal bidirectional
flabel metal4 72832 94808 72912 94888 0 FreeSans 3 0 0 0 out
port 2 nsew signal bidirectional
flabel metal4 69892 105726 69972 105806 0 FreeSans 3 0 0 0 vref
port 3 nsew signal bidirectional
flabel metal4 68692 105726 68772 105806 0 FreeSans 3 0 0 0 vcn
port 4 nsew signal bidirectional
flabel metal4 69292 105726 69372 105806 0 FreeSans 3 0 0 0 vcp
port 5 nsew signal bidirectional
flabel metal4 66592 105726 66672 105806 0 FreeSans 3 0 0 0 vdd
port 6 nsew power bidirectional
flabel metal4 67792 105726 67872 105806 0 FreeSans 3 0 0 0 vss
port 7 nsew ground bidirectional
flabel metal4 71632 65455 71712 65535 0 FreeSans 3 0 0 0 n1
flabel metal4 72232 63492 72312 63572 0 FreeSans 3 0 0 0 n3
flabel metal4 71032 68015 71112 68095 0 FreeSans 3 0 0 0 nL2
flabel metal4 73432 78790 73512 78870 0 FreeSans 3 0 0 0 nL4
<< end >>
