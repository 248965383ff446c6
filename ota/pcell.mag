magic
tech sky130A
magscale 1 2
timestamp 1797407528
<< dnwell >>
rect 934 -1760 2046 -80
rect 3406 -1760 4518 -80
<< nwell >>
rect 0 2100 592 3428
rect 1712 2100 2504 2732
rect 2804 2100 3396 6098
rect 4186 2100 4778 6098
rect 5078 2100 5670 3428
rect 5970 2100 6762 2732
rect 854 -286 2126 0
rect 854 -1554 1140 -286
rect 1840 -1554 2126 -286
rect 854 -1840 2126 -1554
rect 3326 -286 4598 0
rect 3326 -1554 3612 -286
rect 4312 -1554 4598 -286
rect 3326 -1840 4598 -1554
<< pwell >>
rect 1140 -1554 1840 -286
rect 3612 -1554 4312 -286
<< pmoslvt >>
rect 196 2319 396 3209
rect 1908 2319 2308 2513
rect 3000 2319 3200 5879
rect 4382 2319 4582 5879
rect 5274 2319 5474 3209
rect 6166 2319 6566 2513
<< nmoslvt >>
rect 1390 -1290 1590 -550
rect 3862 -1290 4062 -550
<< ndiff >>
rect 1332 -562 1390 -550
rect 1332 -1278 1344 -562
rect 1378 -1278 1390 -562
rect 1332 -1290 1390 -1278
rect 1590 -562 1648 -550
rect 1590 -1278 1602 -562
rect 1636 -1278 1648 -562
rect 1590 -1290 1648 -1278
rect 3804 -562 3862 -550
rect 3804 -1278 3816 -562
rect 3850 -1278 3862 -562
rect 3804 -1290 3862 -1278
rect 4062 -562 4120 -550
rect 4062 -1278 4074 -562
rect 4108 -1278 4120 -562
rect 4062 -1290 4120 -1278
<< pdiff >>
rect 138 3197 196 3209
rect 138 2331 150 3197
rect 184 2331 196 3197
rect 138 2319 196 2331
rect 396 3197 454 3209
rect 396 2331 408 3197
rect 442 2331 454 3197
rect 396 2319 454 2331
rect 1850 2501 1908 2513
rect 1850 2331 1862 2501
rect 1896 2331 1908 2501
rect 1850 2319 1908 2331
rect 2308 2501 2366 2513
rect 2308 2331 2320 2501
rect 2354 2331 2366 2501
rect 2308 2319 2366 2331
rect 2942 5867 3000 5879
rect 2942 2331 2954 5867
rect 2988 2331 3000 5867
rect 2942 2319 3000 2331
rect 3200 5867 3258 5879
rect 3200 2331 3212 5867
rect 3246 2331 3258 5867
rect 3200 2319 3258 2331
rect 4324 5867 4382 5879
rect 4324 2331 4336 5867
rect 4370 2331 4382 5867
rect 4324 2319 4382 2331
rect 4582 5867 4640 5879
rect 4582 2331 4594 5867
rect 4628 2331 4640 5867
rect 4582 2319 4640 2331
rect 5216 3197 5274 3209
rect 5216 2331 5228 3197
rect 5262 2331 5274 3197
rect 5216 2319 5274 2331
rect 5474 3197 5532 3209
rect 5474 2331 5486 3197
rect 5520 2331 5532 3197
rect 5474 2319 5532 2331
rect 6108 2501 6166 2513
rect 6108 2331 6120 2501
rect 6154 2331 6166 2501
rect 6108 2319 6166 2331
rect 6566 2501 6624 2513
rect 6566 2331 6578 2501
rect 6612 2331 6624 2501
rect 6566 2319 6624 2331
<< ndiffc >>
rect 1344 -1278 1378 -562
rect 1602 -1278 1636 -562
rect 3816 -1278 3850 -562
rect 4074 -1278 4108 -562
<< pdiffc >>
rect 150 2331 184 3197
rect 408 2331 442 3197
rect 1862 2331 1896 2501
rect 2320 2331 2354 2501
rect 2954 2331 2988 5867
rect 3212 2331 3246 5867
rect 4336 2331 4370 5867
rect 4594 2331 4628 5867
rect 5228 2331 5262 3197
rect 5486 2331 5520 3197
rect 6120 2331 6154 2501
rect 6578 2331 6612 2501
<< psubdiff >>
rect 1230 -410 1326 -376
rect 1654 -410 1750 -376
rect 1230 -472 1264 -410
rect 1716 -472 1750 -410
rect 1230 -1430 1264 -1368
rect 1716 -1430 1750 -1368
rect 1230 -1464 1326 -1430
rect 1654 -1464 1750 -1430
rect 3702 -410 3798 -376
rect 4126 -410 4222 -376
rect 3702 -472 3736 -410
rect 4188 -472 4222 -410
rect 3702 -1430 3736 -1368
rect 4188 -1430 4222 -1368
rect 3702 -1464 3798 -1430
rect 4126 -1464 4222 -1430
<< nsubdiff >>
rect 2840 6028 2936 6062
rect 3264 6028 3360 6062
rect 2840 5966 2874 6028
rect 36 3358 132 3392
rect 460 3358 556 3392
rect 36 3296 70 3358
rect 522 3296 556 3358
rect 36 2170 70 2232
rect 522 2170 556 2232
rect 36 2136 132 2170
rect 460 2136 556 2170
rect 1748 2662 1844 2696
rect 2372 2662 2468 2696
rect 1748 2600 1782 2662
rect 2434 2600 2468 2662
rect 1748 2170 1782 2232
rect 2434 2170 2468 2232
rect 1748 2136 1844 2170
rect 2372 2136 2468 2170
rect 3326 5966 3360 6028
rect 2840 2170 2874 2232
rect 3326 2170 3360 2232
rect 2840 2136 2936 2170
rect 3264 2136 3360 2170
rect 4222 6028 4318 6062
rect 4646 6028 4742 6062
rect 4222 5966 4256 6028
rect 4708 5966 4742 6028
rect 4222 2170 4256 2232
rect 4708 2170 4742 2232
rect 4222 2136 4318 2170
rect 4646 2136 4742 2170
rect 5114 3358 5210 3392
rect 5538 3358 5634 3392
rect 5114 3296 5148 3358
rect 5600 3296 5634 3358
rect 5114 2170 5148 2232
rect 5600 2170 5634 2232
rect 5114 2136 5210 2170
rect 5538 2136 5634 2170
rect 6006 2662 6102 2696
rect 6630 2662 6726 2696
rect 6006 2600 6040 2662
rect 6692 2600 6726 2662
rect 6006 2170 6040 2232
rect 6692 2170 6726 2232
rect 6006 2136 6102 2170
rect 6630 2136 6726 2170
rect 952 -126 1042 -98
rect 952 -160 980 -126
rect 1014 -160 1042 -126
rect 952 -188 1042 -160
rect 3424 -126 3514 -98
rect 3424 -160 3452 -126
rect 3486 -160 3514 -126
rect 3424 -188 3514 -160
<< psubdiffcont >>
rect 1326 -410 1654 -376
rect 1230 -1368 1264 -472
rect 1716 -1368 1750 -472
rect 1326 -1464 1654 -1430
rect 3798 -410 4126 -376
rect 3702 -1368 3736 -472
rect 4188 -1368 4222 -472
rect 3798 -1464 4126 -1430
<< nsubdiffcont >>
rect 2936 6028 3264 6062
rect 132 3358 460 3392
rect 36 2232 70 3296
rect 522 2232 556 3296
rect 132 2136 460 2170
rect 1844 2662 2372 2696
rect 1748 2232 1782 2600
rect 2434 2232 2468 2600
rect 1844 2136 2372 2170
rect 2840 2232 2874 5966
rect 3326 2232 3360 5966
rect 2936 2136 3264 2170
rect 4318 6028 4646 6062
rect 4222 2232 4256 5966
rect 4708 2232 4742 5966
rect 4318 2136 4646 2170
rect 5210 3358 5538 3392
rect 5114 2232 5148 3296
rect 5600 2232 5634 3296
rect 5210 2136 5538 2170
rect 6102 2662 6630 2696
rect 6006 2232 6040 2600
rect 6692 2232 6726 2600
rect 6102 2136 6630 2170
rect 980 -160 1014 -126
rect 3452 -160 3486 -126
<< poly >>
rect 196 3290 396 3306
rect 196 3256 212 3290
rect 380 3256 396 3290
rect 196 3209 396 3256
rect 196 2272 396 2319
rect 196 2238 212 2272
rect 380 2238 396 2272
rect 196 2222 396 2238
rect 1908 2594 2308 2610
rect 1908 2560 1924 2594
rect 2292 2560 2308 2594
rect 1908 2513 2308 2560
rect 1908 2272 2308 2319
rect 1908 2238 1924 2272
rect 2292 2238 2308 2272
rect 1908 2222 2308 2238
rect 3000 5960 3200 5976
rect 3000 5926 3016 5960
rect 3184 5926 3200 5960
rect 3000 5879 3200 5926
rect 3000 2272 3200 2319
rect 3000 2238 3016 2272
rect 3184 2238 3200 2272
rect 3000 2222 3200 2238
rect 4382 5960 4582 5976
rect 4382 5926 4398 5960
rect 4566 5926 4582 5960
rect 4382 5879 4582 5926
rect 4382 2272 4582 2319
rect 4382 2238 4398 2272
rect 4566 2238 4582 2272
rect 4382 2222 4582 2238
rect 5274 3290 5474 3306
rect 5274 3256 5290 3290
rect 5458 3256 5474 3290
rect 5274 3209 5474 3256
rect 5274 2272 5474 2319
rect 5274 2238 5290 2272
rect 5458 2238 5474 2272
rect 5274 2222 5474 2238
rect 6166 2594 6566 2610
rect 6166 2560 6182 2594
rect 6550 2560 6566 2594
rect 6166 2513 6566 2560
rect 6166 2272 6566 2319
rect 6166 2238 6182 2272
rect 6550 2238 6566 2272
rect 6166 2222 6566 2238
rect 1390 -478 1590 -462
rect 1390 -512 1406 -478
rect 1574 -512 1590 -478
rect 1390 -550 1590 -512
rect 1390 -1328 1590 -1290
rect 1390 -1362 1406 -1328
rect 1574 -1362 1590 -1328
rect 1390 -1378 1590 -1362
rect 3862 -478 4062 -462
rect 3862 -512 3878 -478
rect 4046 -512 4062 -478
rect 3862 -550 4062 -512
rect 3862 -1328 4062 -1290
rect 3862 -1362 3878 -1328
rect 4046 -1362 4062 -1328
rect 3862 -1378 4062 -1362
<< polycont >>
rect 212 3256 380 3290
rect 212 2238 380 2272
rect 1924 2560 2292 2594
rect 1924 2238 2292 2272
rect 3016 5926 3184 5960
rect 3016 2238 3184 2272
rect 4398 5926 4566 5960
rect 4398 2238 4566 2272
rect 5290 3256 5458 3290
rect 5290 2238 5458 2272
rect 6182 2560 6550 2594
rect 6182 2238 6550 2272
rect 1406 -512 1574 -478
rect 1406 -1362 1574 -1328
rect 3878 -512 4046 -478
rect 3878 -1362 4046 -1328
<< locali >>
rect 2840 6028 2936 6062
rect 3264 6028 3360 6062
rect 2840 5966 2874 6028
rect 36 3358 132 3392
rect 460 3358 556 3392
rect 36 3296 70 3358
rect 522 3296 556 3358
rect 196 3256 212 3290
rect 380 3256 396 3290
rect 150 3197 184 3213
rect 150 2315 184 2331
rect 408 3197 442 3213
rect 408 2315 442 2331
rect 196 2238 212 2272
rect 380 2238 396 2272
rect 36 2170 70 2232
rect 522 2170 556 2232
rect 70 2136 132 2170
rect 460 2136 556 2170
rect 1748 2662 1844 2696
rect 2372 2662 2468 2696
rect 1748 2600 1782 2662
rect 2434 2600 2468 2662
rect 1908 2560 1924 2594
rect 2292 2560 2308 2594
rect 1862 2501 1896 2517
rect 1862 2315 1896 2331
rect 2320 2501 2354 2517
rect 2320 2315 2354 2331
rect 1908 2238 1924 2272
rect 2292 2238 2308 2272
rect 1748 2170 1782 2232
rect 2434 2170 2468 2232
rect 1782 2136 1844 2170
rect 2372 2136 2468 2170
rect 3326 5966 3360 6028
rect 3000 5926 3016 5960
rect 3184 5926 3200 5960
rect 2954 5867 2988 5883
rect 2954 2315 2988 2331
rect 3212 5867 3246 5883
rect 3212 2315 3246 2331
rect 3000 2238 3016 2272
rect 3184 2238 3200 2272
rect 2840 2170 2874 2232
rect 3326 2170 3360 2232
rect 2874 2136 2936 2170
rect 3264 2136 3360 2170
rect 4222 6028 4318 6062
rect 4646 6028 4742 6062
rect 4222 5966 4256 6028
rect 4708 5966 4742 6028
rect 4382 5926 4398 5960
rect 4566 5926 4582 5960
rect 4336 5867 4370 5883
rect 4336 2315 4370 2331
rect 4594 5867 4628 5883
rect 4594 2315 4628 2331
rect 4382 2238 4398 2272
rect 4566 2238 4582 2272
rect 4222 2170 4256 2232
rect 4708 2170 4742 2232
rect 4256 2136 4318 2170
rect 4646 2136 4742 2170
rect 5114 3358 5210 3392
rect 5538 3358 5634 3392
rect 5114 3296 5148 3358
rect 5600 3296 5634 3358
rect 5274 3256 5290 3290
rect 5458 3256 5474 3290
rect 5228 3197 5262 3213
rect 5228 2315 5262 2331
rect 5486 3197 5520 3213
rect 5486 2315 5520 2331
rect 5274 2238 5290 2272
rect 5458 2238 5474 2272
rect 5114 2170 5148 2232
rect 5600 2170 5634 2232
rect 5148 2136 5210 2170
rect 5538 2136 5634 2170
rect 6006 2662 6102 2696
rect 6630 2662 6726 2696
rect 6006 2600 6040 2662
rect 6692 2600 6726 2662
rect 6166 2560 6182 2594
rect 6550 2560 6566 2594
rect 6120 2501 6154 2517
rect 6120 2315 6154 2331
rect 6578 2501 6612 2517
rect 6578 2315 6612 2331
rect 6166 2238 6182 2272
rect 6550 2238 6566 2272
rect 6006 2170 6040 2232
rect 6692 2170 6726 2232
rect 6040 2136 6102 2170
rect 6630 2136 6726 2170
rect 964 -126 1030 -110
rect 964 -160 980 -126
rect 1014 -160 1030 -126
rect 964 -176 1030 -160
rect 3436 -126 3502 -110
rect 3436 -160 3452 -126
rect 3486 -160 3502 -126
rect 3436 -176 3502 -160
rect 1264 -410 1326 -376
rect 1654 -410 1750 -376
rect 1230 -472 1264 -410
rect 1716 -472 1750 -410
rect 1390 -512 1406 -478
rect 1574 -512 1590 -478
rect 1344 -562 1378 -546
rect 1344 -1294 1378 -1278
rect 1602 -562 1636 -546
rect 1602 -1294 1636 -1278
rect 1390 -1362 1406 -1328
rect 1574 -1362 1590 -1328
rect 1230 -1430 1264 -1368
rect 1716 -1430 1750 -1368
rect 1230 -1464 1326 -1430
rect 1654 -1464 1750 -1430
rect 3736 -410 3798 -376
rect 4126 -410 4222 -376
rect 3702 -472 3736 -410
rect 4188 -472 4222 -410
rect 3862 -512 3878 -478
rect 4046 -512 4062 -478
rect 3816 -562 3850 -546
rect 3816 -1294 3850 -1278
rect 4074 -562 4108 -546
rect 4074 -1294 4108 -1278
rect 3862 -1362 3878 -1328
rect 4046 -1362 4062 -1328
rect 3702 -1430 3736 -1368
rect 4188 -1430 4222 -1368
rect 3702 -1464 3798 -1430
rect 4126 -1464 4222 -1430
<< viali >>
rect 212 3256 380 3290
rect 150 2331 184 3197
rect 408 2331 442 3197
rect 212 2238 380 2272
rect 36 2136 70 2170
rect 1924 2560 2292 2594
rect 1862 2331 1896 2501
rect 2320 2331 2354 2501
rect 1924 2238 2292 2272
rect 1748 2136 1782 2170
rect 3016 5926 3184 5960
rect 2954 2331 2988 5867
rect 3212 2331 3246 5867
rect 3016 2238 3184 2272
rect 2840 2136 2874 2170
rect 4398 5926 4566 5960
rect 4336 2331 4370 5867
rect 4594 2331 4628 5867
rect 4398 2238 4566 2272
rect 4222 2136 4256 2170
rect 5290 3256 5458 3290
rect 5228 2331 5262 3197
rect 5486 2331 5520 3197
rect 5290 2238 5458 2272
rect 5114 2136 5148 2170
rect 6182 2560 6550 2594
rect 6120 2331 6154 2501
rect 6578 2331 6612 2501
rect 6182 2238 6550 2272
rect 6006 2136 6040 2170
rect 980 -160 1014 -126
rect 3452 -160 3486 -126
rect 1230 -410 1264 -376
rect 1406 -512 1574 -478
rect 1344 -1278 1378 -562
rect 1602 -1278 1636 -562
rect 1406 -1362 1574 -1328
rect 3702 -410 3736 -376
rect 3878 -512 4046 -478
rect 3816 -1278 3850 -562
rect 4074 -1278 4108 -562
rect 3878 -1362 4046 -1328
<< metal1 >>
rect 3004 5960 3196 5966
rect 3004 5926 3016 5960
rect 3184 5926 3196 5960
rect 3004 5920 3196 5926
rect 4386 5960 4578 5966
rect 4386 5926 4398 5960
rect 4566 5926 4578 5960
rect 4386 5920 4578 5926
rect 2948 5867 2994 5879
rect 2948 4137 2954 5867
rect 2933 4125 2954 4137
rect 2988 4137 2994 5867
rect 3206 5867 3252 5879
rect 3206 4137 3212 5867
rect 2988 4125 3009 4137
rect 2933 4073 2945 4125
rect 2997 4073 3009 4125
rect 2933 4061 2954 4073
rect 200 3290 392 3296
rect 200 3256 212 3290
rect 380 3256 392 3290
rect 200 3250 392 3256
rect 144 3197 190 3209
rect 144 2802 150 3197
rect 129 2790 150 2802
rect 184 2802 190 3197
rect 402 3197 448 3209
rect 402 2802 408 3197
rect 184 2790 205 2802
rect 129 2738 141 2790
rect 193 2738 205 2790
rect 129 2726 150 2738
rect 144 2331 150 2726
rect 184 2726 205 2738
rect 387 2790 408 2802
rect 442 2802 448 3197
rect 442 2790 463 2802
rect 387 2738 399 2790
rect 451 2738 463 2790
rect 387 2726 408 2738
rect 184 2331 190 2726
rect 144 2319 190 2331
rect 402 2331 408 2726
rect 442 2726 463 2738
rect 442 2331 448 2726
rect 1912 2594 2304 2600
rect 1912 2560 1924 2594
rect 2292 2560 2304 2594
rect 1912 2554 2304 2560
rect 1856 2501 1902 2513
rect 1856 2454 1862 2501
rect 1841 2442 1862 2454
rect 1896 2454 1902 2501
rect 2314 2501 2360 2513
rect 2314 2454 2320 2501
rect 1896 2442 1917 2454
rect 1841 2390 1853 2442
rect 1905 2390 1917 2442
rect 1841 2378 1862 2390
rect 402 2319 448 2331
rect 1856 2331 1862 2378
rect 1896 2378 1917 2390
rect 2299 2442 2320 2454
rect 2354 2454 2360 2501
rect 2354 2442 2375 2454
rect 2299 2390 2311 2442
rect 2363 2390 2375 2442
rect 2299 2378 2320 2390
rect 1896 2331 1902 2378
rect 1856 2319 1902 2331
rect 2314 2331 2320 2378
rect 2354 2378 2375 2390
rect 2354 2331 2360 2378
rect 2314 2319 2360 2331
rect 2948 2331 2954 4061
rect 2988 4061 3009 4073
rect 3191 4125 3212 4137
rect 3246 4137 3252 5867
rect 4330 5867 4376 5879
rect 4330 4137 4336 5867
rect 3246 4125 3267 4137
rect 3191 4073 3203 4125
rect 3255 4073 3267 4125
rect 3191 4061 3212 4073
rect 2988 2331 2994 4061
rect 2948 2319 2994 2331
rect 3206 2331 3212 4061
rect 3246 4061 3267 4073
rect 4315 4125 4336 4137
rect 4370 4137 4376 5867
rect 4588 5867 4634 5879
rect 4588 4137 4594 5867
rect 4370 4125 4391 4137
rect 4315 4073 4327 4125
rect 4379 4073 4391 4125
rect 4315 4061 4336 4073
rect 3246 2331 3252 4061
rect 3206 2319 3252 2331
rect 4330 2331 4336 4061
rect 4370 4061 4391 4073
rect 4573 4125 4594 4137
rect 4628 4137 4634 5867
rect 4628 4125 4649 4137
rect 4573 4073 4585 4125
rect 4637 4073 4649 4125
rect 4573 4061 4594 4073
rect 4370 2331 4376 4061
rect 4330 2319 4376 2331
rect 4588 2331 4594 4061
rect 4628 4061 4649 4073
rect 4628 2331 4634 4061
rect 5278 3290 5470 3296
rect 5278 3256 5290 3290
rect 5458 3256 5470 3290
rect 5278 3250 5470 3256
rect 5222 3197 5268 3209
rect 5222 2802 5228 3197
rect 5207 2790 5228 2802
rect 5262 2802 5268 3197
rect 5480 3197 5526 3209
rect 5480 2802 5486 3197
rect 5262 2790 5283 2802
rect 5207 2738 5219 2790
rect 5271 2738 5283 2790
rect 5207 2726 5228 2738
rect 4588 2319 4634 2331
rect 5222 2331 5228 2726
rect 5262 2726 5283 2738
rect 5465 2790 5486 2802
rect 5520 2802 5526 3197
rect 5520 2790 5541 2802
rect 5465 2738 5477 2790
rect 5529 2738 5541 2790
rect 5465 2726 5486 2738
rect 5262 2331 5268 2726
rect 5222 2319 5268 2331
rect 5480 2331 5486 2726
rect 5520 2726 5541 2738
rect 5520 2331 5526 2726
rect 6170 2594 6562 2600
rect 6170 2560 6182 2594
rect 6550 2560 6562 2594
rect 6170 2554 6562 2560
rect 6114 2501 6160 2513
rect 6114 2454 6120 2501
rect 6099 2442 6120 2454
rect 6154 2454 6160 2501
rect 6572 2501 6618 2513
rect 6572 2454 6578 2501
rect 6154 2442 6175 2454
rect 6099 2390 6111 2442
rect 6163 2390 6175 2442
rect 6099 2378 6120 2390
rect 5480 2319 5526 2331
rect 6114 2331 6120 2378
rect 6154 2378 6175 2390
rect 6557 2442 6578 2454
rect 6612 2454 6618 2501
rect 6612 2442 6633 2454
rect 6557 2390 6569 2442
rect 6621 2390 6633 2442
rect 6557 2378 6578 2390
rect 6154 2331 6160 2378
rect 6114 2319 6160 2331
rect 6572 2331 6578 2378
rect 6612 2378 6633 2390
rect 6612 2331 6618 2378
rect 6572 2319 6618 2331
rect 258 2281 334 2293
rect 258 2278 270 2281
rect 200 2272 270 2278
rect 322 2278 334 2281
rect 2070 2281 2146 2293
rect 2070 2278 2082 2281
rect 322 2272 392 2278
rect 200 2238 212 2272
rect 380 2238 392 2272
rect 200 2232 270 2238
rect 258 2229 270 2232
rect 322 2232 392 2238
rect 1912 2272 2082 2278
rect 2134 2278 2146 2281
rect 3062 2281 3138 2293
rect 3062 2278 3074 2281
rect 2134 2272 2304 2278
rect 1912 2238 1924 2272
rect 2292 2238 2304 2272
rect 1912 2232 2082 2238
rect 322 2229 334 2232
rect 258 2217 334 2229
rect 2070 2229 2082 2232
rect 2134 2232 2304 2238
rect 3004 2272 3074 2278
rect 3126 2278 3138 2281
rect 4444 2281 4520 2293
rect 4444 2278 4456 2281
rect 3126 2272 3196 2278
rect 3004 2238 3016 2272
rect 3184 2238 3196 2272
rect 3004 2232 3074 2238
rect 2134 2229 2146 2232
rect 2070 2217 2146 2229
rect 3062 2229 3074 2232
rect 3126 2232 3196 2238
rect 4386 2272 4456 2278
rect 4508 2278 4520 2281
rect 5336 2281 5412 2293
rect 5336 2278 5348 2281
rect 4508 2272 4578 2278
rect 4386 2238 4398 2272
rect 4566 2238 4578 2272
rect 4386 2232 4456 2238
rect 3126 2229 3138 2232
rect 3062 2217 3138 2229
rect 4444 2229 4456 2232
rect 4508 2232 4578 2238
rect 5278 2272 5348 2278
rect 5400 2278 5412 2281
rect 6328 2281 6404 2293
rect 6328 2278 6340 2281
rect 5400 2272 5470 2278
rect 5278 2238 5290 2272
rect 5458 2238 5470 2272
rect 5278 2232 5348 2238
rect 4508 2229 4520 2232
rect 4444 2217 4520 2229
rect 5336 2229 5348 2232
rect 5400 2232 5470 2238
rect 6170 2272 6340 2278
rect 6392 2278 6404 2281
rect 6392 2272 6562 2278
rect 6170 2238 6182 2272
rect 6550 2238 6562 2272
rect 6170 2232 6340 2238
rect 5400 2229 5412 2232
rect 5336 2217 5412 2229
rect 6328 2229 6340 2232
rect 6392 2232 6562 2238
rect 6392 2229 6404 2232
rect 6328 2217 6404 2229
rect 15 2179 91 2191
rect 15 2127 27 2179
rect 79 2127 91 2179
rect 15 2115 91 2127
rect 1727 2179 1803 2191
rect 1727 2127 1739 2179
rect 1791 2127 1803 2179
rect 1727 2115 1803 2127
rect 2819 2179 2895 2191
rect 2819 2127 2831 2179
rect 2883 2127 2895 2179
rect 2819 2115 2895 2127
rect 4201 2179 4277 2191
rect 4201 2127 4213 2179
rect 4265 2127 4277 2179
rect 4201 2115 4277 2127
rect 5093 2179 5169 2191
rect 5093 2127 5105 2179
rect 5157 2127 5169 2179
rect 5093 2115 5169 2127
rect 5985 2179 6061 2191
rect 5985 2127 5997 2179
rect 6049 2127 6061 2179
rect 5985 2115 6061 2127
rect 959 -117 1035 -105
rect 959 -169 971 -117
rect 1023 -169 1035 -117
rect 959 -181 1035 -169
rect 3431 -117 3507 -105
rect 3431 -169 3443 -117
rect 3495 -169 3507 -117
rect 3431 -181 3507 -169
rect 1209 -367 1285 -355
rect 1209 -419 1221 -367
rect 1273 -419 1285 -367
rect 1209 -431 1285 -419
rect 3681 -367 3757 -355
rect 3681 -419 3693 -367
rect 3745 -419 3757 -367
rect 3681 -431 3757 -419
rect 1452 -469 1528 -457
rect 1452 -472 1464 -469
rect 1394 -478 1464 -472
rect 1516 -472 1528 -469
rect 3924 -469 4000 -457
rect 3924 -472 3936 -469
rect 1516 -478 1586 -472
rect 1394 -512 1406 -478
rect 1574 -512 1586 -478
rect 1394 -518 1464 -512
rect 1452 -521 1464 -518
rect 1516 -518 1586 -512
rect 3866 -478 3936 -472
rect 3988 -472 4000 -469
rect 3988 -478 4058 -472
rect 3866 -512 3878 -478
rect 4046 -512 4058 -478
rect 3866 -518 3936 -512
rect 1516 -521 1528 -518
rect 1452 -533 1528 -521
rect 3924 -521 3936 -518
rect 3988 -518 4058 -512
rect 3988 -521 4000 -518
rect 3924 -533 4000 -521
rect 1338 -562 1384 -550
rect 1338 -882 1344 -562
rect 1323 -894 1344 -882
rect 1378 -882 1384 -562
rect 1596 -562 1642 -550
rect 1596 -882 1602 -562
rect 1378 -894 1399 -882
rect 1323 -946 1335 -894
rect 1387 -946 1399 -894
rect 1323 -958 1344 -946
rect 1338 -1278 1344 -958
rect 1378 -958 1399 -946
rect 1581 -894 1602 -882
rect 1636 -882 1642 -562
rect 3810 -562 3856 -550
rect 3810 -882 3816 -562
rect 1636 -894 1657 -882
rect 1581 -946 1593 -894
rect 1645 -946 1657 -894
rect 1581 -958 1602 -946
rect 1378 -1278 1384 -958
rect 1338 -1290 1384 -1278
rect 1596 -1278 1602 -958
rect 1636 -958 1657 -946
rect 3795 -894 3816 -882
rect 3850 -882 3856 -562
rect 4068 -562 4114 -550
rect 4068 -882 4074 -562
rect 3850 -894 3871 -882
rect 3795 -946 3807 -894
rect 3859 -946 3871 -894
rect 3795 -958 3816 -946
rect 1636 -1278 1642 -958
rect 1596 -1290 1642 -1278
rect 3810 -1278 3816 -958
rect 3850 -958 3871 -946
rect 4053 -894 4074 -882
rect 4108 -882 4114 -562
rect 4108 -894 4129 -882
rect 4053 -946 4065 -894
rect 4117 -946 4129 -894
rect 4053 -958 4074 -946
rect 3850 -1278 3856 -958
rect 3810 -1290 3856 -1278
rect 4068 -1278 4074 -958
rect 4108 -958 4129 -946
rect 4108 -1278 4114 -958
rect 4068 -1290 4114 -1278
rect 1394 -1328 1586 -1322
rect 1394 -1362 1406 -1328
rect 1574 -1362 1586 -1328
rect 1394 -1368 1586 -1362
rect 3866 -1328 4058 -1322
rect 3866 -1362 3878 -1328
rect 4046 -1362 4058 -1328
rect 3866 -1368 4058 -1362
<< via1 >>
rect 2945 4073 2954 4125
rect 2954 4073 2988 4125
rect 2988 4073 2997 4125
rect 141 2738 150 2790
rect 150 2738 184 2790
rect 184 2738 193 2790
rect 399 2738 408 2790
rect 408 2738 442 2790
rect 442 2738 451 2790
rect 1853 2390 1862 2442
rect 1862 2390 1896 2442
rect 1896 2390 1905 2442
rect 2311 2390 2320 2442
rect 2320 2390 2354 2442
rect 2354 2390 2363 2442
rect 3203 4073 3212 4125
rect 3212 4073 3246 4125
rect 3246 4073 3255 4125
rect 4327 4073 4336 4125
rect 4336 4073 4370 4125
rect 4370 4073 4379 4125
rect 4585 4073 4594 4125
rect 4594 4073 4628 4125
rect 4628 4073 4637 4125
rect 5219 2738 5228 2790
rect 5228 2738 5262 2790
rect 5262 2738 5271 2790
rect 5477 2738 5486 2790
rect 5486 2738 5520 2790
rect 5520 2738 5529 2790
rect 6111 2390 6120 2442
rect 6120 2390 6154 2442
rect 6154 2390 6163 2442
rect 6569 2390 6578 2442
rect 6578 2390 6612 2442
rect 6612 2390 6621 2442
rect 270 2272 322 2281
rect 270 2238 322 2272
rect 270 2229 322 2238
rect 2082 2272 2134 2281
rect 2082 2238 2134 2272
rect 2082 2229 2134 2238
rect 3074 2272 3126 2281
rect 3074 2238 3126 2272
rect 3074 2229 3126 2238
rect 4456 2272 4508 2281
rect 4456 2238 4508 2272
rect 4456 2229 4508 2238
rect 5348 2272 5400 2281
rect 5348 2238 5400 2272
rect 5348 2229 5400 2238
rect 6340 2272 6392 2281
rect 6340 2238 6392 2272
rect 6340 2229 6392 2238
rect 27 2170 79 2179
rect 27 2136 36 2170
rect 36 2136 70 2170
rect 70 2136 79 2170
rect 27 2127 79 2136
rect 1739 2170 1791 2179
rect 1739 2136 1748 2170
rect 1748 2136 1782 2170
rect 1782 2136 1791 2170
rect 1739 2127 1791 2136
rect 2831 2170 2883 2179
rect 2831 2136 2840 2170
rect 2840 2136 2874 2170
rect 2874 2136 2883 2170
rect 2831 2127 2883 2136
rect 4213 2170 4265 2179
rect 4213 2136 4222 2170
rect 4222 2136 4256 2170
rect 4256 2136 4265 2170
rect 4213 2127 4265 2136
rect 5105 2170 5157 2179
rect 5105 2136 5114 2170
rect 5114 2136 5148 2170
rect 5148 2136 5157 2170
rect 5105 2127 5157 2136
rect 5997 2170 6049 2179
rect 5997 2136 6006 2170
rect 6006 2136 6040 2170
rect 6040 2136 6049 2170
rect 5997 2127 6049 2136
rect 971 -126 1023 -117
rect 971 -160 980 -126
rect 980 -160 1014 -126
rect 1014 -160 1023 -126
rect 971 -169 1023 -160
rect 3443 -126 3495 -117
rect 3443 -160 3452 -126
rect 3452 -160 3486 -126
rect 3486 -160 3495 -126
rect 3443 -169 3495 -160
rect 1221 -376 1273 -367
rect 1221 -410 1230 -376
rect 1230 -410 1264 -376
rect 1264 -410 1273 -376
rect 1221 -419 1273 -410
rect 3693 -376 3745 -367
rect 3693 -410 3702 -376
rect 3702 -410 3736 -376
rect 3736 -410 3745 -376
rect 3693 -419 3745 -410
rect 1464 -478 1516 -469
rect 1464 -512 1516 -478
rect 1464 -521 1516 -512
rect 3936 -478 3988 -469
rect 3936 -512 3988 -478
rect 3936 -521 3988 -512
rect 1335 -946 1344 -894
rect 1344 -946 1378 -894
rect 1378 -946 1387 -894
rect 1593 -946 1602 -894
rect 1602 -946 1636 -894
rect 1636 -946 1645 -894
rect 3807 -946 3816 -894
rect 3816 -946 3850 -894
rect 3850 -946 3859 -894
rect 4065 -946 4074 -894
rect 4074 -946 4108 -894
rect 4108 -946 4117 -894
<< metal2 >>
rect 2933 4125 3009 4137
rect 2933 4073 2945 4125
rect 2997 4073 3009 4125
rect 2933 4061 3009 4073
rect 3191 4125 3267 4137
rect 3191 4073 3203 4125
rect 3255 4073 3267 4125
rect 3191 4061 3267 4073
rect 4315 4125 4391 4137
rect 4315 4073 4327 4125
rect 4379 4073 4391 4125
rect 4315 4061 4391 4073
rect 4573 4125 4649 4137
rect 4573 4073 4585 4125
rect 4637 4073 4649 4125
rect 4573 4061 4649 4073
rect 129 2790 205 2802
rect 129 2738 141 2790
rect 193 2738 205 2790
rect 129 2726 205 2738
rect 387 2790 463 2802
rect 387 2738 399 2790
rect 451 2738 463 2790
rect 387 2726 463 2738
rect 15 2179 91 2191
rect 15 2127 27 2179
rect 79 2127 91 2179
rect 15 2115 91 2127
rect 23 1186 83 2115
rect 137 1366 197 2726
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
rect 395 1186 455 2726
rect 1841 2442 1917 2454
rect 1841 2390 1853 2442
rect 1905 2390 1917 2442
rect 1841 2378 1917 2390
rect 2299 2442 2375 2454
rect 2299 2390 2311 2442
rect 2363 2390 2375 2442
rect 2299 2378 2375 2390
rect 1727 2179 1803 2191
rect 1727 2127 1739 2179
rect 1791 2127 1803 2179
rect 1727 2115 1803 2127
rect 1201 1708 1293 1726
rect 1201 1652 1219 1708
rect 1275 1652 1293 1708
rect 1201 1634 1293 1652
rect 1573 1708 1665 1726
rect 1573 1652 1591 1708
rect 1647 1652 1665 1708
rect 1573 1634 1665 1652
rect 7 1168 99 1186
rect 7 1112 25 1168
rect 81 1112 99 1168
rect 7 1094 99 1112
rect 379 1168 471 1186
rect 379 1112 397 1168
rect 453 1112 471 1168
rect 379 1094 471 1112
rect 951 1168 1043 1186
rect 951 1112 969 1168
rect 1025 1112 1043 1168
rect 951 1094 1043 1112
rect 967 -105 1027 1094
rect 959 -117 1035 -105
rect 959 -169 971 -117
rect 1023 -169 1035 -117
rect 959 -181 1035 -169
rect 1217 -355 1277 1634
rect 1444 1528 1536 1546
rect 1444 1472 1462 1528
rect 1518 1472 1536 1528
rect 1444 1454 1536 1472
rect 1315 1168 1407 1186
rect 1315 1112 1333 1168
rect 1389 1112 1407 1168
rect 1315 1094 1407 1112
rect 1209 -367 1285 -355
rect 1209 -419 1221 -367
rect 1273 -419 1285 -367
rect 1209 -431 1285 -419
rect 1331 -882 1391 1094
rect 1460 -457 1520 1454
rect 1452 -469 1528 -457
rect 1452 -521 1464 -469
rect 1516 -521 1528 -469
rect 1452 -533 1528 -521
rect 1589 -882 1649 1634
rect 1735 1366 1795 2115
rect 1719 1348 1811 1366
rect 1719 1292 1737 1348
rect 1793 1292 1811 1348
rect 1719 1274 1811 1292
rect 1849 646 1909 2378
rect 2070 2281 2146 2293
rect 2070 2229 2082 2281
rect 2134 2229 2146 2281
rect 2070 2217 2146 2229
rect 1833 628 1925 646
rect 1833 572 1851 628
rect 1907 572 1925 628
rect 1833 554 1925 572
rect 2078 286 2138 2217
rect 2307 1366 2367 2378
rect 2819 2179 2895 2191
rect 2819 2127 2831 2179
rect 2883 2127 2895 2179
rect 2819 2115 2895 2127
rect 2827 1726 2887 2115
rect 2811 1708 2903 1726
rect 2811 1652 2829 1708
rect 2885 1652 2903 1708
rect 2811 1634 2903 1652
rect 2291 1348 2383 1366
rect 2291 1292 2309 1348
rect 2365 1292 2383 1348
rect 2291 1274 2383 1292
rect 2941 646 3001 4061
rect 3062 2281 3138 2293
rect 3062 2229 3074 2281
rect 3126 2229 3138 2281
rect 3062 2217 3138 2229
rect 3070 1006 3130 2217
rect 3199 1726 3259 4061
rect 4201 2179 4277 2191
rect 4201 2127 4213 2179
rect 4265 2127 4277 2179
rect 4201 2115 4277 2127
rect 4209 1906 4269 2115
rect 3673 1888 3765 1906
rect 3673 1832 3691 1888
rect 3747 1832 3765 1888
rect 3673 1814 3765 1832
rect 4045 1888 4137 1906
rect 4045 1832 4063 1888
rect 4119 1832 4137 1888
rect 4045 1814 4137 1832
rect 4193 1888 4285 1906
rect 4193 1832 4211 1888
rect 4267 1832 4285 1888
rect 4193 1814 4285 1832
rect 3183 1708 3275 1726
rect 3183 1652 3201 1708
rect 3257 1652 3275 1708
rect 3183 1634 3275 1652
rect 3423 1168 3515 1186
rect 3423 1112 3441 1168
rect 3497 1112 3515 1168
rect 3423 1094 3515 1112
rect 3054 988 3146 1006
rect 3054 932 3072 988
rect 3128 932 3146 988
rect 3054 914 3146 932
rect 2925 628 3017 646
rect 2925 572 2943 628
rect 2999 572 3017 628
rect 2925 554 3017 572
rect 2062 268 2154 286
rect 2062 212 2080 268
rect 2136 212 2154 268
rect 2062 194 2154 212
rect 3439 -105 3499 1094
rect 3431 -117 3507 -105
rect 3431 -169 3443 -117
rect 3495 -169 3507 -117
rect 3431 -181 3507 -169
rect 3689 -355 3749 1814
rect 3916 1348 4008 1366
rect 3916 1292 3934 1348
rect 3990 1292 4008 1348
rect 3916 1274 4008 1292
rect 3787 1168 3879 1186
rect 3787 1112 3805 1168
rect 3861 1112 3879 1168
rect 3787 1094 3879 1112
rect 3681 -367 3757 -355
rect 3681 -419 3693 -367
rect 3745 -419 3757 -367
rect 3681 -431 3757 -419
rect 3803 -882 3863 1094
rect 3932 -457 3992 1274
rect 3924 -469 4000 -457
rect 3924 -521 3936 -469
rect 3988 -521 4000 -469
rect 3924 -533 4000 -521
rect 4061 -882 4121 1814
rect 4323 826 4383 4061
rect 4444 2281 4520 2293
rect 4444 2229 4456 2281
rect 4508 2229 4520 2281
rect 4444 2217 4520 2229
rect 4452 1006 4512 2217
rect 4581 1906 4641 4061
rect 5207 2790 5283 2802
rect 5207 2738 5219 2790
rect 5271 2738 5283 2790
rect 5207 2726 5283 2738
rect 5465 2790 5541 2802
rect 5465 2738 5477 2790
rect 5529 2738 5541 2790
rect 5465 2726 5541 2738
rect 5093 2179 5169 2191
rect 5093 2127 5105 2179
rect 5157 2127 5169 2179
rect 5093 2115 5169 2127
rect 4565 1888 4657 1906
rect 4565 1832 4583 1888
rect 4639 1832 4657 1888
rect 4565 1814 4657 1832
rect 5101 1186 5161 2115
rect 5215 1546 5275 2726
rect 5336 2281 5412 2293
rect 5336 2229 5348 2281
rect 5400 2229 5412 2281
rect 5336 2217 5412 2229
rect 5344 1546 5404 2217
rect 5199 1528 5291 1546
rect 5199 1472 5217 1528
rect 5273 1472 5291 1528
rect 5199 1454 5291 1472
rect 5328 1528 5420 1546
rect 5328 1472 5346 1528
rect 5402 1472 5420 1528
rect 5328 1454 5420 1472
rect 5473 1186 5533 2726
rect 6099 2442 6175 2454
rect 6099 2390 6111 2442
rect 6163 2390 6175 2442
rect 6099 2378 6175 2390
rect 6557 2442 6633 2454
rect 6557 2390 6569 2442
rect 6621 2390 6633 2442
rect 6557 2378 6633 2390
rect 5985 2179 6061 2191
rect 5985 2127 5997 2179
rect 6049 2127 6061 2179
rect 5985 2115 6061 2127
rect 5993 1546 6053 2115
rect 5977 1528 6069 1546
rect 5977 1472 5995 1528
rect 6051 1472 6069 1528
rect 5977 1454 6069 1472
rect 5085 1168 5177 1186
rect 5085 1112 5103 1168
rect 5159 1112 5177 1168
rect 5085 1094 5177 1112
rect 5457 1168 5549 1186
rect 5457 1112 5475 1168
rect 5531 1112 5549 1168
rect 5457 1094 5549 1112
rect 4436 988 4528 1006
rect 4436 932 4454 988
rect 4510 932 4528 988
rect 4436 914 4528 932
rect 6107 826 6167 2378
rect 6328 2281 6404 2293
rect 6328 2229 6340 2281
rect 6392 2229 6404 2281
rect 6328 2217 6404 2229
rect 4307 808 4399 826
rect 4307 752 4325 808
rect 4381 752 4399 808
rect 4307 734 4399 752
rect 6091 808 6183 826
rect 6091 752 6109 808
rect 6165 752 6183 808
rect 6091 734 6183 752
rect 6336 466 6396 2217
rect 6565 1546 6625 2378
rect 6549 1528 6641 1546
rect 6549 1472 6567 1528
rect 6623 1472 6641 1528
rect 6549 1454 6641 1472
rect 6320 448 6412 466
rect 6320 392 6338 448
rect 6394 392 6412 448
rect 6320 374 6412 392
rect 1323 -894 1399 -882
rect 1323 -946 1335 -894
rect 1387 -946 1399 -894
rect 1323 -958 1399 -946
rect 1581 -894 1657 -882
rect 1581 -946 1593 -894
rect 1645 -946 1657 -894
rect 1581 -958 1657 -946
rect 3795 -894 3871 -882
rect 3795 -946 3807 -894
rect 3859 -946 3871 -894
rect 3795 -958 3871 -946
rect 4053 -894 4129 -882
rect 4053 -946 4065 -894
rect 4117 -946 4129 -894
rect 4053 -958 4129 -946
<< via2 >>
rect 139 1292 195 1348
rect 268 1292 324 1348
rect 1219 1652 1275 1708
rect 1591 1652 1647 1708
rect 25 1112 81 1168
rect 397 1112 453 1168
rect 969 1112 1025 1168
rect 1462 1472 1518 1528
rect 1333 1112 1389 1168
rect 1737 1292 1793 1348
rect 1851 572 1907 628
rect 2829 1652 2885 1708
rect 2309 1292 2365 1348
rect 3691 1832 3747 1888
rect 4063 1832 4119 1888
rect 4211 1832 4267 1888
rect 3201 1652 3257 1708
rect 3441 1112 3497 1168
rect 3072 932 3128 988
rect 2943 572 2999 628
rect 2080 212 2136 268
rect 3934 1292 3990 1348
rect 3805 1112 3861 1168
rect 4583 1832 4639 1888
rect 5217 1472 5273 1528
rect 5346 1472 5402 1528
rect 5995 1472 6051 1528
rect 5103 1112 5159 1168
rect 5475 1112 5531 1168
rect 4454 932 4510 988
rect 4325 752 4381 808
rect 6109 752 6165 808
rect 6567 1472 6623 1528
rect 6338 392 6394 448
<< metal3 >>
rect 3659 1888 4671 1900
rect 3659 1832 3691 1888
rect 3747 1832 4063 1888
rect 4119 1832 4211 1888
rect 4267 1832 4583 1888
rect 4639 1832 4671 1888
rect 3659 1820 4671 1832
rect 1187 1708 3289 1720
rect 1187 1652 1219 1708
rect 1275 1652 1591 1708
rect 1647 1652 2829 1708
rect 2885 1652 3201 1708
rect 3257 1652 3289 1708
rect 1187 1640 3289 1652
rect 1430 1528 6655 1540
rect 1430 1472 1462 1528
rect 1518 1472 5217 1528
rect 5273 1472 5346 1528
rect 5402 1472 5995 1528
rect 6051 1472 6567 1528
rect 6623 1472 6655 1528
rect 1430 1460 6655 1472
rect 107 1348 4022 1360
rect 107 1292 139 1348
rect 195 1292 268 1348
rect 324 1292 1737 1348
rect 1793 1292 2309 1348
rect 2365 1292 3934 1348
rect 3990 1292 4022 1348
rect 107 1280 4022 1292
rect -7 1168 5563 1180
rect -7 1112 25 1168
rect 81 1112 397 1168
rect 453 1112 969 1168
rect 1025 1112 1333 1168
rect 1389 1112 3441 1168
rect 3497 1112 3805 1168
rect 3861 1112 5103 1168
rect 5159 1112 5475 1168
rect 5531 1112 5563 1168
rect -7 1100 5563 1112
rect 3040 988 4542 1000
rect 3040 932 3072 988
rect 3128 932 4454 988
rect 4510 932 4542 988
rect 3040 920 4542 932
rect 4293 808 6197 820
rect 4293 752 4325 808
rect 4381 752 6109 808
rect 6165 752 6197 808
rect 4293 740 6197 752
rect 1819 628 3031 640
rect 1819 572 1851 628
rect 1907 572 2943 628
rect 2999 572 3031 628
rect 1819 560 3031 572
rect 6306 448 6506 460
rect 6306 392 6338 448
rect 6394 392 6506 448
rect 6306 380 6506 392
rect 2048 268 2248 280
rect 2048 212 2080 268
rect 2136 212 2248 268
rect 2048 200 2248 212
<< labels >>
flabel metal3 2048 200 2128 280 0 FreeSans 2 0 0 0 in
port 1 nsew signal bidirectional
flabel metal3 6306 380 6386 460 0 FreeSans 2 0 0 0 ref
port 2 nsew signal bidirectional
flabel metal3 1819 560 1899 640 0 FreeSans 2 0 0 0 a
port 3 nsew signal bidirectional
flabel metal3 4293 740 4373 820 0 FreeSans 2 0 0 0 b
port 4 nsew signal bidirectional
flabel metal3 3040 920 3120 1000 0 FreeSans 2 0 0 0 vcp
port 5 nsew signal bidirectional
flabel metal3 -7 1100 73 1180 0 FreeSans 2 0 0 0 vdd
port 6 nsew power bidirectional
flabel metal3 107 1280 187 1360 0 FreeSans 2 0 0 0 x1
flabel metal3 1430 1460 1510 1540 0 FreeSans 2 0 0 0 x2
flabel metal3 1187 1640 1267 1720 0 FreeSans 2 0 0 0 s2
flabel metal3 3659 1820 3739 1900 0 FreeSans 2 0 0 0 s5
<< end >>
