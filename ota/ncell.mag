magic
tech sky130A
magscale 1 2
timestamp 1797407525
<< dnwell >>
rect 80 -1104 1792 -80
rect 4944 -1760 6056 -80
rect 7416 -1760 8528 -80
rect 9888 -1104 11600 -80
<< nwell >>
rect 5994 2100 6586 6098
rect 6886 2100 7478 6098
rect 0 -286 1872 0
rect 0 -898 286 -286
rect 1586 -898 1872 -286
rect 4864 -286 6136 0
rect 0 -1184 1872 -898
rect 4864 -1554 5150 -286
rect 5850 -1554 6136 -286
rect 4864 -1840 6136 -1554
rect 7336 -286 8608 0
rect 7336 -1554 7622 -286
rect 8322 -1554 8608 -286
rect 9808 -286 11680 0
rect 9808 -898 10094 -286
rect 11394 -898 11680 -286
rect 9808 -1184 11680 -898
rect 7336 -1840 8608 -1554
<< pwell >>
rect 286 -898 1586 -286
rect 3072 -604 3664 0
rect 5150 -1554 5850 -286
rect 7622 -1554 8322 -286
rect 10094 -898 11394 -286
rect 12880 -604 13472 0
<< pmoslvt >>
rect 6190 2319 6390 5879
rect 7082 2319 7282 5879
<< nmoslvt >>
rect 536 -634 1336 -550
rect 3268 -394 3468 -210
rect 5400 -1290 5600 -550
rect 7872 -1290 8072 -550
rect 10344 -634 11144 -550
rect 13076 -394 13276 -210
<< ndiff >>
rect 478 -562 536 -550
rect 478 -622 490 -562
rect 524 -622 536 -562
rect 478 -634 536 -622
rect 1336 -562 1394 -550
rect 1336 -622 1348 -562
rect 1382 -622 1394 -562
rect 1336 -634 1394 -622
rect 3210 -222 3268 -210
rect 3210 -382 3222 -222
rect 3256 -382 3268 -222
rect 3210 -394 3268 -382
rect 3468 -222 3526 -210
rect 3468 -382 3480 -222
rect 3514 -382 3526 -222
rect 3468 -394 3526 -382
rect 5342 -562 5400 -550
rect 5342 -1278 5354 -562
rect 5388 -1278 5400 -562
rect 5342 -1290 5400 -1278
rect 5600 -562 5658 -550
rect 5600 -1278 5612 -562
rect 5646 -1278 5658 -562
rect 5600 -1290 5658 -1278
rect 7814 -562 7872 -550
rect 7814 -1278 7826 -562
rect 7860 -1278 7872 -562
rect 7814 -1290 7872 -1278
rect 8072 -562 8130 -550
rect 8072 -1278 8084 -562
rect 8118 -1278 8130 -562
rect 8072 -1290 8130 -1278
rect 10286 -562 10344 -550
rect 10286 -622 10298 -562
rect 10332 -622 10344 -562
rect 10286 -634 10344 -622
rect 11144 -562 11202 -550
rect 11144 -622 11156 -562
rect 11190 -622 11202 -562
rect 11144 -634 11202 -622
rect 13018 -222 13076 -210
rect 13018 -382 13030 -222
rect 13064 -382 13076 -222
rect 13018 -394 13076 -382
rect 13276 -222 13334 -210
rect 13276 -382 13288 -222
rect 13322 -382 13334 -222
rect 13276 -394 13334 -382
<< pdiff >>
rect 6132 5867 6190 5879
rect 6132 2331 6144 5867
rect 6178 2331 6190 5867
rect 6132 2319 6190 2331
rect 6390 5867 6448 5879
rect 6390 2331 6402 5867
rect 6436 2331 6448 5867
rect 6390 2319 6448 2331
rect 7024 5867 7082 5879
rect 7024 2331 7036 5867
rect 7070 2331 7082 5867
rect 7024 2319 7082 2331
rect 7282 5867 7340 5879
rect 7282 2331 7294 5867
rect 7328 2331 7340 5867
rect 7282 2319 7340 2331
<< ndiffc >>
rect 490 -622 524 -562
rect 1348 -622 1382 -562
rect 3222 -382 3256 -222
rect 3480 -382 3514 -222
rect 5354 -1278 5388 -562
rect 5612 -1278 5646 -562
rect 7826 -1278 7860 -562
rect 8084 -1278 8118 -562
rect 10298 -622 10332 -562
rect 11156 -622 11190 -562
rect 13030 -382 13064 -222
rect 13288 -382 13322 -222
<< pdiffc >>
rect 6144 2331 6178 5867
rect 6402 2331 6436 5867
rect 7036 2331 7070 5867
rect 7294 2331 7328 5867
<< psubdiff >>
rect 3108 -70 3204 -36
rect 3532 -70 3628 -36
rect 3108 -132 3142 -70
rect 376 -410 472 -376
rect 1400 -410 1496 -376
rect 376 -472 410 -410
rect 1462 -472 1496 -410
rect 376 -774 410 -712
rect 3594 -132 3628 -70
rect 12916 -70 13012 -36
rect 13340 -70 13436 -36
rect 3108 -534 3142 -472
rect 12916 -132 12950 -70
rect 3594 -534 3628 -472
rect 3108 -568 3204 -534
rect 3532 -568 3628 -534
rect 5240 -410 5336 -376
rect 5664 -410 5760 -376
rect 5240 -472 5274 -410
rect 1462 -774 1496 -712
rect 376 -808 472 -774
rect 1400 -808 1496 -774
rect 5726 -472 5760 -410
rect 5240 -1430 5274 -1368
rect 5726 -1430 5760 -1368
rect 5240 -1464 5336 -1430
rect 5664 -1464 5760 -1430
rect 7712 -410 7808 -376
rect 8136 -410 8232 -376
rect 7712 -472 7746 -410
rect 8198 -472 8232 -410
rect 7712 -1430 7746 -1368
rect 10184 -410 10280 -376
rect 11208 -410 11304 -376
rect 10184 -472 10218 -410
rect 11270 -472 11304 -410
rect 10184 -774 10218 -712
rect 13402 -132 13436 -70
rect 12916 -534 12950 -472
rect 13402 -534 13436 -472
rect 12916 -568 13012 -534
rect 13340 -568 13436 -534
rect 11270 -774 11304 -712
rect 10184 -808 10280 -774
rect 11208 -808 11304 -774
rect 8198 -1430 8232 -1368
rect 7712 -1464 7808 -1430
rect 8136 -1464 8232 -1430
<< nsubdiff >>
rect 6030 6028 6126 6062
rect 6454 6028 6550 6062
rect 6030 5966 6064 6028
rect 6516 5966 6550 6028
rect 6030 2170 6064 2232
rect 6516 2170 6550 2232
rect 6030 2136 6126 2170
rect 6454 2136 6550 2170
rect 6922 6028 7018 6062
rect 7346 6028 7442 6062
rect 6922 5966 6956 6028
rect 7408 5966 7442 6028
rect 6922 2170 6956 2232
rect 7408 2170 7442 2232
rect 6922 2136 7018 2170
rect 7346 2136 7442 2170
rect 98 -126 188 -98
rect 98 -160 126 -126
rect 160 -160 188 -126
rect 98 -188 188 -160
rect 4962 -126 5052 -98
rect 4962 -160 4990 -126
rect 5024 -160 5052 -126
rect 4962 -188 5052 -160
rect 7434 -126 7524 -98
rect 7434 -160 7462 -126
rect 7496 -160 7524 -126
rect 7434 -188 7524 -160
rect 9906 -126 9996 -98
rect 9906 -160 9934 -126
rect 9968 -160 9996 -126
rect 9906 -188 9996 -160
<< psubdiffcont >>
rect 3204 -70 3532 -36
rect 472 -410 1400 -376
rect 376 -712 410 -472
rect 1462 -712 1496 -472
rect 3108 -472 3142 -132
rect 13012 -70 13340 -36
rect 3594 -472 3628 -132
rect 3204 -568 3532 -534
rect 5336 -410 5664 -376
rect 472 -808 1400 -774
rect 5240 -1368 5274 -472
rect 5726 -1368 5760 -472
rect 5336 -1464 5664 -1430
rect 7808 -410 8136 -376
rect 7712 -1368 7746 -472
rect 8198 -1368 8232 -472
rect 10280 -410 11208 -376
rect 10184 -712 10218 -472
rect 11270 -712 11304 -472
rect 12916 -472 12950 -132
rect 13402 -472 13436 -132
rect 13012 -568 13340 -534
rect 10280 -808 11208 -774
rect 7808 -1464 8136 -1430
<< nsubdiffcont >>
rect 6126 6028 6454 6062
rect 6030 2232 6064 5966
rect 6516 2232 6550 5966
rect 6126 2136 6454 2170
rect 7018 6028 7346 6062
rect 6922 2232 6956 5966
rect 7408 2232 7442 5966
rect 7018 2136 7346 2170
rect 126 -160 160 -126
rect 4990 -160 5024 -126
rect 7462 -160 7496 -126
rect 9934 -160 9968 -126
<< poly >>
rect 6190 5960 6390 5976
rect 6190 5926 6206 5960
rect 6374 5926 6390 5960
rect 6190 5879 6390 5926
rect 6190 2272 6390 2319
rect 6190 2238 6206 2272
rect 6374 2238 6390 2272
rect 6190 2222 6390 2238
rect 7082 5960 7282 5976
rect 7082 5926 7098 5960
rect 7266 5926 7282 5960
rect 7082 5879 7282 5926
rect 7082 2272 7282 2319
rect 7082 2238 7098 2272
rect 7266 2238 7282 2272
rect 7082 2222 7282 2238
rect 536 -478 1336 -462
rect 536 -512 552 -478
rect 1320 -512 1336 -478
rect 536 -550 1336 -512
rect 536 -672 1336 -634
rect 536 -706 552 -672
rect 1320 -706 1336 -672
rect 536 -722 1336 -706
rect 3268 -138 3468 -122
rect 3268 -172 3284 -138
rect 3452 -172 3468 -138
rect 3268 -210 3468 -172
rect 3268 -432 3468 -394
rect 3268 -466 3284 -432
rect 3452 -466 3468 -432
rect 3268 -482 3468 -466
rect 5400 -478 5600 -462
rect 5400 -512 5416 -478
rect 5584 -512 5600 -478
rect 5400 -550 5600 -512
rect 5400 -1328 5600 -1290
rect 5400 -1362 5416 -1328
rect 5584 -1362 5600 -1328
rect 5400 -1378 5600 -1362
rect 7872 -478 8072 -462
rect 7872 -512 7888 -478
rect 8056 -512 8072 -478
rect 7872 -550 8072 -512
rect 7872 -1328 8072 -1290
rect 7872 -1362 7888 -1328
rect 8056 -1362 8072 -1328
rect 7872 -1378 8072 -1362
rect 10344 -478 11144 -462
rect 10344 -512 10360 -478
rect 11128 -512 11144 -478
rect 10344 -550 11144 -512
rect 10344 -672 11144 -634
rect 10344 -706 10360 -672
rect 11128 -706 11144 -672
rect 10344 -722 11144 -706
rect 13076 -138 13276 -122
rect 13076 -172 13092 -138
rect 13260 -172 13276 -138
rect 13076 -210 13276 -172
rect 13076 -432 13276 -394
rect 13076 -466 13092 -432
rect 13260 -466 13276 -432
rect 13076 -482 13276 -466
<< polycont >>
rect 6206 5926 6374 5960
rect 6206 2238 6374 2272
rect 7098 5926 7266 5960
rect 7098 2238 7266 2272
rect 552 -512 1320 -478
rect 552 -706 1320 -672
rect 3284 -172 3452 -138
rect 3284 -466 3452 -432
rect 5416 -512 5584 -478
rect 5416 -1362 5584 -1328
rect 7888 -512 8056 -478
rect 7888 -1362 8056 -1328
rect 10360 -512 11128 -478
rect 10360 -706 11128 -672
rect 13092 -172 13260 -138
rect 13092 -466 13260 -432
<< locali >>
rect 6030 6028 6126 6062
rect 6454 6028 6550 6062
rect 6030 5966 6064 6028
rect 6516 5966 6550 6028
rect 6190 5926 6206 5960
rect 6374 5926 6390 5960
rect 6144 5867 6178 5883
rect 6144 2315 6178 2331
rect 6402 5867 6436 5883
rect 6402 2315 6436 2331
rect 6190 2238 6206 2272
rect 6374 2238 6390 2272
rect 6030 2170 6064 2232
rect 6516 2170 6550 2232
rect 6064 2136 6126 2170
rect 6454 2136 6550 2170
rect 6922 6028 7018 6062
rect 7346 6028 7442 6062
rect 6922 5966 6956 6028
rect 7408 5966 7442 6028
rect 7082 5926 7098 5960
rect 7266 5926 7282 5960
rect 7036 5867 7070 5883
rect 7036 2315 7070 2331
rect 7294 5867 7328 5883
rect 7294 2315 7328 2331
rect 7082 2238 7098 2272
rect 7266 2238 7282 2272
rect 6922 2170 6956 2232
rect 7408 2170 7442 2232
rect 6956 2136 7018 2170
rect 7346 2136 7442 2170
rect 3142 -70 3204 -36
rect 3532 -70 3628 -36
rect 110 -126 176 -110
rect 110 -160 126 -126
rect 160 -160 176 -126
rect 110 -176 176 -160
rect 3108 -132 3142 -70
rect 410 -410 472 -376
rect 1400 -410 1496 -376
rect 376 -472 410 -410
rect 1462 -472 1496 -410
rect 536 -512 552 -478
rect 1320 -512 1336 -478
rect 490 -562 524 -546
rect 490 -638 524 -622
rect 1348 -562 1382 -546
rect 1348 -638 1382 -622
rect 536 -706 552 -672
rect 1320 -706 1336 -672
rect 376 -774 410 -712
rect 3594 -132 3628 -70
rect 12950 -70 13012 -36
rect 13340 -70 13436 -36
rect 3268 -172 3284 -138
rect 3452 -172 3468 -138
rect 3222 -222 3256 -206
rect 3222 -398 3256 -382
rect 3480 -222 3514 -206
rect 3480 -398 3514 -382
rect 3268 -466 3284 -432
rect 3452 -466 3468 -432
rect 3108 -534 3142 -472
rect 4974 -126 5040 -110
rect 4974 -160 4990 -126
rect 5024 -160 5040 -126
rect 4974 -176 5040 -160
rect 7446 -126 7512 -110
rect 7446 -160 7462 -126
rect 7496 -160 7512 -126
rect 7446 -176 7512 -160
rect 9918 -126 9984 -110
rect 9918 -160 9934 -126
rect 9968 -160 9984 -126
rect 9918 -176 9984 -160
rect 12916 -132 12950 -70
rect 3594 -534 3628 -472
rect 3108 -568 3204 -534
rect 3532 -568 3628 -534
rect 5274 -410 5336 -376
rect 5664 -410 5760 -376
rect 5240 -472 5274 -410
rect 1462 -774 1496 -712
rect 376 -808 472 -774
rect 1400 -808 1496 -774
rect 5726 -472 5760 -410
rect 5400 -512 5416 -478
rect 5584 -512 5600 -478
rect 5354 -562 5388 -546
rect 5354 -1294 5388 -1278
rect 5612 -562 5646 -546
rect 5612 -1294 5646 -1278
rect 5400 -1362 5416 -1328
rect 5584 -1362 5600 -1328
rect 5240 -1430 5274 -1368
rect 5726 -1430 5760 -1368
rect 5240 -1464 5336 -1430
rect 5664 -1464 5760 -1430
rect 7746 -410 7808 -376
rect 8136 -410 8232 -376
rect 7712 -472 7746 -410
rect 8198 -472 8232 -410
rect 7872 -512 7888 -478
rect 8056 -512 8072 -478
rect 7826 -562 7860 -546
rect 7826 -1294 7860 -1278
rect 8084 -562 8118 -546
rect 8084 -1294 8118 -1278
rect 7872 -1362 7888 -1328
rect 8056 -1362 8072 -1328
rect 7712 -1430 7746 -1368
rect 10218 -410 10280 -376
rect 11208 -410 11304 -376
rect 10184 -472 10218 -410
rect 11270 -472 11304 -410
rect 10344 -512 10360 -478
rect 11128 -512 11144 -478
rect 10298 -562 10332 -546
rect 10298 -638 10332 -622
rect 11156 -562 11190 -546
rect 11156 -638 11190 -622
rect 10344 -706 10360 -672
rect 11128 -706 11144 -672
rect 10184 -774 10218 -712
rect 13402 -132 13436 -70
rect 13076 -172 13092 -138
rect 13260 -172 13276 -138
rect 13030 -222 13064 -206
rect 13030 -398 13064 -382
rect 13288 -222 13322 -206
rect 13288 -398 13322 -382
rect 13076 -466 13092 -432
rect 13260 -466 13276 -432
rect 12916 -534 12950 -472
rect 13402 -534 13436 -472
rect 12916 -568 13012 -534
rect 13340 -568 13436 -534
rect 11270 -774 11304 -712
rect 10184 -808 10280 -774
rect 11208 -808 11304 -774
rect 8198 -1430 8232 -1368
rect 7712 -1464 7808 -1430
rect 8136 -1464 8232 -1430
<< viali >>
rect 6206 5926 6374 5960
rect 6144 2331 6178 5867
rect 6402 2331 6436 5867
rect 6206 2238 6374 2272
rect 6030 2136 6064 2170
rect 7098 5926 7266 5960
rect 7036 2331 7070 5867
rect 7294 2331 7328 5867
rect 7098 2238 7266 2272
rect 6922 2136 6956 2170
rect 3108 -70 3142 -36
rect 376 -410 410 -376
rect 552 -512 1320 -478
rect 490 -622 524 -562
rect 1348 -622 1382 -562
rect 552 -706 1320 -672
rect 12916 -70 12950 -36
rect 3284 -172 3452 -138
rect 3222 -382 3256 -222
rect 3480 -382 3514 -222
rect 3284 -466 3452 -432
rect 5240 -410 5274 -376
rect 5416 -512 5584 -478
rect 5354 -1278 5388 -562
rect 5612 -1278 5646 -562
rect 5416 -1362 5584 -1328
rect 7712 -410 7746 -376
rect 7888 -512 8056 -478
rect 7826 -1278 7860 -562
rect 8084 -1278 8118 -562
rect 7888 -1362 8056 -1328
rect 10184 -410 10218 -376
rect 10360 -512 11128 -478
rect 10298 -622 10332 -562
rect 11156 -622 11190 -562
rect 10360 -706 11128 -672
rect 13092 -172 13260 -138
rect 13030 -382 13064 -222
rect 13288 -382 13322 -222
rect 13092 -466 13260 -432
<< metal1 >>
rect 6194 5960 6386 5966
rect 6194 5926 6206 5960
rect 6374 5926 6386 5960
rect 6194 5920 6386 5926
rect 7086 5960 7278 5966
rect 7086 5926 7098 5960
rect 7266 5926 7278 5960
rect 7086 5920 7278 5926
rect 6138 5867 6184 5879
rect 6138 4137 6144 5867
rect 6123 4125 6144 4137
rect 6178 4137 6184 5867
rect 6396 5867 6442 5879
rect 6396 4137 6402 5867
rect 6178 4125 6199 4137
rect 6123 4073 6135 4125
rect 6187 4073 6199 4125
rect 6123 4061 6144 4073
rect 6138 2331 6144 4061
rect 6178 4061 6199 4073
rect 6381 4125 6402 4137
rect 6436 4137 6442 5867
rect 7030 5867 7076 5879
rect 7030 4137 7036 5867
rect 6436 4125 6457 4137
rect 6381 4073 6393 4125
rect 6445 4073 6457 4125
rect 6381 4061 6402 4073
rect 6178 2331 6184 4061
rect 6138 2319 6184 2331
rect 6396 2331 6402 4061
rect 6436 4061 6457 4073
rect 7015 4125 7036 4137
rect 7070 4137 7076 5867
rect 7288 5867 7334 5879
rect 7288 4137 7294 5867
rect 7070 4125 7091 4137
rect 7015 4073 7027 4125
rect 7079 4073 7091 4125
rect 7015 4061 7036 4073
rect 6436 2331 6442 4061
rect 6396 2319 6442 2331
rect 7030 2331 7036 4061
rect 7070 4061 7091 4073
rect 7273 4125 7294 4137
rect 7328 4137 7334 5867
rect 7328 4125 7349 4137
rect 7273 4073 7285 4125
rect 7337 4073 7349 4125
rect 7273 4061 7294 4073
rect 7070 2331 7076 4061
rect 7030 2319 7076 2331
rect 7288 2331 7294 4061
rect 7328 4061 7349 4073
rect 7328 2331 7334 4061
rect 7288 2319 7334 2331
rect 6252 2281 6328 2293
rect 6252 2278 6264 2281
rect 6194 2272 6264 2278
rect 6316 2278 6328 2281
rect 7144 2281 7220 2293
rect 7144 2278 7156 2281
rect 6316 2272 6386 2278
rect 6194 2238 6206 2272
rect 6374 2238 6386 2272
rect 6194 2232 6264 2238
rect 6252 2229 6264 2232
rect 6316 2232 6386 2238
rect 7086 2272 7156 2278
rect 7208 2278 7220 2281
rect 7208 2272 7278 2278
rect 7086 2238 7098 2272
rect 7266 2238 7278 2272
rect 7086 2232 7156 2238
rect 6316 2229 6328 2232
rect 6252 2217 6328 2229
rect 7144 2229 7156 2232
rect 7208 2232 7278 2238
rect 7208 2229 7220 2232
rect 7144 2217 7220 2229
rect 6009 2179 6085 2191
rect 6009 2127 6021 2179
rect 6073 2127 6085 2179
rect 6009 2115 6085 2127
rect 6901 2179 6977 2191
rect 6901 2127 6913 2179
rect 6965 2127 6977 2179
rect 6901 2115 6977 2127
rect 3087 -27 3163 -15
rect 3087 -79 3099 -27
rect 3151 -79 3163 -27
rect 3087 -91 3163 -79
rect 12895 -27 12971 -15
rect 12895 -79 12907 -27
rect 12959 -79 12971 -27
rect 12895 -91 12971 -79
rect 3330 -129 3406 -117
rect 3330 -132 3342 -129
rect 3272 -138 3342 -132
rect 3394 -132 3406 -129
rect 13138 -129 13214 -117
rect 13138 -132 13150 -129
rect 3394 -138 3464 -132
rect 3272 -172 3284 -138
rect 3452 -172 3464 -138
rect 3272 -178 3342 -172
rect 3330 -181 3342 -178
rect 3394 -178 3464 -172
rect 13080 -138 13150 -132
rect 13202 -132 13214 -129
rect 13202 -138 13272 -132
rect 13080 -172 13092 -138
rect 13260 -172 13272 -138
rect 13080 -178 13150 -172
rect 3394 -181 3406 -178
rect 3330 -193 3406 -181
rect 13138 -181 13150 -178
rect 13202 -178 13272 -172
rect 13202 -181 13214 -178
rect 13138 -193 13214 -181
rect 3216 -222 3262 -210
rect 3216 -264 3222 -222
rect 3201 -276 3222 -264
rect 3256 -264 3262 -222
rect 3474 -222 3520 -210
rect 3474 -264 3480 -222
rect 3256 -276 3277 -264
rect 3201 -328 3213 -276
rect 3265 -328 3277 -276
rect 3201 -340 3222 -328
rect 355 -367 431 -355
rect 355 -419 367 -367
rect 419 -419 431 -367
rect 3216 -382 3222 -340
rect 3256 -340 3277 -328
rect 3459 -276 3480 -264
rect 3514 -264 3520 -222
rect 13024 -222 13070 -210
rect 13024 -264 13030 -222
rect 3514 -276 3535 -264
rect 3459 -328 3471 -276
rect 3523 -328 3535 -276
rect 3459 -340 3480 -328
rect 3256 -382 3262 -340
rect 3216 -394 3262 -382
rect 3474 -382 3480 -340
rect 3514 -340 3535 -328
rect 13009 -276 13030 -264
rect 13064 -264 13070 -222
rect 13282 -222 13328 -210
rect 13282 -264 13288 -222
rect 13064 -276 13085 -264
rect 13009 -328 13021 -276
rect 13073 -328 13085 -276
rect 13009 -340 13030 -328
rect 3514 -382 3520 -340
rect 3474 -394 3520 -382
rect 5219 -367 5295 -355
rect 355 -431 431 -419
rect 5219 -419 5231 -367
rect 5283 -419 5295 -367
rect 3272 -432 3464 -426
rect 5219 -431 5295 -419
rect 7691 -367 7767 -355
rect 7691 -419 7703 -367
rect 7755 -419 7767 -367
rect 7691 -431 7767 -419
rect 10163 -367 10239 -355
rect 10163 -419 10175 -367
rect 10227 -419 10239 -367
rect 13024 -382 13030 -340
rect 13064 -340 13085 -328
rect 13267 -276 13288 -264
rect 13322 -264 13328 -222
rect 13322 -276 13343 -264
rect 13267 -328 13279 -276
rect 13331 -328 13343 -276
rect 13267 -340 13288 -328
rect 13064 -382 13070 -340
rect 13024 -394 13070 -382
rect 13282 -382 13288 -340
rect 13322 -340 13343 -328
rect 13322 -382 13328 -340
rect 13282 -394 13328 -382
rect 10163 -431 10239 -419
rect 898 -469 974 -457
rect 898 -472 910 -469
rect 540 -478 910 -472
rect 962 -472 974 -469
rect 3272 -466 3284 -432
rect 3452 -466 3464 -432
rect 13080 -432 13272 -426
rect 3272 -472 3464 -466
rect 5462 -469 5538 -457
rect 5462 -472 5474 -469
rect 962 -478 1332 -472
rect 540 -512 552 -478
rect 1320 -512 1332 -478
rect 540 -518 910 -512
rect 898 -521 910 -518
rect 962 -518 1332 -512
rect 5404 -478 5474 -472
rect 5526 -472 5538 -469
rect 7934 -469 8010 -457
rect 7934 -472 7946 -469
rect 5526 -478 5596 -472
rect 5404 -512 5416 -478
rect 5584 -512 5596 -478
rect 5404 -518 5474 -512
rect 962 -521 974 -518
rect 898 -533 974 -521
rect 5462 -521 5474 -518
rect 5526 -518 5596 -512
rect 7876 -478 7946 -472
rect 7998 -472 8010 -469
rect 10706 -469 10782 -457
rect 10706 -472 10718 -469
rect 7998 -478 8068 -472
rect 7876 -512 7888 -478
rect 8056 -512 8068 -478
rect 7876 -518 7946 -512
rect 5526 -521 5538 -518
rect 5462 -533 5538 -521
rect 7934 -521 7946 -518
rect 7998 -518 8068 -512
rect 10348 -478 10718 -472
rect 10770 -472 10782 -469
rect 13080 -466 13092 -432
rect 13260 -466 13272 -432
rect 13080 -472 13272 -466
rect 10770 -478 11140 -472
rect 10348 -512 10360 -478
rect 11128 -512 11140 -478
rect 10348 -518 10718 -512
rect 7998 -521 8010 -518
rect 7934 -533 8010 -521
rect 10706 -521 10718 -518
rect 10770 -518 11140 -512
rect 10770 -521 10782 -518
rect 10706 -533 10782 -521
rect 484 -554 530 -550
rect 1342 -554 1388 -550
rect 469 -562 545 -554
rect 469 -566 490 -562
rect 524 -566 545 -562
rect 469 -618 481 -566
rect 533 -618 545 -566
rect 469 -622 490 -618
rect 524 -622 545 -618
rect 469 -630 545 -622
rect 1327 -562 1403 -554
rect 1327 -566 1348 -562
rect 1382 -566 1403 -562
rect 1327 -618 1339 -566
rect 1391 -618 1403 -566
rect 1327 -622 1348 -618
rect 1382 -622 1403 -618
rect 1327 -630 1403 -622
rect 5348 -562 5394 -550
rect 484 -634 530 -630
rect 1342 -634 1388 -630
rect 540 -672 1332 -666
rect 540 -706 552 -672
rect 1320 -706 1332 -672
rect 540 -712 1332 -706
rect 5348 -882 5354 -562
rect 5333 -894 5354 -882
rect 5388 -882 5394 -562
rect 5606 -562 5652 -550
rect 5606 -882 5612 -562
rect 5388 -894 5409 -882
rect 5333 -946 5345 -894
rect 5397 -946 5409 -894
rect 5333 -958 5354 -946
rect 5348 -1278 5354 -958
rect 5388 -958 5409 -946
rect 5591 -894 5612 -882
rect 5646 -882 5652 -562
rect 7820 -562 7866 -550
rect 7820 -882 7826 -562
rect 5646 -894 5667 -882
rect 5591 -946 5603 -894
rect 5655 -946 5667 -894
rect 5591 -958 5612 -946
rect 5388 -1278 5394 -958
rect 5348 -1290 5394 -1278
rect 5606 -1278 5612 -958
rect 5646 -958 5667 -946
rect 7805 -894 7826 -882
rect 7860 -882 7866 -562
rect 8078 -562 8124 -550
rect 10292 -554 10338 -550
rect 11150 -554 11196 -550
rect 8078 -882 8084 -562
rect 7860 -894 7881 -882
rect 7805 -946 7817 -894
rect 7869 -946 7881 -894
rect 7805 -958 7826 -946
rect 5646 -1278 5652 -958
rect 5606 -1290 5652 -1278
rect 7820 -1278 7826 -958
rect 7860 -958 7881 -946
rect 8063 -894 8084 -882
rect 8118 -882 8124 -562
rect 10277 -562 10353 -554
rect 10277 -566 10298 -562
rect 10332 -566 10353 -562
rect 10277 -618 10289 -566
rect 10341 -618 10353 -566
rect 10277 -622 10298 -618
rect 10332 -622 10353 -618
rect 10277 -630 10353 -622
rect 11135 -562 11211 -554
rect 11135 -566 11156 -562
rect 11190 -566 11211 -562
rect 11135 -618 11147 -566
rect 11199 -618 11211 -566
rect 11135 -622 11156 -618
rect 11190 -622 11211 -618
rect 11135 -630 11211 -622
rect 10292 -634 10338 -630
rect 11150 -634 11196 -630
rect 10348 -672 11140 -666
rect 10348 -706 10360 -672
rect 11128 -706 11140 -672
rect 10348 -712 11140 -706
rect 8118 -894 8139 -882
rect 8063 -946 8075 -894
rect 8127 -946 8139 -894
rect 8063 -958 8084 -946
rect 7860 -1278 7866 -958
rect 7820 -1290 7866 -1278
rect 8078 -1278 8084 -958
rect 8118 -958 8139 -946
rect 8118 -1278 8124 -958
rect 8078 -1290 8124 -1278
rect 5404 -1328 5596 -1322
rect 5404 -1362 5416 -1328
rect 5584 -1362 5596 -1328
rect 5404 -1368 5596 -1362
rect 7876 -1328 8068 -1322
rect 7876 -1362 7888 -1328
rect 8056 -1362 8068 -1328
rect 7876 -1368 8068 -1362
<< via1 >>
rect 6135 4073 6144 4125
rect 6144 4073 6178 4125
rect 6178 4073 6187 4125
rect 6393 4073 6402 4125
rect 6402 4073 6436 4125
rect 6436 4073 6445 4125
rect 7027 4073 7036 4125
rect 7036 4073 7070 4125
rect 7070 4073 7079 4125
rect 7285 4073 7294 4125
rect 7294 4073 7328 4125
rect 7328 4073 7337 4125
rect 6264 2272 6316 2281
rect 6264 2238 6316 2272
rect 6264 2229 6316 2238
rect 7156 2272 7208 2281
rect 7156 2238 7208 2272
rect 7156 2229 7208 2238
rect 6021 2170 6073 2179
rect 6021 2136 6030 2170
rect 6030 2136 6064 2170
rect 6064 2136 6073 2170
rect 6021 2127 6073 2136
rect 6913 2170 6965 2179
rect 6913 2136 6922 2170
rect 6922 2136 6956 2170
rect 6956 2136 6965 2170
rect 6913 2127 6965 2136
rect 3099 -36 3151 -27
rect 3099 -70 3108 -36
rect 3108 -70 3142 -36
rect 3142 -70 3151 -36
rect 3099 -79 3151 -70
rect 12907 -36 12959 -27
rect 12907 -70 12916 -36
rect 12916 -70 12950 -36
rect 12950 -70 12959 -36
rect 12907 -79 12959 -70
rect 3342 -138 3394 -129
rect 3342 -172 3394 -138
rect 3342 -181 3394 -172
rect 13150 -138 13202 -129
rect 13150 -172 13202 -138
rect 13150 -181 13202 -172
rect 3213 -328 3222 -276
rect 3222 -328 3256 -276
rect 3256 -328 3265 -276
rect 367 -376 419 -367
rect 367 -410 376 -376
rect 376 -410 410 -376
rect 410 -410 419 -376
rect 367 -419 419 -410
rect 3471 -328 3480 -276
rect 3480 -328 3514 -276
rect 3514 -328 3523 -276
rect 13021 -328 13030 -276
rect 13030 -328 13064 -276
rect 13064 -328 13073 -276
rect 5231 -376 5283 -367
rect 5231 -410 5240 -376
rect 5240 -410 5274 -376
rect 5274 -410 5283 -376
rect 5231 -419 5283 -410
rect 7703 -376 7755 -367
rect 7703 -410 7712 -376
rect 7712 -410 7746 -376
rect 7746 -410 7755 -376
rect 7703 -419 7755 -410
rect 10175 -376 10227 -367
rect 10175 -410 10184 -376
rect 10184 -410 10218 -376
rect 10218 -410 10227 -376
rect 10175 -419 10227 -410
rect 13279 -328 13288 -276
rect 13288 -328 13322 -276
rect 13322 -328 13331 -276
rect 910 -478 962 -469
rect 910 -512 962 -478
rect 910 -521 962 -512
rect 5474 -478 5526 -469
rect 5474 -512 5526 -478
rect 5474 -521 5526 -512
rect 7946 -478 7998 -469
rect 7946 -512 7998 -478
rect 7946 -521 7998 -512
rect 10718 -478 10770 -469
rect 10718 -512 10770 -478
rect 10718 -521 10770 -512
rect 481 -618 490 -566
rect 490 -618 524 -566
rect 524 -618 533 -566
rect 1339 -618 1348 -566
rect 1348 -618 1382 -566
rect 1382 -618 1391 -566
rect 5345 -946 5354 -894
rect 5354 -946 5388 -894
rect 5388 -946 5397 -894
rect 5603 -946 5612 -894
rect 5612 -946 5646 -894
rect 5646 -946 5655 -894
rect 7817 -946 7826 -894
rect 7826 -946 7860 -894
rect 7860 -946 7869 -894
rect 10289 -618 10298 -566
rect 10298 -618 10332 -566
rect 10332 -618 10341 -566
rect 11147 -618 11156 -566
rect 11156 -618 11190 -566
rect 11190 -618 11199 -566
rect 8075 -946 8084 -894
rect 8084 -946 8118 -894
rect 8118 -946 8127 -894
<< metal2 >>
rect 6123 4125 6199 4137
rect 6123 4073 6135 4125
rect 6187 4073 6199 4125
rect 6123 4061 6199 4073
rect 6381 4125 6457 4137
rect 6381 4073 6393 4125
rect 6445 4073 6457 4125
rect 6381 4061 6457 4073
rect 7015 4125 7091 4137
rect 7015 4073 7027 4125
rect 7079 4073 7091 4125
rect 7015 4061 7091 4073
rect 7273 4125 7349 4137
rect 7273 4073 7285 4125
rect 7337 4073 7349 4125
rect 7273 4061 7349 4073
rect 6009 2179 6085 2191
rect 6009 2127 6021 2179
rect 6073 2127 6085 2179
rect 6009 2115 6085 2127
rect 6017 1546 6077 2115
rect 5211 1528 5303 1546
rect 5211 1472 5229 1528
rect 5285 1472 5303 1528
rect 5211 1454 5303 1472
rect 5583 1528 5675 1546
rect 5583 1472 5601 1528
rect 5657 1472 5675 1528
rect 5583 1454 5675 1472
rect 6001 1528 6093 1546
rect 6001 1472 6019 1528
rect 6075 1472 6093 1528
rect 6001 1454 6093 1472
rect 347 1348 439 1366
rect 347 1292 365 1348
rect 421 1292 439 1348
rect 347 1274 439 1292
rect 1319 1348 1411 1366
rect 1319 1292 1337 1348
rect 1393 1292 1411 1348
rect 1319 1274 1411 1292
rect 3193 1348 3285 1366
rect 3193 1292 3211 1348
rect 3267 1292 3285 1348
rect 3193 1274 3285 1292
rect 3322 1348 3414 1366
rect 3322 1292 3340 1348
rect 3396 1292 3414 1348
rect 3322 1274 3414 1292
rect 363 -355 423 1274
rect 461 628 553 646
rect 461 572 479 628
rect 535 572 553 628
rect 461 554 553 572
rect 355 -367 431 -355
rect 355 -419 367 -367
rect 419 -419 431 -367
rect 355 -431 431 -419
rect 477 -554 537 554
rect 890 268 982 286
rect 890 212 908 268
rect 964 212 982 268
rect 890 194 982 212
rect 906 -457 966 194
rect 898 -469 974 -457
rect 898 -521 910 -469
rect 962 -521 974 -469
rect 898 -533 974 -521
rect 1335 -554 1395 1274
rect 3079 1168 3171 1186
rect 3079 1112 3097 1168
rect 3153 1112 3171 1168
rect 3079 1094 3171 1112
rect 3095 -15 3155 1094
rect 3087 -27 3163 -15
rect 3087 -79 3099 -27
rect 3151 -79 3163 -27
rect 3087 -91 3163 -79
rect 3209 -264 3269 1274
rect 3338 -117 3398 1274
rect 3451 1168 3543 1186
rect 3451 1112 3469 1168
rect 3525 1112 3543 1168
rect 3451 1094 3543 1112
rect 3330 -129 3406 -117
rect 3330 -181 3342 -129
rect 3394 -181 3406 -129
rect 3330 -193 3406 -181
rect 3467 -264 3527 1094
rect 3201 -276 3277 -264
rect 3201 -328 3213 -276
rect 3265 -328 3277 -276
rect 3201 -340 3277 -328
rect 3459 -276 3535 -264
rect 3459 -328 3471 -276
rect 3523 -328 3535 -276
rect 3459 -340 3535 -328
rect 5227 -355 5287 1454
rect 5454 988 5546 1006
rect 5454 932 5472 988
rect 5528 932 5546 988
rect 5454 914 5546 932
rect 5325 628 5417 646
rect 5325 572 5343 628
rect 5399 572 5417 628
rect 5325 554 5417 572
rect 5219 -367 5295 -355
rect 5219 -419 5231 -367
rect 5283 -419 5295 -367
rect 5219 -431 5295 -419
rect 469 -566 545 -554
rect 469 -618 481 -566
rect 533 -618 545 -566
rect 469 -630 545 -618
rect 1327 -566 1403 -554
rect 1327 -618 1339 -566
rect 1391 -618 1403 -566
rect 1327 -630 1403 -618
rect 5341 -882 5401 554
rect 5470 -457 5530 914
rect 5462 -469 5538 -457
rect 5462 -521 5474 -469
rect 5526 -521 5538 -469
rect 5462 -533 5538 -521
rect 5599 -882 5659 1454
rect 6131 1186 6191 4061
rect 6252 2281 6328 2293
rect 6252 2229 6264 2281
rect 6316 2229 6328 2281
rect 6252 2217 6328 2229
rect 6260 1726 6320 2217
rect 6244 1708 6336 1726
rect 6244 1652 6262 1708
rect 6318 1652 6336 1708
rect 6244 1634 6336 1652
rect 6389 1546 6449 4061
rect 6901 2179 6977 2191
rect 6901 2127 6913 2179
rect 6965 2127 6977 2179
rect 6901 2115 6977 2127
rect 6909 1906 6969 2115
rect 6893 1888 6985 1906
rect 6893 1832 6911 1888
rect 6967 1832 6985 1888
rect 6893 1814 6985 1832
rect 6373 1528 6465 1546
rect 6373 1472 6391 1528
rect 6447 1472 6465 1528
rect 6373 1454 6465 1472
rect 7023 1186 7083 4061
rect 7144 2281 7220 2293
rect 7144 2229 7156 2281
rect 7208 2229 7220 2281
rect 7144 2217 7220 2229
rect 7152 1366 7212 2217
rect 7281 1906 7341 4061
rect 7265 1888 7357 1906
rect 7265 1832 7283 1888
rect 7339 1832 7357 1888
rect 7265 1814 7357 1832
rect 7683 1888 7775 1906
rect 7683 1832 7701 1888
rect 7757 1832 7775 1888
rect 7683 1814 7775 1832
rect 8055 1888 8147 1906
rect 8055 1832 8073 1888
rect 8129 1832 8147 1888
rect 8055 1814 8147 1832
rect 7136 1348 7228 1366
rect 7136 1292 7154 1348
rect 7210 1292 7228 1348
rect 7136 1274 7228 1292
rect 6115 1168 6207 1186
rect 6115 1112 6133 1168
rect 6189 1112 6207 1168
rect 6115 1094 6207 1112
rect 7007 1168 7099 1186
rect 7007 1112 7025 1168
rect 7081 1112 7099 1168
rect 7007 1094 7099 1112
rect 7699 -355 7759 1814
rect 7926 988 8018 1006
rect 7926 932 7944 988
rect 8000 932 8018 988
rect 7926 914 8018 932
rect 7797 808 7889 826
rect 7797 752 7815 808
rect 7871 752 7889 808
rect 7797 734 7889 752
rect 7691 -367 7767 -355
rect 7691 -419 7703 -367
rect 7755 -419 7767 -367
rect 7691 -431 7767 -419
rect 7813 -882 7873 734
rect 7942 -457 8002 914
rect 7934 -469 8010 -457
rect 7934 -521 7946 -469
rect 7998 -521 8010 -469
rect 7934 -533 8010 -521
rect 8071 -882 8131 1814
rect 10155 1708 10247 1726
rect 10155 1652 10173 1708
rect 10229 1652 10247 1708
rect 10155 1634 10247 1652
rect 11127 1708 11219 1726
rect 11127 1652 11145 1708
rect 11201 1652 11219 1708
rect 11127 1634 11219 1652
rect 13001 1708 13093 1726
rect 13001 1652 13019 1708
rect 13075 1652 13093 1708
rect 13001 1634 13093 1652
rect 13130 1708 13222 1726
rect 13130 1652 13148 1708
rect 13204 1652 13222 1708
rect 13130 1634 13222 1652
rect 10171 -355 10231 1634
rect 10269 808 10361 826
rect 10269 752 10287 808
rect 10343 752 10361 808
rect 10269 734 10361 752
rect 10163 -367 10239 -355
rect 10163 -419 10175 -367
rect 10227 -419 10239 -367
rect 10163 -431 10239 -419
rect 10285 -554 10345 734
rect 10698 448 10790 466
rect 10698 392 10716 448
rect 10772 392 10790 448
rect 10698 374 10790 392
rect 10714 -457 10774 374
rect 10706 -469 10782 -457
rect 10706 -521 10718 -469
rect 10770 -521 10782 -469
rect 10706 -533 10782 -521
rect 11143 -554 11203 1634
rect 12887 1168 12979 1186
rect 12887 1112 12905 1168
rect 12961 1112 12979 1168
rect 12887 1094 12979 1112
rect 12903 -15 12963 1094
rect 12895 -27 12971 -15
rect 12895 -79 12907 -27
rect 12959 -79 12971 -27
rect 12895 -91 12971 -79
rect 13017 -264 13077 1634
rect 13146 -117 13206 1634
rect 13259 1168 13351 1186
rect 13259 1112 13277 1168
rect 13333 1112 13351 1168
rect 13259 1094 13351 1112
rect 13138 -129 13214 -117
rect 13138 -181 13150 -129
rect 13202 -181 13214 -129
rect 13138 -193 13214 -181
rect 13275 -264 13335 1094
rect 13009 -276 13085 -264
rect 13009 -328 13021 -276
rect 13073 -328 13085 -276
rect 13009 -340 13085 -328
rect 13267 -276 13343 -264
rect 13267 -328 13279 -276
rect 13331 -328 13343 -276
rect 13267 -340 13343 -328
rect 10277 -566 10353 -554
rect 10277 -618 10289 -566
rect 10341 -618 10353 -566
rect 10277 -630 10353 -618
rect 11135 -566 11211 -554
rect 11135 -618 11147 -566
rect 11199 -618 11211 -566
rect 11135 -630 11211 -618
rect 5333 -894 5409 -882
rect 5333 -946 5345 -894
rect 5397 -946 5409 -894
rect 5333 -958 5409 -946
rect 5591 -894 5667 -882
rect 5591 -946 5603 -894
rect 5655 -946 5667 -894
rect 5591 -958 5667 -946
rect 7805 -894 7881 -882
rect 7805 -946 7817 -894
rect 7869 -946 7881 -894
rect 7805 -958 7881 -946
rect 8063 -894 8139 -882
rect 8063 -946 8075 -894
rect 8127 -946 8139 -894
rect 8063 -958 8139 -946
<< via2 >>
rect 5229 1472 5285 1528
rect 5601 1472 5657 1528
rect 6019 1472 6075 1528
rect 365 1292 421 1348
rect 1337 1292 1393 1348
rect 3211 1292 3267 1348
rect 3340 1292 3396 1348
rect 479 572 535 628
rect 908 212 964 268
rect 3097 1112 3153 1168
rect 3469 1112 3525 1168
rect 5472 932 5528 988
rect 5343 572 5399 628
rect 6262 1652 6318 1708
rect 6911 1832 6967 1888
rect 6391 1472 6447 1528
rect 7283 1832 7339 1888
rect 7701 1832 7757 1888
rect 8073 1832 8129 1888
rect 7154 1292 7210 1348
rect 6133 1112 6189 1168
rect 7025 1112 7081 1168
rect 7944 932 8000 988
rect 7815 752 7871 808
rect 10173 1652 10229 1708
rect 11145 1652 11201 1708
rect 13019 1652 13075 1708
rect 13148 1652 13204 1708
rect 10287 752 10343 808
rect 10716 392 10772 448
rect 12905 1112 12961 1168
rect 13277 1112 13333 1168
<< metal3 >>
rect 6879 1888 8161 1900
rect 6879 1832 6911 1888
rect 6967 1832 7283 1888
rect 7339 1832 7701 1888
rect 7757 1832 8073 1888
rect 8129 1832 8161 1888
rect 6879 1820 8161 1832
rect 6230 1708 13236 1720
rect 6230 1652 6262 1708
rect 6318 1652 10173 1708
rect 10229 1652 11145 1708
rect 11201 1652 13019 1708
rect 13075 1652 13148 1708
rect 13204 1652 13236 1708
rect 6230 1640 13236 1652
rect 5197 1528 6479 1540
rect 5197 1472 5229 1528
rect 5285 1472 5601 1528
rect 5657 1472 6019 1528
rect 6075 1472 6391 1528
rect 6447 1472 6479 1528
rect 5197 1460 6479 1472
rect 333 1348 7242 1360
rect 333 1292 365 1348
rect 421 1292 1337 1348
rect 1393 1292 3211 1348
rect 3267 1292 3340 1348
rect 3396 1292 7154 1348
rect 7210 1292 7242 1348
rect 333 1280 7242 1292
rect 3065 1168 13365 1180
rect 3065 1112 3097 1168
rect 3153 1112 3469 1168
rect 3525 1112 6133 1168
rect 6189 1112 7025 1168
rect 7081 1112 12905 1168
rect 12961 1112 13277 1168
rect 13333 1112 13365 1168
rect 3065 1100 13365 1112
rect 5440 988 8032 1000
rect 5440 932 5472 988
rect 5528 932 7944 988
rect 8000 932 8032 988
rect 5440 920 8032 932
rect 7783 808 10375 820
rect 7783 752 7815 808
rect 7871 752 10287 808
rect 10343 752 10375 808
rect 7783 740 10375 752
rect 447 628 5431 640
rect 447 572 479 628
rect 535 572 5343 628
rect 5399 572 5431 628
rect 447 560 5431 572
rect 10684 448 10884 460
rect 10684 392 10716 448
rect 10772 392 10884 448
rect 10684 380 10884 392
rect 876 268 1076 280
rect 876 212 908 268
rect 964 212 1076 268
rect 876 200 1076 212
<< labels >>
flabel metal3 876 200 956 280 0 FreeSans 2 0 0 0 in
port 1 nsew signal bidirectional
flabel metal3 10684 380 10764 460 0 FreeSans 2 0 0 0 ref
port 2 nsew signal bidirectional
flabel metal3 447 560 527 640 0 FreeSans 2 0 0 0 a
port 3 nsew signal bidirectional
flabel metal3 7783 740 7863 820 0 FreeSans 2 0 0 0 b
port 4 nsew signal bidirectional
flabel metal3 5440 920 5520 1000 0 FreeSans 2 0 0 0 vcn
port 5 nsew signal bidirectional
flabel metal3 3065 1100 3145 1180 0 FreeSans 2 0 0 0 vss
port 6 nsew ground bidirectional
flabel metal3 333 1280 413 1360 0 FreeSans 2 0 0 0 x1
flabel metal3 5197 1460 5277 1540 0 FreeSans 2 0 0 0 s2
flabel metal3 6230 1640 6310 1720 0 FreeSans 2 0 0 0 x2
flabel metal3 6879 1820 6959 1900 0 FreeSans 2 0 0 0 s5
<< end >>
