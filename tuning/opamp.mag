magic
tech sky130A
magscale 1 2
timestamp 1797407544
<< dnwell >>
rect 2554 -1820 3666 -80
rect 5026 -1820 6138 -80
<< nwell >>
rect 0 2100 592 2938
rect 892 2100 1484 2938
rect 1784 2100 2376 3878
rect 2474 -286 3746 0
rect 2474 -1614 2760 -286
rect 3460 -1614 3746 -286
rect 2474 -1900 3746 -1614
rect 4946 -286 6218 0
rect 4946 -1614 5232 -286
rect 5932 -1614 6218 -286
rect 4946 -1900 6218 -1614
<< pwell >>
rect 2760 -1614 3460 -286
rect 5232 -1614 5932 -286
rect 7418 -1020 8210 0
rect 8510 -1420 9302 0
rect 9602 -5164 10004 0
<< nmos >>
rect 3010 -1350 3210 -550
rect 5482 -1350 5682 -550
rect 7614 -810 8014 -210
rect 8706 -1210 9106 -210
<< pmos >>
rect 196 2319 396 2719
rect 1088 2319 1288 2719
rect 1980 2319 2180 3659
<< ndiff >>
rect 2952 -562 3010 -550
rect 2952 -1338 2964 -562
rect 2998 -1338 3010 -562
rect 2952 -1350 3010 -1338
rect 3210 -562 3268 -550
rect 3210 -1338 3222 -562
rect 3256 -1338 3268 -562
rect 3210 -1350 3268 -1338
rect 5424 -562 5482 -550
rect 5424 -1338 5436 -562
rect 5470 -1338 5482 -562
rect 5424 -1350 5482 -1338
rect 5682 -562 5740 -550
rect 5682 -1338 5694 -562
rect 5728 -1338 5740 -562
rect 5682 -1350 5740 -1338
rect 7556 -222 7614 -210
rect 7556 -798 7568 -222
rect 7602 -798 7614 -222
rect 7556 -810 7614 -798
rect 8014 -222 8072 -210
rect 8014 -798 8026 -222
rect 8060 -798 8072 -222
rect 8014 -810 8072 -798
rect 8648 -222 8706 -210
rect 8648 -1198 8660 -222
rect 8694 -1198 8706 -222
rect 8648 -1210 8706 -1198
rect 9106 -222 9164 -210
rect 9106 -1198 9118 -222
rect 9152 -1198 9164 -222
rect 9106 -1210 9164 -1198
<< pdiff >>
rect 138 2707 196 2719
rect 138 2331 150 2707
rect 184 2331 196 2707
rect 138 2319 196 2331
rect 396 2707 454 2719
rect 396 2331 408 2707
rect 442 2331 454 2707
rect 396 2319 454 2331
rect 1030 2707 1088 2719
rect 1030 2331 1042 2707
rect 1076 2331 1088 2707
rect 1030 2319 1088 2331
rect 1288 2707 1346 2719
rect 1288 2331 1300 2707
rect 1334 2331 1346 2707
rect 1288 2319 1346 2331
rect 1922 3647 1980 3659
rect 1922 2331 1934 3647
rect 1968 2331 1980 3647
rect 1922 2319 1980 2331
rect 2180 3647 2238 3659
rect 2180 2331 2192 3647
rect 2226 2331 2238 3647
rect 2180 2319 2238 2331
<< ndiffc >>
rect 2964 -1338 2998 -562
rect 3222 -1338 3256 -562
rect 5436 -1338 5470 -562
rect 5694 -1338 5728 -562
rect 7568 -798 7602 -222
rect 8026 -798 8060 -222
rect 8660 -1198 8694 -222
rect 9118 -1198 9152 -222
<< pdiffc >>
rect 150 2331 184 2707
rect 408 2331 442 2707
rect 1042 2331 1076 2707
rect 1300 2331 1334 2707
rect 1934 2331 1968 3647
rect 2192 2331 2226 3647
<< psubdiff >>
rect 7454 -70 7550 -36
rect 8078 -70 8174 -36
rect 7454 -132 7488 -70
rect 2850 -410 2946 -376
rect 3274 -410 3370 -376
rect 2850 -472 2884 -410
rect 3336 -472 3370 -410
rect 2850 -1490 2884 -1428
rect 3336 -1490 3370 -1428
rect 2850 -1524 2946 -1490
rect 3274 -1524 3370 -1490
rect 5322 -410 5418 -376
rect 5746 -410 5842 -376
rect 5322 -472 5356 -410
rect 5808 -472 5842 -410
rect 5322 -1490 5356 -1428
rect 8140 -132 8174 -70
rect 7454 -950 7488 -888
rect 8140 -950 8174 -888
rect 7454 -984 7550 -950
rect 8078 -984 8174 -950
rect 8546 -70 8642 -36
rect 9170 -70 9266 -36
rect 8546 -132 8580 -70
rect 9232 -132 9266 -70
rect 8546 -1350 8580 -1288
rect 9232 -1350 9266 -1288
rect 8546 -1384 8642 -1350
rect 9170 -1384 9266 -1350
rect 9638 -70 9734 -36
rect 9872 -70 9968 -36
rect 9638 -132 9672 -70
rect 5808 -1490 5842 -1428
rect 5322 -1524 5418 -1490
rect 5746 -1524 5842 -1490
rect 9934 -132 9968 -70
rect 9638 -5094 9672 -5032
rect 9934 -5094 9968 -5032
rect 9638 -5128 9734 -5094
rect 9872 -5128 9968 -5094
<< nsubdiff >>
rect 1820 3808 1916 3842
rect 2244 3808 2340 3842
rect 1820 3746 1854 3808
rect 36 2868 132 2902
rect 460 2868 556 2902
rect 36 2806 70 2868
rect 522 2806 556 2868
rect 36 2170 70 2232
rect 522 2170 556 2232
rect 36 2136 132 2170
rect 460 2136 556 2170
rect 928 2868 1024 2902
rect 1352 2868 1448 2902
rect 928 2806 962 2868
rect 1414 2806 1448 2868
rect 928 2170 962 2232
rect 1414 2170 1448 2232
rect 928 2136 1024 2170
rect 1352 2136 1448 2170
rect 2306 3746 2340 3808
rect 1820 2170 1854 2232
rect 2306 2170 2340 2232
rect 1820 2136 1916 2170
rect 2244 2136 2340 2170
rect 2572 -126 2662 -98
rect 2572 -160 2600 -126
rect 2634 -160 2662 -126
rect 2572 -188 2662 -160
rect 5044 -126 5134 -98
rect 5044 -160 5072 -126
rect 5106 -160 5134 -126
rect 5044 -188 5134 -160
<< psubdiffcont >>
rect 7550 -70 8078 -36
rect 2946 -410 3274 -376
rect 2850 -1428 2884 -472
rect 3336 -1428 3370 -472
rect 2946 -1524 3274 -1490
rect 5418 -410 5746 -376
rect 5322 -1428 5356 -472
rect 5808 -1428 5842 -472
rect 7454 -888 7488 -132
rect 8140 -888 8174 -132
rect 7550 -984 8078 -950
rect 8642 -70 9170 -36
rect 8546 -1288 8580 -132
rect 9232 -1288 9266 -132
rect 8642 -1384 9170 -1350
rect 9734 -70 9872 -36
rect 5418 -1524 5746 -1490
rect 9638 -5032 9672 -132
rect 9934 -5032 9968 -132
rect 9734 -5128 9872 -5094
<< nsubdiffcont >>
rect 1916 3808 2244 3842
rect 132 2868 460 2902
rect 36 2232 70 2806
rect 522 2232 556 2806
rect 132 2136 460 2170
rect 1024 2868 1352 2902
rect 928 2232 962 2806
rect 1414 2232 1448 2806
rect 1024 2136 1352 2170
rect 1820 2232 1854 3746
rect 2306 2232 2340 3746
rect 1916 2136 2244 2170
rect 2600 -160 2634 -126
rect 5072 -160 5106 -126
<< poly >>
rect 196 2800 396 2816
rect 196 2766 212 2800
rect 380 2766 396 2800
rect 196 2719 396 2766
rect 196 2272 396 2319
rect 196 2238 212 2272
rect 380 2238 396 2272
rect 196 2222 396 2238
rect 1088 2800 1288 2816
rect 1088 2766 1104 2800
rect 1272 2766 1288 2800
rect 1088 2719 1288 2766
rect 1088 2272 1288 2319
rect 1088 2238 1104 2272
rect 1272 2238 1288 2272
rect 1088 2222 1288 2238
rect 1980 3740 2180 3756
rect 1980 3706 1996 3740
rect 2164 3706 2180 3740
rect 1980 3659 2180 3706
rect 1980 2272 2180 2319
rect 1980 2238 1996 2272
rect 2164 2238 2180 2272
rect 1980 2222 2180 2238
rect 3010 -478 3210 -462
rect 3010 -512 3026 -478
rect 3194 -512 3210 -478
rect 3010 -550 3210 -512
rect 3010 -1388 3210 -1350
rect 3010 -1422 3026 -1388
rect 3194 -1422 3210 -1388
rect 3010 -1438 3210 -1422
rect 5482 -478 5682 -462
rect 5482 -512 5498 -478
rect 5666 -512 5682 -478
rect 5482 -550 5682 -512
rect 5482 -1388 5682 -1350
rect 5482 -1422 5498 -1388
rect 5666 -1422 5682 -1388
rect 5482 -1438 5682 -1422
rect 7614 -138 8014 -122
rect 7614 -172 7630 -138
rect 7998 -172 8014 -138
rect 7614 -210 8014 -172
rect 7614 -848 8014 -810
rect 7614 -882 7630 -848
rect 7998 -882 8014 -848
rect 7614 -898 8014 -882
rect 8706 -138 9106 -122
rect 8706 -172 8722 -138
rect 9090 -172 9106 -138
rect 8706 -210 9106 -172
rect 8706 -1248 9106 -1210
rect 8706 -1282 8722 -1248
rect 9090 -1282 9106 -1248
rect 8706 -1298 9106 -1282
<< polycont >>
rect 212 2766 380 2800
rect 212 2238 380 2272
rect 1104 2766 1272 2800
rect 1104 2238 1272 2272
rect 1996 3706 2164 3740
rect 1996 2238 2164 2272
rect 3026 -512 3194 -478
rect 3026 -1422 3194 -1388
rect 5498 -512 5666 -478
rect 5498 -1422 5666 -1388
rect 7630 -172 7998 -138
rect 7630 -882 7998 -848
rect 8722 -172 9090 -138
rect 8722 -1282 9090 -1248
<< xpolycontact >>
rect 9768 -598 9838 -166
rect 9768 -4998 9838 -4566
<< ppolyres >>
rect 9768 -4566 9838 -598
<< locali >>
rect 1820 3808 1916 3842
rect 2244 3808 2340 3842
rect 1820 3746 1854 3808
rect 36 2868 132 2902
rect 460 2868 556 2902
rect 36 2806 70 2868
rect 522 2806 556 2868
rect 196 2766 212 2800
rect 380 2766 396 2800
rect 150 2707 184 2723
rect 150 2315 184 2331
rect 408 2707 442 2723
rect 408 2315 442 2331
rect 196 2238 212 2272
rect 380 2238 396 2272
rect 36 2170 70 2232
rect 522 2170 556 2232
rect 70 2136 132 2170
rect 460 2136 556 2170
rect 928 2868 1024 2902
rect 1352 2868 1448 2902
rect 928 2806 962 2868
rect 1414 2806 1448 2868
rect 1088 2766 1104 2800
rect 1272 2766 1288 2800
rect 1042 2707 1076 2723
rect 1042 2315 1076 2331
rect 1300 2707 1334 2723
rect 1300 2315 1334 2331
rect 1088 2238 1104 2272
rect 1272 2238 1288 2272
rect 928 2170 962 2232
rect 1414 2170 1448 2232
rect 962 2136 1024 2170
rect 1352 2136 1448 2170
rect 2306 3746 2340 3808
rect 1980 3706 1996 3740
rect 2164 3706 2180 3740
rect 1934 3647 1968 3663
rect 1934 2315 1968 2331
rect 2192 3647 2226 3663
rect 2192 2315 2226 2331
rect 1980 2238 1996 2272
rect 2164 2238 2180 2272
rect 1820 2170 1854 2232
rect 2306 2170 2340 2232
rect 1854 2136 1916 2170
rect 2244 2136 2340 2170
rect 7488 -70 7550 -36
rect 8078 -70 8174 -36
rect 2584 -126 2650 -110
rect 2584 -160 2600 -126
rect 2634 -160 2650 -126
rect 2584 -176 2650 -160
rect 5056 -126 5122 -110
rect 5056 -160 5072 -126
rect 5106 -160 5122 -126
rect 5056 -176 5122 -160
rect 7454 -132 7488 -70
rect 2884 -410 2946 -376
rect 3274 -410 3370 -376
rect 2850 -472 2884 -410
rect 3336 -472 3370 -410
rect 3010 -512 3026 -478
rect 3194 -512 3210 -478
rect 2964 -562 2998 -546
rect 2964 -1354 2998 -1338
rect 3222 -562 3256 -546
rect 3222 -1354 3256 -1338
rect 3010 -1422 3026 -1388
rect 3194 -1422 3210 -1388
rect 2850 -1490 2884 -1428
rect 3336 -1490 3370 -1428
rect 2850 -1524 2946 -1490
rect 3274 -1524 3370 -1490
rect 5356 -410 5418 -376
rect 5746 -410 5842 -376
rect 5322 -472 5356 -410
rect 5808 -472 5842 -410
rect 5482 -512 5498 -478
rect 5666 -512 5682 -478
rect 5436 -562 5470 -546
rect 5436 -1354 5470 -1338
rect 5694 -562 5728 -546
rect 5694 -1354 5728 -1338
rect 5482 -1422 5498 -1388
rect 5666 -1422 5682 -1388
rect 5322 -1490 5356 -1428
rect 8140 -132 8174 -70
rect 7614 -172 7630 -138
rect 7998 -172 8014 -138
rect 7568 -222 7602 -206
rect 7568 -814 7602 -798
rect 8026 -222 8060 -206
rect 8026 -814 8060 -798
rect 7614 -882 7630 -848
rect 7998 -882 8014 -848
rect 7454 -950 7488 -888
rect 8140 -950 8174 -888
rect 7454 -984 7550 -950
rect 8078 -984 8174 -950
rect 8580 -70 8642 -36
rect 9170 -70 9266 -36
rect 8546 -132 8580 -70
rect 9232 -132 9266 -70
rect 8706 -172 8722 -138
rect 9090 -172 9106 -138
rect 8660 -222 8694 -206
rect 8660 -1214 8694 -1198
rect 9118 -222 9152 -206
rect 9118 -1214 9152 -1198
rect 8706 -1282 8722 -1248
rect 9090 -1282 9106 -1248
rect 8546 -1350 8580 -1288
rect 9232 -1350 9266 -1288
rect 8546 -1384 8642 -1350
rect 9170 -1384 9266 -1350
rect 9672 -70 9734 -36
rect 9872 -70 9968 -36
rect 9638 -132 9672 -70
rect 5808 -1490 5842 -1428
rect 5322 -1524 5418 -1490
rect 5746 -1524 5842 -1490
rect 9934 -132 9968 -70
rect 9638 -5094 9672 -5032
rect 9934 -5094 9968 -5032
rect 9638 -5128 9734 -5094
rect 9872 -5128 9968 -5094
<< viali >>
rect 212 2766 380 2800
rect 150 2331 184 2707
rect 408 2331 442 2707
rect 212 2238 380 2272
rect 36 2136 70 2170
rect 1104 2766 1272 2800
rect 1042 2331 1076 2707
rect 1300 2331 1334 2707
rect 1104 2238 1272 2272
rect 928 2136 962 2170
rect 1996 3706 2164 3740
rect 1934 2331 1968 3647
rect 2192 2331 2226 3647
rect 1996 2238 2164 2272
rect 1820 2136 1854 2170
rect 7454 -70 7488 -36
rect 2600 -160 2634 -126
rect 5072 -160 5106 -126
rect 2850 -410 2884 -376
rect 3026 -512 3194 -478
rect 2964 -1338 2998 -562
rect 3222 -1338 3256 -562
rect 3026 -1422 3194 -1388
rect 5322 -410 5356 -376
rect 5498 -512 5666 -478
rect 5436 -1338 5470 -562
rect 5694 -1338 5728 -562
rect 5498 -1422 5666 -1388
rect 7630 -172 7998 -138
rect 7568 -798 7602 -222
rect 8026 -798 8060 -222
rect 7630 -882 7998 -848
rect 8546 -70 8580 -36
rect 8722 -172 9090 -138
rect 8660 -1198 8694 -222
rect 9118 -1198 9152 -222
rect 8722 -1282 9090 -1248
rect 9638 -70 9672 -36
rect 9784 -581 9822 -184
rect 9784 -4980 9822 -4583
<< metal1 >>
rect 1984 3740 2176 3746
rect 1984 3706 1996 3740
rect 2164 3706 2176 3740
rect 1984 3700 2176 3706
rect 1928 3647 1974 3659
rect 1928 3027 1934 3647
rect 1913 3015 1934 3027
rect 1968 3027 1974 3647
rect 2186 3647 2232 3659
rect 2186 3027 2192 3647
rect 1968 3015 1989 3027
rect 1913 2963 1925 3015
rect 1977 2963 1989 3015
rect 1913 2951 1934 2963
rect 200 2800 392 2806
rect 200 2766 212 2800
rect 380 2766 392 2800
rect 200 2760 392 2766
rect 1092 2800 1284 2806
rect 1092 2766 1104 2800
rect 1272 2766 1284 2800
rect 1092 2760 1284 2766
rect 144 2707 190 2719
rect 144 2557 150 2707
rect 129 2545 150 2557
rect 184 2557 190 2707
rect 402 2707 448 2719
rect 402 2557 408 2707
rect 184 2545 205 2557
rect 129 2493 141 2545
rect 193 2493 205 2545
rect 129 2481 150 2493
rect 144 2331 150 2481
rect 184 2481 205 2493
rect 387 2545 408 2557
rect 442 2557 448 2707
rect 1036 2707 1082 2719
rect 1036 2557 1042 2707
rect 442 2545 463 2557
rect 387 2493 399 2545
rect 451 2493 463 2545
rect 387 2481 408 2493
rect 184 2331 190 2481
rect 144 2319 190 2331
rect 402 2331 408 2481
rect 442 2481 463 2493
rect 1021 2545 1042 2557
rect 1076 2557 1082 2707
rect 1294 2707 1340 2719
rect 1294 2557 1300 2707
rect 1076 2545 1097 2557
rect 1021 2493 1033 2545
rect 1085 2493 1097 2545
rect 1021 2481 1042 2493
rect 442 2331 448 2481
rect 402 2319 448 2331
rect 1036 2331 1042 2481
rect 1076 2481 1097 2493
rect 1279 2545 1300 2557
rect 1334 2557 1340 2707
rect 1334 2545 1355 2557
rect 1279 2493 1291 2545
rect 1343 2493 1355 2545
rect 1279 2481 1300 2493
rect 1076 2331 1082 2481
rect 1036 2319 1082 2331
rect 1294 2331 1300 2481
rect 1334 2481 1355 2493
rect 1334 2331 1340 2481
rect 1294 2319 1340 2331
rect 1928 2331 1934 2951
rect 1968 2951 1989 2963
rect 2171 3015 2192 3027
rect 2226 3027 2232 3647
rect 2226 3015 2247 3027
rect 2171 2963 2183 3015
rect 2235 2963 2247 3015
rect 2171 2951 2192 2963
rect 1968 2331 1974 2951
rect 1928 2319 1974 2331
rect 2186 2331 2192 2951
rect 2226 2951 2247 2963
rect 2226 2331 2232 2951
rect 2186 2319 2232 2331
rect 258 2281 334 2293
rect 258 2278 270 2281
rect 200 2272 270 2278
rect 322 2278 334 2281
rect 1150 2281 1226 2293
rect 1150 2278 1162 2281
rect 322 2272 392 2278
rect 200 2238 212 2272
rect 380 2238 392 2272
rect 200 2232 270 2238
rect 258 2229 270 2232
rect 322 2232 392 2238
rect 1092 2272 1162 2278
rect 1214 2278 1226 2281
rect 2042 2281 2118 2293
rect 2042 2278 2054 2281
rect 1214 2272 1284 2278
rect 1092 2238 1104 2272
rect 1272 2238 1284 2272
rect 1092 2232 1162 2238
rect 322 2229 334 2232
rect 258 2217 334 2229
rect 1150 2229 1162 2232
rect 1214 2232 1284 2238
rect 1984 2272 2054 2278
rect 2106 2278 2118 2281
rect 2106 2272 2176 2278
rect 1984 2238 1996 2272
rect 2164 2238 2176 2272
rect 1984 2232 2054 2238
rect 1214 2229 1226 2232
rect 1150 2217 1226 2229
rect 2042 2229 2054 2232
rect 2106 2232 2176 2238
rect 2106 2229 2118 2232
rect 2042 2217 2118 2229
rect 15 2179 91 2191
rect 15 2127 27 2179
rect 79 2127 91 2179
rect 15 2115 91 2127
rect 907 2179 983 2191
rect 907 2127 919 2179
rect 971 2127 983 2179
rect 907 2115 983 2127
rect 1799 2179 1875 2191
rect 1799 2127 1811 2179
rect 1863 2127 1875 2179
rect 1799 2115 1875 2127
rect 7433 -27 7509 -15
rect 7433 -79 7445 -27
rect 7497 -79 7509 -27
rect 7433 -91 7509 -79
rect 8525 -27 8601 -15
rect 8525 -79 8537 -27
rect 8589 -79 8601 -27
rect 8525 -91 8601 -79
rect 9617 -27 9693 -15
rect 9617 -79 9629 -27
rect 9681 -79 9693 -27
rect 9617 -91 9693 -79
rect 2579 -117 2655 -105
rect 2579 -169 2591 -117
rect 2643 -169 2655 -117
rect 2579 -181 2655 -169
rect 5051 -117 5127 -105
rect 5051 -169 5063 -117
rect 5115 -169 5127 -117
rect 7776 -129 7852 -117
rect 7776 -132 7788 -129
rect 5051 -181 5127 -169
rect 7618 -138 7788 -132
rect 7840 -132 7852 -129
rect 8868 -129 8944 -117
rect 8868 -132 8880 -129
rect 7840 -138 8010 -132
rect 7618 -172 7630 -138
rect 7998 -172 8010 -138
rect 7618 -178 7788 -172
rect 7776 -181 7788 -178
rect 7840 -178 8010 -172
rect 8710 -138 8880 -132
rect 8932 -132 8944 -129
rect 8932 -138 9102 -132
rect 8710 -172 8722 -138
rect 9090 -172 9102 -138
rect 8710 -178 8880 -172
rect 7840 -181 7852 -178
rect 7776 -193 7852 -181
rect 8868 -181 8880 -178
rect 8932 -178 9102 -172
rect 8932 -181 8944 -178
rect 8868 -193 8944 -181
rect 9778 -184 9828 -172
rect 7562 -222 7608 -210
rect 2829 -367 2905 -355
rect 2829 -419 2841 -367
rect 2893 -419 2905 -367
rect 2829 -431 2905 -419
rect 5301 -367 5377 -355
rect 5301 -419 5313 -367
rect 5365 -419 5377 -367
rect 5301 -431 5377 -419
rect 3072 -469 3148 -457
rect 3072 -472 3084 -469
rect 3014 -478 3084 -472
rect 3136 -472 3148 -469
rect 5544 -469 5620 -457
rect 5544 -472 5556 -469
rect 3136 -478 3206 -472
rect 3014 -512 3026 -478
rect 3194 -512 3206 -478
rect 3014 -518 3084 -512
rect 3072 -521 3084 -518
rect 3136 -518 3206 -512
rect 5486 -478 5556 -472
rect 5608 -472 5620 -469
rect 7562 -472 7568 -222
rect 5608 -478 5678 -472
rect 5486 -512 5498 -478
rect 5666 -512 5678 -478
rect 5486 -518 5556 -512
rect 3136 -521 3148 -518
rect 3072 -533 3148 -521
rect 5544 -521 5556 -518
rect 5608 -518 5678 -512
rect 7547 -484 7568 -472
rect 7602 -472 7608 -222
rect 8020 -222 8066 -210
rect 8020 -472 8026 -222
rect 7602 -484 7623 -472
rect 5608 -521 5620 -518
rect 5544 -533 5620 -521
rect 7547 -536 7559 -484
rect 7611 -536 7623 -484
rect 7547 -548 7568 -536
rect 2958 -562 3004 -550
rect 2958 -912 2964 -562
rect 2943 -924 2964 -912
rect 2998 -912 3004 -562
rect 3216 -562 3262 -550
rect 3216 -912 3222 -562
rect 2998 -924 3019 -912
rect 2943 -976 2955 -924
rect 3007 -976 3019 -924
rect 2943 -988 2964 -976
rect 2958 -1338 2964 -988
rect 2998 -988 3019 -976
rect 3201 -924 3222 -912
rect 3256 -912 3262 -562
rect 5430 -562 5476 -550
rect 5430 -912 5436 -562
rect 3256 -924 3277 -912
rect 3201 -976 3213 -924
rect 3265 -976 3277 -924
rect 3201 -988 3222 -976
rect 2998 -1338 3004 -988
rect 2958 -1350 3004 -1338
rect 3216 -1338 3222 -988
rect 3256 -988 3277 -976
rect 5415 -924 5436 -912
rect 5470 -912 5476 -562
rect 5688 -562 5734 -550
rect 5688 -912 5694 -562
rect 5470 -924 5491 -912
rect 5415 -976 5427 -924
rect 5479 -976 5491 -924
rect 5415 -988 5436 -976
rect 3256 -1338 3262 -988
rect 3216 -1350 3262 -1338
rect 5430 -1338 5436 -988
rect 5470 -988 5491 -976
rect 5673 -924 5694 -912
rect 5728 -912 5734 -562
rect 7562 -798 7568 -548
rect 7602 -548 7623 -536
rect 8005 -484 8026 -472
rect 8060 -472 8066 -222
rect 8654 -222 8700 -210
rect 8060 -484 8081 -472
rect 8005 -536 8017 -484
rect 8069 -536 8081 -484
rect 8005 -548 8026 -536
rect 7602 -798 7608 -548
rect 7562 -810 7608 -798
rect 8020 -798 8026 -548
rect 8060 -548 8081 -536
rect 8060 -798 8066 -548
rect 8654 -672 8660 -222
rect 8639 -684 8660 -672
rect 8694 -672 8700 -222
rect 9112 -222 9158 -210
rect 9112 -672 9118 -222
rect 8694 -684 8715 -672
rect 8639 -736 8651 -684
rect 8703 -736 8715 -684
rect 8639 -748 8660 -736
rect 8020 -810 8066 -798
rect 7618 -848 8010 -842
rect 7618 -882 7630 -848
rect 7998 -882 8010 -848
rect 7618 -888 8010 -882
rect 5728 -924 5749 -912
rect 5673 -976 5685 -924
rect 5737 -976 5749 -924
rect 5673 -988 5694 -976
rect 5470 -1338 5476 -988
rect 5430 -1350 5476 -1338
rect 5688 -1338 5694 -988
rect 5728 -988 5749 -976
rect 5728 -1338 5734 -988
rect 8654 -1198 8660 -748
rect 8694 -748 8715 -736
rect 9097 -684 9118 -672
rect 9152 -672 9158 -222
rect 9778 -344 9784 -184
rect 9765 -356 9784 -344
rect 9822 -344 9828 -184
rect 9822 -356 9841 -344
rect 9765 -408 9777 -356
rect 9829 -408 9841 -356
rect 9765 -420 9784 -408
rect 9778 -581 9784 -420
rect 9822 -420 9841 -408
rect 9822 -581 9828 -420
rect 9778 -593 9828 -581
rect 9152 -684 9173 -672
rect 9097 -736 9109 -684
rect 9161 -736 9173 -684
rect 9097 -748 9118 -736
rect 8694 -1198 8700 -748
rect 8654 -1210 8700 -1198
rect 9112 -1198 9118 -748
rect 9152 -748 9173 -736
rect 9152 -1198 9158 -748
rect 9112 -1210 9158 -1198
rect 8710 -1248 9102 -1242
rect 8710 -1282 8722 -1248
rect 9090 -1282 9102 -1248
rect 8710 -1288 9102 -1282
rect 5688 -1350 5734 -1338
rect 3014 -1388 3206 -1382
rect 3014 -1422 3026 -1388
rect 3194 -1422 3206 -1388
rect 3014 -1428 3206 -1422
rect 5486 -1388 5678 -1382
rect 5486 -1422 5498 -1388
rect 5666 -1422 5678 -1388
rect 5486 -1428 5678 -1422
rect 9778 -4583 9828 -4571
rect 9778 -4752 9784 -4583
rect 9773 -4812 9784 -4752
rect 9778 -4980 9784 -4812
rect 9822 -4752 9828 -4583
rect 10050 -4752 10126 -4744
rect 9822 -4756 10126 -4752
rect 9822 -4808 10062 -4756
rect 10114 -4808 10126 -4756
rect 9822 -4812 10126 -4808
rect 9822 -4980 9828 -4812
rect 10050 -4820 10126 -4812
rect 9778 -4992 9828 -4980
<< via1 >>
rect 1925 2963 1934 3015
rect 1934 2963 1968 3015
rect 1968 2963 1977 3015
rect 141 2493 150 2545
rect 150 2493 184 2545
rect 184 2493 193 2545
rect 399 2493 408 2545
rect 408 2493 442 2545
rect 442 2493 451 2545
rect 1033 2493 1042 2545
rect 1042 2493 1076 2545
rect 1076 2493 1085 2545
rect 1291 2493 1300 2545
rect 1300 2493 1334 2545
rect 1334 2493 1343 2545
rect 2183 2963 2192 3015
rect 2192 2963 2226 3015
rect 2226 2963 2235 3015
rect 270 2272 322 2281
rect 270 2238 322 2272
rect 270 2229 322 2238
rect 1162 2272 1214 2281
rect 1162 2238 1214 2272
rect 1162 2229 1214 2238
rect 2054 2272 2106 2281
rect 2054 2238 2106 2272
rect 2054 2229 2106 2238
rect 27 2170 79 2179
rect 27 2136 36 2170
rect 36 2136 70 2170
rect 70 2136 79 2170
rect 27 2127 79 2136
rect 919 2170 971 2179
rect 919 2136 928 2170
rect 928 2136 962 2170
rect 962 2136 971 2170
rect 919 2127 971 2136
rect 1811 2170 1863 2179
rect 1811 2136 1820 2170
rect 1820 2136 1854 2170
rect 1854 2136 1863 2170
rect 1811 2127 1863 2136
rect 7445 -36 7497 -27
rect 7445 -70 7454 -36
rect 7454 -70 7488 -36
rect 7488 -70 7497 -36
rect 7445 -79 7497 -70
rect 8537 -36 8589 -27
rect 8537 -70 8546 -36
rect 8546 -70 8580 -36
rect 8580 -70 8589 -36
rect 8537 -79 8589 -70
rect 9629 -36 9681 -27
rect 9629 -70 9638 -36
rect 9638 -70 9672 -36
rect 9672 -70 9681 -36
rect 9629 -79 9681 -70
rect 2591 -126 2643 -117
rect 2591 -160 2600 -126
rect 2600 -160 2634 -126
rect 2634 -160 2643 -126
rect 2591 -169 2643 -160
rect 5063 -126 5115 -117
rect 5063 -160 5072 -126
rect 5072 -160 5106 -126
rect 5106 -160 5115 -126
rect 5063 -169 5115 -160
rect 7788 -138 7840 -129
rect 7788 -172 7840 -138
rect 7788 -181 7840 -172
rect 8880 -138 8932 -129
rect 8880 -172 8932 -138
rect 8880 -181 8932 -172
rect 2841 -376 2893 -367
rect 2841 -410 2850 -376
rect 2850 -410 2884 -376
rect 2884 -410 2893 -376
rect 2841 -419 2893 -410
rect 5313 -376 5365 -367
rect 5313 -410 5322 -376
rect 5322 -410 5356 -376
rect 5356 -410 5365 -376
rect 5313 -419 5365 -410
rect 3084 -478 3136 -469
rect 3084 -512 3136 -478
rect 3084 -521 3136 -512
rect 5556 -478 5608 -469
rect 5556 -512 5608 -478
rect 5556 -521 5608 -512
rect 7559 -536 7568 -484
rect 7568 -536 7602 -484
rect 7602 -536 7611 -484
rect 2955 -976 2964 -924
rect 2964 -976 2998 -924
rect 2998 -976 3007 -924
rect 3213 -976 3222 -924
rect 3222 -976 3256 -924
rect 3256 -976 3265 -924
rect 5427 -976 5436 -924
rect 5436 -976 5470 -924
rect 5470 -976 5479 -924
rect 8017 -536 8026 -484
rect 8026 -536 8060 -484
rect 8060 -536 8069 -484
rect 8651 -736 8660 -684
rect 8660 -736 8694 -684
rect 8694 -736 8703 -684
rect 5685 -976 5694 -924
rect 5694 -976 5728 -924
rect 5728 -976 5737 -924
rect 9777 -408 9784 -356
rect 9784 -408 9822 -356
rect 9822 -408 9829 -356
rect 9109 -736 9118 -684
rect 9118 -736 9152 -684
rect 9152 -736 9161 -684
rect 10062 -4808 10114 -4756
<< metal2 >>
rect 1913 3015 1989 3027
rect 1913 2963 1925 3015
rect 1977 2963 1989 3015
rect 1913 2951 1989 2963
rect 2171 3015 2247 3027
rect 2171 2963 2183 3015
rect 2235 2963 2247 3015
rect 2171 2951 2247 2963
rect 129 2545 205 2557
rect 129 2493 141 2545
rect 193 2493 205 2545
rect 129 2481 205 2493
rect 387 2545 463 2557
rect 387 2493 399 2545
rect 451 2493 463 2545
rect 387 2481 463 2493
rect 1021 2545 1097 2557
rect 1021 2493 1033 2545
rect 1085 2493 1097 2545
rect 1021 2481 1097 2493
rect 1279 2545 1355 2557
rect 1279 2493 1291 2545
rect 1343 2493 1355 2545
rect 1279 2481 1355 2493
rect 15 2179 91 2191
rect 15 2127 27 2179
rect 79 2127 91 2179
rect 15 2115 91 2127
rect 23 1006 83 2115
rect 137 1366 197 2481
rect 258 2281 334 2293
rect 258 2229 270 2281
rect 322 2229 334 2281
rect 258 2217 334 2229
rect 266 1366 326 2217
rect 121 1348 213 1366
rect 121 1292 139 1348
rect 195 1292 213 1348
rect 121 1274 213 1292
rect 250 1348 342 1366
rect 250 1292 268 1348
rect 324 1292 342 1348
rect 250 1274 342 1292
rect 395 1006 455 2481
rect 907 2179 983 2191
rect 907 2127 919 2179
rect 971 2127 983 2179
rect 907 2115 983 2127
rect 915 1006 975 2115
rect 1029 1546 1089 2481
rect 1150 2281 1226 2293
rect 1150 2229 1162 2281
rect 1214 2229 1226 2281
rect 1150 2217 1226 2229
rect 1013 1528 1105 1546
rect 1013 1472 1031 1528
rect 1087 1472 1105 1528
rect 1013 1454 1105 1472
rect 1158 1366 1218 2217
rect 1142 1348 1234 1366
rect 1142 1292 1160 1348
rect 1216 1292 1234 1348
rect 1142 1274 1234 1292
rect 1287 1006 1347 2481
rect 1799 2179 1875 2191
rect 1799 2127 1811 2179
rect 1863 2127 1875 2179
rect 1799 2115 1875 2127
rect 1807 1006 1867 2115
rect 7 988 99 1006
rect 7 932 25 988
rect 81 932 99 988
rect 7 914 99 932
rect 379 988 471 1006
rect 379 932 397 988
rect 453 932 471 988
rect 379 914 471 932
rect 899 988 991 1006
rect 899 932 917 988
rect 973 932 991 988
rect 899 914 991 932
rect 1271 988 1363 1006
rect 1271 932 1289 988
rect 1345 932 1363 988
rect 1271 914 1363 932
rect 1791 988 1883 1006
rect 1791 932 1809 988
rect 1865 932 1883 988
rect 1791 914 1883 932
rect 1921 646 1981 2951
rect 2042 2281 2118 2293
rect 2042 2229 2054 2281
rect 2106 2229 2118 2281
rect 2042 2217 2118 2229
rect 2050 1546 2110 2217
rect 2034 1528 2126 1546
rect 2034 1472 2052 1528
rect 2108 1472 2126 1528
rect 2034 1454 2126 1472
rect 2179 1006 2239 2951
rect 2970 2248 3062 2266
rect 2970 2192 2988 2248
rect 3044 2192 3062 2248
rect 2970 2174 3062 2192
rect 6810 2248 6902 2266
rect 6810 2192 6828 2248
rect 6884 2192 6902 2248
rect 6810 2174 6902 2192
rect 8082 2248 8174 2266
rect 8082 2192 8100 2248
rect 8156 2192 8174 2248
rect 8082 2174 8174 2192
rect 11922 2248 12014 2266
rect 11922 2192 11940 2248
rect 11996 2192 12014 2248
rect 11922 2174 12014 2192
rect 2986 1906 3046 2174
rect 2970 1888 3062 1906
rect 2970 1832 2988 1888
rect 3044 1832 3062 1888
rect 2970 1814 3062 1832
rect 2821 1708 2913 1726
rect 2821 1652 2839 1708
rect 2895 1652 2913 1708
rect 2821 1634 2913 1652
rect 3193 1708 3285 1726
rect 3193 1652 3211 1708
rect 3267 1652 3285 1708
rect 3193 1634 3285 1652
rect 5293 1708 5385 1726
rect 5293 1652 5311 1708
rect 5367 1652 5385 1708
rect 5293 1634 5385 1652
rect 5665 1708 5757 1726
rect 5665 1652 5683 1708
rect 5739 1652 5757 1708
rect 5665 1634 5757 1652
rect 2163 988 2255 1006
rect 2163 932 2181 988
rect 2237 932 2255 988
rect 2163 914 2255 932
rect 2571 988 2663 1006
rect 2571 932 2589 988
rect 2645 932 2663 988
rect 2571 914 2663 932
rect 1905 628 1997 646
rect 1905 572 1923 628
rect 1979 572 1997 628
rect 1905 554 1997 572
rect 2587 -105 2647 914
rect 2579 -117 2655 -105
rect 2579 -169 2591 -117
rect 2643 -169 2655 -117
rect 2579 -181 2655 -169
rect 2837 -355 2897 1634
rect 2935 1348 3027 1366
rect 2935 1292 2953 1348
rect 3009 1292 3027 1348
rect 2935 1274 3027 1292
rect 2829 -367 2905 -355
rect 2829 -419 2841 -367
rect 2893 -419 2905 -367
rect 2829 -431 2905 -419
rect 2951 -912 3011 1274
rect 3064 268 3156 286
rect 3064 212 3082 268
rect 3138 212 3156 268
rect 3064 194 3156 212
rect 3080 -457 3140 194
rect 3072 -469 3148 -457
rect 3072 -521 3084 -469
rect 3136 -521 3148 -469
rect 3072 -533 3148 -521
rect 3209 -912 3269 1634
rect 5043 988 5135 1006
rect 5043 932 5061 988
rect 5117 932 5135 988
rect 5043 914 5135 932
rect 5059 -105 5119 914
rect 5051 -117 5127 -105
rect 5051 -169 5063 -117
rect 5115 -169 5127 -117
rect 5051 -181 5127 -169
rect 5309 -355 5369 1634
rect 5407 1528 5499 1546
rect 5407 1472 5425 1528
rect 5481 1472 5499 1528
rect 5407 1454 5499 1472
rect 5301 -367 5377 -355
rect 5301 -419 5313 -367
rect 5365 -419 5377 -367
rect 5301 -431 5377 -419
rect 5423 -912 5483 1454
rect 5536 448 5628 466
rect 5536 392 5554 448
rect 5610 392 5628 448
rect 5536 374 5628 392
rect 5552 -457 5612 374
rect 5544 -469 5620 -457
rect 5544 -521 5556 -469
rect 5608 -521 5620 -469
rect 5544 -533 5620 -521
rect 5681 -912 5741 1634
rect 6826 646 6886 2174
rect 8098 1906 8158 2174
rect 8082 1888 8174 1906
rect 8082 1832 8100 1888
rect 8156 1832 8174 1888
rect 8082 1814 8174 1832
rect 9757 1888 9849 1906
rect 9757 1832 9775 1888
rect 9831 1832 9849 1888
rect 9757 1814 9849 1832
rect 7539 1708 7631 1726
rect 7539 1652 7557 1708
rect 7613 1652 7631 1708
rect 7539 1634 7631 1652
rect 7425 1168 7517 1186
rect 7425 1112 7443 1168
rect 7499 1112 7517 1168
rect 7425 1094 7517 1112
rect 6810 628 6902 646
rect 6810 572 6828 628
rect 6884 572 6902 628
rect 6810 554 6902 572
rect 7441 -15 7501 1094
rect 7433 -27 7509 -15
rect 7433 -79 7445 -27
rect 7497 -79 7509 -27
rect 7433 -91 7509 -79
rect 7555 -472 7615 1634
rect 7997 1168 8089 1186
rect 7997 1112 8015 1168
rect 8071 1112 8089 1168
rect 7997 1094 8089 1112
rect 8517 1168 8609 1186
rect 8517 1112 8535 1168
rect 8591 1112 8609 1168
rect 8517 1094 8609 1112
rect 9089 1168 9181 1186
rect 9089 1112 9107 1168
rect 9163 1112 9181 1168
rect 9089 1094 9181 1112
rect 9609 1168 9701 1186
rect 9609 1112 9627 1168
rect 9683 1112 9701 1168
rect 9609 1094 9701 1112
rect 7768 808 7860 826
rect 7768 752 7786 808
rect 7842 752 7860 808
rect 7768 734 7860 752
rect 7784 -117 7844 734
rect 7776 -129 7852 -117
rect 7776 -181 7788 -129
rect 7840 -181 7852 -129
rect 7776 -193 7852 -181
rect 8013 -472 8073 1094
rect 8533 -15 8593 1094
rect 8860 808 8952 826
rect 8860 752 8878 808
rect 8934 752 8952 808
rect 8860 734 8952 752
rect 8631 628 8723 646
rect 8631 572 8649 628
rect 8705 572 8723 628
rect 8631 554 8723 572
rect 8525 -27 8601 -15
rect 8525 -79 8537 -27
rect 8589 -79 8601 -27
rect 8525 -91 8601 -79
rect 7547 -484 7623 -472
rect 7547 -536 7559 -484
rect 7611 -536 7623 -484
rect 7547 -548 7623 -536
rect 8005 -484 8081 -472
rect 8005 -536 8017 -484
rect 8069 -536 8081 -484
rect 8005 -548 8081 -536
rect 8647 -672 8707 554
rect 8876 -117 8936 734
rect 8868 -129 8944 -117
rect 8868 -181 8880 -129
rect 8932 -181 8944 -129
rect 8868 -193 8944 -181
rect 9105 -672 9165 1094
rect 9625 -15 9685 1094
rect 9617 -27 9693 -15
rect 9617 -79 9629 -27
rect 9681 -79 9693 -27
rect 9617 -91 9693 -79
rect 9773 -344 9833 1814
rect 10042 1528 10134 1546
rect 10042 1472 10060 1528
rect 10116 1472 10134 1528
rect 10042 1454 10134 1472
rect 9765 -356 9841 -344
rect 9765 -408 9777 -356
rect 9829 -408 9841 -356
rect 9765 -420 9841 -408
rect 8639 -684 8715 -672
rect 8639 -736 8651 -684
rect 8703 -736 8715 -684
rect 8639 -748 8715 -736
rect 9097 -684 9173 -672
rect 9097 -736 9109 -684
rect 9161 -736 9173 -684
rect 9097 -748 9173 -736
rect 2943 -924 3019 -912
rect 2943 -976 2955 -924
rect 3007 -976 3019 -924
rect 2943 -988 3019 -976
rect 3201 -924 3277 -912
rect 3201 -976 3213 -924
rect 3265 -976 3277 -924
rect 3201 -988 3277 -976
rect 5415 -924 5491 -912
rect 5415 -976 5427 -924
rect 5479 -976 5491 -924
rect 5415 -988 5491 -976
rect 5673 -924 5749 -912
rect 5673 -976 5685 -924
rect 5737 -976 5749 -924
rect 5673 -988 5749 -976
rect 10058 -4744 10118 1454
rect 11938 646 11998 2174
rect 11922 628 12014 646
rect 11922 572 11940 628
rect 11996 572 12014 628
rect 11922 554 12014 572
rect 10050 -4756 10126 -4744
rect 10050 -4808 10062 -4756
rect 10114 -4808 10126 -4756
rect 10050 -4820 10126 -4808
<< via2 >>
rect 139 1292 195 1348
rect 268 1292 324 1348
rect 1031 1472 1087 1528
rect 1160 1292 1216 1348
rect 25 932 81 988
rect 397 932 453 988
rect 917 932 973 988
rect 1289 932 1345 988
rect 1809 932 1865 988
rect 2052 1472 2108 1528
rect 2988 2192 3044 2248
rect 6828 2192 6884 2248
rect 8100 2192 8156 2248
rect 11940 2192 11996 2248
rect 2988 1832 3044 1888
rect 2839 1652 2895 1708
rect 3211 1652 3267 1708
rect 5311 1652 5367 1708
rect 5683 1652 5739 1708
rect 2181 932 2237 988
rect 2589 932 2645 988
rect 1923 572 1979 628
rect 2953 1292 3009 1348
rect 3082 212 3138 268
rect 5061 932 5117 988
rect 5425 1472 5481 1528
rect 5554 392 5610 448
rect 8100 1832 8156 1888
rect 9775 1832 9831 1888
rect 7557 1652 7613 1708
rect 7443 1112 7499 1168
rect 6828 572 6884 628
rect 8015 1112 8071 1168
rect 8535 1112 8591 1168
rect 9107 1112 9163 1168
rect 9627 1112 9683 1168
rect 7786 752 7842 808
rect 8878 752 8934 808
rect 8649 572 8705 628
rect 10060 1472 10116 1528
rect 11940 572 11996 628
<< metal3 >>
rect 2676 7020 7488 7048
rect 2676 2556 7404 7020
rect 7468 2556 7488 7020
rect 2676 2528 7488 2556
rect 7788 7020 12600 7048
rect 7788 2556 12516 7020
rect 12580 2556 12600 7020
rect 7788 2528 12600 2556
rect 2956 2252 3076 2280
rect 2956 2188 2984 2252
rect 3048 2188 3076 2252
rect 2956 2160 3076 2188
rect 6796 2248 6916 2528
rect 6796 2192 6828 2248
rect 6884 2192 6916 2248
rect 6796 2160 6916 2192
rect 8068 2252 8188 2280
rect 8068 2188 8096 2252
rect 8160 2188 8188 2252
rect 8068 2160 8188 2188
rect 11908 2248 12028 2528
rect 11908 2192 11940 2248
rect 11996 2192 12028 2248
rect 11908 2160 12028 2192
rect 2956 1888 9863 1900
rect 2956 1832 2988 1888
rect 3044 1832 8100 1888
rect 8156 1832 9775 1888
rect 9831 1832 9863 1888
rect 2956 1820 9863 1832
rect 2807 1708 7645 1720
rect 2807 1652 2839 1708
rect 2895 1652 3211 1708
rect 3267 1652 5311 1708
rect 5367 1652 5683 1708
rect 5739 1652 7557 1708
rect 7613 1652 7645 1708
rect 2807 1640 7645 1652
rect 999 1528 10148 1540
rect 999 1472 1031 1528
rect 1087 1472 2052 1528
rect 2108 1472 5425 1528
rect 5481 1472 10060 1528
rect 10116 1472 10148 1528
rect 999 1460 10148 1472
rect 107 1348 3041 1360
rect 107 1292 139 1348
rect 195 1292 268 1348
rect 324 1292 1160 1348
rect 1216 1292 2953 1348
rect 3009 1292 3041 1348
rect 107 1280 3041 1292
rect 7411 1168 9715 1180
rect 7411 1112 7443 1168
rect 7499 1112 8015 1168
rect 8071 1112 8535 1168
rect 8591 1112 9107 1168
rect 9163 1112 9627 1168
rect 9683 1112 9715 1168
rect 7411 1100 9715 1112
rect -7 988 5149 1000
rect -7 932 25 988
rect 81 932 397 988
rect 453 932 917 988
rect 973 932 1289 988
rect 1345 932 1809 988
rect 1865 932 2181 988
rect 2237 932 2589 988
rect 2645 932 5061 988
rect 5117 932 5149 988
rect -7 920 5149 932
rect 7754 808 8966 820
rect 7754 752 7786 808
rect 7842 752 8878 808
rect 8934 752 8966 808
rect 7754 740 8966 752
rect 1891 628 12028 640
rect 1891 572 1923 628
rect 1979 572 6828 628
rect 6884 572 8649 628
rect 8705 572 11940 628
rect 11996 572 12028 628
rect 1891 560 12028 572
rect 5522 448 5722 460
rect 5522 392 5554 448
rect 5610 392 5722 448
rect 5522 380 5722 392
rect 3050 268 3250 280
rect 3050 212 3082 268
rect 3138 212 3250 268
rect 3050 200 3250 212
<< via3 >>
rect 7404 2556 7468 7020
rect 12516 2556 12580 7020
rect 2984 2248 3048 2252
rect 2984 2192 2988 2248
rect 2988 2192 3044 2248
rect 3044 2192 3048 2248
rect 2984 2188 3048 2192
rect 8096 2248 8160 2252
rect 8096 2192 8100 2248
rect 8100 2192 8156 2248
rect 8156 2192 8160 2248
rect 8096 2188 8160 2192
<< mimcap >>
rect 2716 6968 7156 7008
rect 2716 2608 2756 6968
rect 7116 2608 7156 6968
rect 2716 2568 7156 2608
rect 7828 6968 12268 7008
rect 7828 2608 7868 6968
rect 12228 2608 12268 6968
rect 7828 2568 12268 2608
<< mimcapcontact >>
rect 2756 2608 7116 6968
rect 7868 2608 12228 6968
<< metal4 >>
rect 7388 7020 7484 7036
rect 2755 6968 7117 6969
rect 2755 2608 2756 6968
rect 7116 2608 7117 6968
rect 2755 2607 7117 2608
rect 2956 2252 3076 2607
rect 7388 2556 7404 7020
rect 7468 2556 7484 7020
rect 12500 7020 12596 7036
rect 7867 6968 12229 6969
rect 7867 2608 7868 6968
rect 12228 2608 12229 6968
rect 7867 2607 12229 2608
rect 7388 2540 7484 2556
rect 2956 2188 2984 2252
rect 3048 2188 3076 2252
rect 2956 2160 3076 2188
rect 8068 2252 8188 2607
rect 12500 2556 12516 7020
rect 12580 2556 12596 7020
rect 12500 2540 12596 2556
rect 8068 2188 8096 2252
rect 8160 2188 8188 2252
rect 8068 2160 8188 2188
<< labels >>
flabel metal3 3050 200 3130 280 0 FreeSans 2 0 0 0 inn
port 1 nsew signal bidirectional
flabel metal3 5522 380 5602 460 0 FreeSans 2 0 0 0 inp
port 2 nsew signal bidirectional
flabel metal3 1891 560 1971 640 0 FreeSans 2 0 0 0 out
port 3 nsew signal bidirectional
flabel metal3 7754 740 7834 820 0 FreeSans 2 0 0 0 nb
port 4 nsew signal bidirectional
flabel metal3 -7 920 73 1000 0 FreeSans 2 0 0 0 vdd
port 5 nsew power bidirectional
flabel metal3 7411 1100 7491 1180 0 FreeSans 2 0 0 0 vss
port 6 nsew ground bidirectional
flabel metal3 107 1280 187 1360 0 FreeSans 2 0 0 0 d1
flabel metal3 999 1460 1079 1540 0 FreeSans 2 0 0 0 d2
flabel metal3 2807 1640 2887 1720 0 FreeSans 2 0 0 0 t
flabel metal3 2956 1820 3036 1900 0 FreeSans 2 0 0 0 z
<< end >>
