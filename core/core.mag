magic
tech sky130A
magscale 1 2
timestamp 1797407803
<< checkpaint >>
rect -27332 73730 1260 81728
rect -2059 71964 1260 73730
rect -233381 -1260 1260 71964
rect 8420 -1260 107092 107146
<< metal3 >>
rect 6480 110018 79712 110086
rect 6480 109954 6548 110018
rect 6612 109954 79580 110018
rect 79644 109954 79712 110018
rect 6480 109886 79712 109954
rect 5880 109418 79112 109486
rect 5880 109354 5948 109418
rect 6012 109354 78980 109418
rect 79044 109354 79112 109418
rect 5880 109286 79112 109354
rect 5280 108818 78512 108886
rect 5280 108754 5348 108818
rect 5412 108754 78380 108818
rect 78444 108754 78512 108818
rect 5280 108686 78512 108754
rect 7080 108238 77912 108286
rect 7080 108174 7128 108238
rect 7192 108174 7288 108238
rect 7352 108174 7448 108238
rect 7512 108174 7608 108238
rect 7672 108174 7768 108238
rect 7832 108174 77160 108238
rect 77224 108174 77320 108238
rect 77384 108174 77480 108238
rect 77544 108174 77640 108238
rect 77704 108174 77800 108238
rect 77864 108174 77912 108238
rect 7080 108078 77912 108174
rect 7080 108014 7128 108078
rect 7192 108014 7288 108078
rect 7352 108014 7448 108078
rect 7512 108014 7608 108078
rect 7672 108014 7768 108078
rect 7832 108014 77160 108078
rect 77224 108014 77320 108078
rect 77384 108014 77480 108078
rect 77544 108014 77640 108078
rect 77704 108014 77800 108078
rect 77864 108014 77912 108078
rect 7080 107918 77912 108014
rect 7080 107854 7128 107918
rect 7192 107854 7288 107918
rect 7352 107854 7448 107918
rect 7512 107854 7608 107918
rect 7672 107854 7768 107918
rect 7832 107854 77160 107918
rect 77224 107854 77320 107918
rect 77384 107854 77480 107918
rect 77544 107854 77640 107918
rect 77704 107854 77800 107918
rect 77864 107854 77912 107918
rect 7080 107758 77912 107854
rect 7080 107694 7128 107758
rect 7192 107694 7288 107758
rect 7352 107694 7448 107758
rect 7512 107694 7608 107758
rect 7672 107694 7768 107758
rect 7832 107694 77160 107758
rect 77224 107694 77320 107758
rect 77384 107694 77480 107758
rect 77544 107694 77640 107758
rect 77704 107694 77800 107758
rect 77864 107694 77912 107758
rect 7080 107598 77912 107694
rect 7080 107534 7128 107598
rect 7192 107534 7288 107598
rect 7352 107534 7448 107598
rect 7512 107534 7608 107598
rect 7672 107534 7768 107598
rect 7832 107534 77160 107598
rect 77224 107534 77320 107598
rect 77384 107534 77480 107598
rect 77544 107534 77640 107598
rect 77704 107534 77800 107598
rect 77864 107534 77912 107598
rect 7080 107486 77912 107534
rect 8280 107038 76712 107086
rect 8280 106974 8328 107038
rect 8392 106974 8488 107038
rect 8552 106974 8648 107038
rect 8712 106974 8808 107038
rect 8872 106974 8968 107038
rect 9032 106974 75960 107038
rect 76024 106974 76120 107038
rect 76184 106974 76280 107038
rect 76344 106974 76440 107038
rect 76504 106974 76600 107038
rect 76664 106974 76712 107038
rect 8280 106878 76712 106974
rect 8280 106814 8328 106878
rect 8392 106814 8488 106878
rect 8552 106814 8648 106878
rect 8712 106814 8808 106878
rect 8872 106814 8968 106878
rect 9032 106814 75960 106878
rect 76024 106814 76120 106878
rect 76184 106814 76280 106878
rect 76344 106814 76440 106878
rect 76504 106814 76600 106878
rect 76664 106814 76712 106878
rect 8280 106718 76712 106814
rect 8280 106654 8328 106718
rect 8392 106654 8488 106718
rect 8552 106654 8648 106718
rect 8712 106654 8808 106718
rect 8872 106654 8968 106718
rect 9032 106654 75960 106718
rect 76024 106654 76120 106718
rect 76184 106654 76280 106718
rect 76344 106654 76440 106718
rect 76504 106654 76600 106718
rect 76664 106654 76712 106718
rect 8280 106558 76712 106654
rect 8280 106494 8328 106558
rect 8392 106494 8488 106558
rect 8552 106494 8648 106558
rect 8712 106494 8808 106558
rect 8872 106494 8968 106558
rect 9032 106494 75960 106558
rect 76024 106494 76120 106558
rect 76184 106494 76280 106558
rect 76344 106494 76440 106558
rect 76504 106494 76600 106558
rect 76664 106494 76712 106558
rect 8280 106398 76712 106494
rect 8280 106334 8328 106398
rect 8392 106334 8488 106398
rect 8552 106334 8648 106398
rect 8712 106334 8808 106398
rect 8872 106334 8968 106398
rect 9032 106334 75960 106398
rect 76024 106334 76120 106398
rect 76184 106334 76280 106398
rect 76344 106334 76440 106398
rect 76504 106334 76600 106398
rect 76664 106334 76712 106398
rect 8280 106286 76712 106334
rect -10667 76962 7880 76970
rect -10667 76898 7128 76962
rect 7192 76898 7288 76962
rect 7352 76898 7448 76962
rect 7512 76898 7608 76962
rect 7672 76898 7768 76962
rect 7832 76898 7880 76962
rect -10667 76890 7880 76898
rect -147 76782 9080 76790
rect -147 76718 8328 76782
rect 8392 76718 8488 76782
rect 8552 76718 8648 76782
rect 8712 76718 8808 76782
rect 8872 76718 8968 76782
rect 9032 76718 9080 76782
rect -147 76710 9080 76718
rect -7744 76602 3080 76610
rect -7744 76538 3008 76602
rect 3072 76538 3080 76602
rect -7744 76530 3080 76538
rect -2952 76422 2480 76430
rect -2952 76358 2408 76422
rect 2472 76358 2480 76422
rect -2952 76350 2480 76358
rect -9676 76242 1880 76250
rect -9676 76178 1808 76242
rect 1872 76178 1880 76242
rect -9676 76170 1880 76178
rect -6520 76062 1280 76070
rect -6520 75998 1208 76062
rect 1272 75998 1280 76062
rect -6520 75990 1280 75998
rect -18494 75882 680 75890
rect -18494 75818 608 75882
rect 672 75818 680 75882
rect -18494 75810 680 75818
rect -147 73376 7880 73384
rect -147 73312 7128 73376
rect 7192 73312 7288 73376
rect 7352 73312 7448 73376
rect 7512 73312 7608 73376
rect 7672 73312 7768 73376
rect 7832 73312 7880 73376
rect -147 73304 7880 73312
rect -376 73196 3680 73204
rect -376 73132 3608 73196
rect 3672 73132 3680 73196
rect -376 73124 3680 73132
rect -612 57988 7880 57996
rect -612 57924 7128 57988
rect 7192 57924 7288 57988
rect 7352 57924 7448 57988
rect 7512 57924 7608 57988
rect 7672 57924 7768 57988
rect 7832 57924 7880 57988
rect -612 57916 7880 57924
rect -85045 57808 9080 57816
rect -85045 57744 8328 57808
rect 8392 57744 8488 57808
rect 8552 57744 8648 57808
rect 8712 57744 8808 57808
rect 8872 57744 8968 57808
rect 9032 57744 9080 57808
rect -85045 57736 9080 57744
rect -4452 57628 5480 57636
rect -4452 57564 5348 57628
rect 5412 57564 5480 57628
rect -4452 57556 5480 57564
rect -208898 57448 6080 57456
rect -208898 57384 5948 57448
rect 6012 57384 6080 57448
rect -208898 57376 6080 57384
rect -81228 57268 3680 57276
rect -81228 57204 3608 57268
rect 3672 57204 3680 57268
rect -81228 57196 3680 57204
rect -92139 57088 4280 57096
rect -92139 57024 4208 57088
rect 4272 57024 4280 57088
rect -92139 57016 4280 57024
rect -84552 56908 6680 56916
rect -84552 56844 6548 56908
rect 6612 56844 6680 56908
rect -84552 56836 6680 56844
rect -192918 56728 3080 56736
rect -192918 56664 3008 56728
rect 3072 56664 3080 56728
rect -192918 56656 3080 56664
rect -89488 56548 2480 56556
rect -89488 56484 2408 56548
rect 2472 56484 2480 56548
rect -89488 56476 2480 56484
rect -193884 56368 1880 56376
rect -193884 56304 1808 56368
rect 1872 56304 1880 56368
rect -193884 56296 1880 56304
rect -90454 56188 1280 56196
rect -90454 56124 1208 56188
rect 1272 56124 1280 56188
rect -90454 56116 1280 56124
rect -612 21836 7880 21844
rect -612 21772 7128 21836
rect 7192 21772 7288 21836
rect 7352 21772 7448 21836
rect 7512 21772 7608 21836
rect 7672 21772 7768 21836
rect 7832 21772 7880 21836
rect -612 21764 7880 21772
rect -85045 21656 9080 21664
rect -85045 21592 8328 21656
rect 8392 21592 8488 21656
rect 8552 21592 8648 21656
rect 8712 21592 8808 21656
rect 8872 21592 8968 21656
rect 9032 21592 9080 21656
rect -85045 21584 9080 21592
rect -4452 21476 6080 21484
rect -4452 21412 5948 21476
rect 6012 21412 6080 21476
rect -4452 21404 6080 21412
rect -115372 21296 5480 21304
rect -115372 21232 5348 21296
rect 5412 21232 5480 21296
rect -115372 21224 5480 21232
rect -81228 21116 3680 21124
rect -81228 21052 3608 21116
rect 3672 21052 3680 21116
rect -81228 21044 3680 21052
rect -92139 20936 4880 20944
rect -92139 20872 4808 20936
rect 4872 20872 4880 20936
rect -92139 20864 4880 20872
rect -84552 20756 6680 20764
rect -84552 20692 6548 20756
rect 6612 20692 6680 20756
rect -84552 20684 6680 20692
rect -192918 20576 3080 20584
rect -192918 20512 3008 20576
rect 3072 20512 3080 20576
rect -192918 20504 3080 20512
rect -89488 20396 2480 20404
rect -89488 20332 2408 20396
rect 2472 20332 2480 20396
rect -89488 20324 2480 20332
rect -193884 20216 1880 20224
rect -193884 20152 1808 20216
rect 1872 20152 1880 20216
rect -193884 20144 1880 20152
rect -90454 20036 1280 20044
rect -90454 19972 1208 20036
rect 1272 19972 1280 20036
rect -90454 19964 1280 19972
<< via3 >>
rect 6548 109954 6612 110018
rect 79580 109954 79644 110018
rect 5948 109354 6012 109418
rect 78980 109354 79044 109418
rect 5348 108754 5412 108818
rect 78380 108754 78444 108818
rect 7128 108174 7192 108238
rect 7288 108174 7352 108238
rect 7448 108174 7512 108238
rect 7608 108174 7672 108238
rect 7768 108174 7832 108238
rect 77160 108174 77224 108238
rect 77320 108174 77384 108238
rect 77480 108174 77544 108238
rect 77640 108174 77704 108238
rect 77800 108174 77864 108238
rect 7128 108014 7192 108078
rect 7288 108014 7352 108078
rect 7448 108014 7512 108078
rect 7608 108014 7672 108078
rect 7768 108014 7832 108078
rect 77160 108014 77224 108078
rect 77320 108014 77384 108078
rect 77480 108014 77544 108078
rect 77640 108014 77704 108078
rect 77800 108014 77864 108078
rect 7128 107854 7192 107918
rect 7288 107854 7352 107918
rect 7448 107854 7512 107918
rect 7608 107854 7672 107918
rect 7768 107854 7832 107918
rect 77160 107854 77224 107918
rect 77320 107854 77384 107918
rect 77480 107854 77544 107918
rect 77640 107854 77704 107918
rect 77800 107854 77864 107918
rect 7128 107694 7192 107758
rect 7288 107694 7352 107758
rect 7448 107694 7512 107758
rect 7608 107694 7672 107758
rect 7768 107694 7832 107758
rect 77160 107694 77224 107758
rect 77320 107694 77384 107758
rect 77480 107694 77544 107758
rect 77640 107694 77704 107758
rect 77800 107694 77864 107758
rect 7128 107534 7192 107598
rect 7288 107534 7352 107598
rect 7448 107534 7512 107598
rect 7608 107534 7672 107598
rect 7768 107534 7832 107598
rect 77160 107534 77224 107598
rect 77320 107534 77384 107598
rect 77480 107534 77544 107598
rect 77640 107534 77704 107598
rect 77800 107534 77864 107598
rect 8328 106974 8392 107038
rect 8488 106974 8552 107038
rect 8648 106974 8712 107038
rect 8808 106974 8872 107038
rect 8968 106974 9032 107038
rect 75960 106974 76024 107038
rect 76120 106974 76184 107038
rect 76280 106974 76344 107038
rect 76440 106974 76504 107038
rect 76600 106974 76664 107038
rect 8328 106814 8392 106878
rect 8488 106814 8552 106878
rect 8648 106814 8712 106878
rect 8808 106814 8872 106878
rect 8968 106814 9032 106878
rect 75960 106814 76024 106878
rect 76120 106814 76184 106878
rect 76280 106814 76344 106878
rect 76440 106814 76504 106878
rect 76600 106814 76664 106878
rect 8328 106654 8392 106718
rect 8488 106654 8552 106718
rect 8648 106654 8712 106718
rect 8808 106654 8872 106718
rect 8968 106654 9032 106718
rect 75960 106654 76024 106718
rect 76120 106654 76184 106718
rect 76280 106654 76344 106718
rect 76440 106654 76504 106718
rect 76600 106654 76664 106718
rect 8328 106494 8392 106558
rect 8488 106494 8552 106558
rect 8648 106494 8712 106558
rect 8808 106494 8872 106558
rect 8968 106494 9032 106558
rect 75960 106494 76024 106558
rect 76120 106494 76184 106558
rect 76280 106494 76344 106558
rect 76440 106494 76504 106558
rect 76600 106494 76664 106558
rect 8328 106334 8392 106398
rect 8488 106334 8552 106398
rect 8648 106334 8712 106398
rect 8808 106334 8872 106398
rect 8968 106334 9032 106398
rect 75960 106334 76024 106398
rect 76120 106334 76184 106398
rect 76280 106334 76344 106398
rect 76440 106334 76504 106398
rect 76600 106334 76664 106398
rect 7128 76898 7192 76962
rect 7288 76898 7352 76962
rect 7448 76898 7512 76962
rect 7608 76898 7672 76962
rect 7768 76898 7832 76962
rect 8328 76718 8392 76782
rect 8488 76718 8552 76782
rect 8648 76718 8712 76782
rect 8808 76718 8872 76782
rect 8968 76718 9032 76782
rect 3008 76538 3072 76602
rect 2408 76358 2472 76422
rect 1808 76178 1872 76242
rect 1208 75998 1272 76062
rect 608 75818 672 75882
rect 7128 73312 7192 73376
rect 7288 73312 7352 73376
rect 7448 73312 7512 73376
rect 7608 73312 7672 73376
rect 7768 73312 7832 73376
rect 3608 73132 3672 73196
rect 7128 57924 7192 57988
rect 7288 57924 7352 57988
rect 7448 57924 7512 57988
rect 7608 57924 7672 57988
rect 7768 57924 7832 57988
rect 8328 57744 8392 57808
rect 8488 57744 8552 57808
rect 8648 57744 8712 57808
rect 8808 57744 8872 57808
rect 8968 57744 9032 57808
rect 5348 57564 5412 57628
rect 5948 57384 6012 57448
rect 3608 57204 3672 57268
rect 4208 57024 4272 57088
rect 6548 56844 6612 56908
rect 3008 56664 3072 56728
rect 2408 56484 2472 56548
rect 1808 56304 1872 56368
rect 1208 56124 1272 56188
rect 7128 21772 7192 21836
rect 7288 21772 7352 21836
rect 7448 21772 7512 21836
rect 7608 21772 7672 21836
rect 7768 21772 7832 21836
rect 8328 21592 8392 21656
rect 8488 21592 8552 21656
rect 8648 21592 8712 21656
rect 8808 21592 8872 21656
rect 8968 21592 9032 21656
rect 5948 21412 6012 21476
rect 5348 21232 5412 21296
rect 3608 21052 3672 21116
rect 4808 20872 4872 20936
rect 6548 20692 6612 20756
rect 3008 20512 3072 20576
rect 2408 20332 2472 20396
rect 1808 20152 1872 20216
rect 1208 19972 1272 20036
<< metal4 >>
rect 600 75882 680 110886
rect 600 75818 608 75882
rect 672 75818 680 75882
rect 600 75650 680 75818
rect 1200 76062 1280 110886
rect 1200 75998 1208 76062
rect 1272 75998 1280 76062
rect 1200 56188 1280 75998
rect 1200 56124 1208 56188
rect 1272 56124 1280 56188
rect 1200 20036 1280 56124
rect 1200 19972 1208 20036
rect 1272 19972 1280 20036
rect 1800 76242 1880 110886
rect 1800 76178 1808 76242
rect 1872 76178 1880 76242
rect 1800 56368 1880 76178
rect 1800 56304 1808 56368
rect 1872 56304 1880 56368
rect 1800 20216 1880 56304
rect 1800 20152 1808 20216
rect 1872 20152 1880 20216
rect 2400 76422 2480 110886
rect 2400 76358 2408 76422
rect 2472 76358 2480 76422
rect 2400 56548 2480 76358
rect 2400 56484 2408 56548
rect 2472 56484 2480 56548
rect 2400 20396 2480 56484
rect 2400 20332 2408 20396
rect 2472 20332 2480 20396
rect 3000 76602 3080 110886
rect 3000 76538 3008 76602
rect 3072 76538 3080 76602
rect 3000 56728 3080 76538
rect 3000 56664 3008 56728
rect 3072 56664 3080 56728
rect 3000 20576 3080 56664
rect 3600 73196 3680 110886
rect 3600 73132 3608 73196
rect 3672 73132 3680 73196
rect 3600 57268 3680 73132
rect 3600 57204 3608 57268
rect 3672 57204 3680 57268
rect 3600 21116 3680 57204
rect 4200 57088 4280 110886
rect 4200 57024 4208 57088
rect 4272 57024 4280 57088
rect 4200 56856 4280 57024
rect 3600 21052 3608 21116
rect 3672 21052 3680 21116
rect 3600 20884 3680 21052
rect 4800 20936 4880 110886
rect 5280 108818 5480 110886
rect 5280 108754 5348 108818
rect 5412 108754 5480 108818
rect 5280 57628 5480 108754
rect 5280 57564 5348 57628
rect 5412 57564 5480 57628
rect 5280 21296 5480 57564
rect 5280 21232 5348 21296
rect 5412 21232 5480 21296
rect 5880 109418 6080 110886
rect 5880 109354 5948 109418
rect 6012 109354 6080 109418
rect 5880 57448 6080 109354
rect 5880 57384 5948 57448
rect 6012 57384 6080 57448
rect 5880 21476 6080 57384
rect 5880 21412 5948 21476
rect 6012 21412 6080 21476
rect 5880 21244 6080 21412
rect 6480 110018 6680 110886
rect 6480 109954 6548 110018
rect 6612 109954 6680 110018
rect 6480 56908 6680 109954
rect 6480 56844 6548 56908
rect 6612 56844 6680 56908
rect 5280 21064 5480 21232
rect 4800 20872 4808 20936
rect 4872 20872 4880 20936
rect 4800 20704 4880 20872
rect 6480 20756 6680 56844
rect 7080 108238 7880 110886
rect 7080 108174 7128 108238
rect 7192 108174 7288 108238
rect 7352 108174 7448 108238
rect 7512 108174 7608 108238
rect 7672 108174 7768 108238
rect 7832 108174 7880 108238
rect 7080 108078 7880 108174
rect 7080 108014 7128 108078
rect 7192 108014 7288 108078
rect 7352 108014 7448 108078
rect 7512 108014 7608 108078
rect 7672 108014 7768 108078
rect 7832 108014 7880 108078
rect 7080 107918 7880 108014
rect 7080 107854 7128 107918
rect 7192 107854 7288 107918
rect 7352 107854 7448 107918
rect 7512 107854 7608 107918
rect 7672 107854 7768 107918
rect 7832 107854 7880 107918
rect 7080 107758 7880 107854
rect 7080 107694 7128 107758
rect 7192 107694 7288 107758
rect 7352 107694 7448 107758
rect 7512 107694 7608 107758
rect 7672 107694 7768 107758
rect 7832 107694 7880 107758
rect 7080 107598 7880 107694
rect 7080 107534 7128 107598
rect 7192 107534 7288 107598
rect 7352 107534 7448 107598
rect 7512 107534 7608 107598
rect 7672 107534 7768 107598
rect 7832 107534 7880 107598
rect 7080 76962 7880 107534
rect 7080 76898 7128 76962
rect 7192 76898 7288 76962
rect 7352 76898 7448 76962
rect 7512 76898 7608 76962
rect 7672 76898 7768 76962
rect 7832 76898 7880 76962
rect 7080 73376 7880 76898
rect 7080 73312 7128 73376
rect 7192 73312 7288 73376
rect 7352 73312 7448 73376
rect 7512 73312 7608 73376
rect 7672 73312 7768 73376
rect 7832 73312 7880 73376
rect 7080 57988 7880 73312
rect 7080 57924 7128 57988
rect 7192 57924 7288 57988
rect 7352 57924 7448 57988
rect 7512 57924 7608 57988
rect 7672 57924 7768 57988
rect 7832 57924 7880 57988
rect 7080 21836 7880 57924
rect 7080 21772 7128 21836
rect 7192 21772 7288 21836
rect 7352 21772 7448 21836
rect 7512 21772 7608 21836
rect 7672 21772 7768 21836
rect 7832 21772 7880 21836
rect 7080 21604 7880 21772
rect 8280 107038 9080 110886
rect 79512 110018 79712 110086
rect 79512 109954 79580 110018
rect 79644 109954 79712 110018
rect 78912 109418 79112 109486
rect 78912 109354 78980 109418
rect 79044 109354 79112 109418
rect 78312 108818 78512 108886
rect 78312 108754 78380 108818
rect 78444 108754 78512 108818
rect 77112 108238 77912 108286
rect 77112 108174 77160 108238
rect 77224 108174 77320 108238
rect 77384 108174 77480 108238
rect 77544 108174 77640 108238
rect 77704 108174 77800 108238
rect 77864 108174 77912 108238
rect 77112 108078 77912 108174
rect 77112 108014 77160 108078
rect 77224 108014 77320 108078
rect 77384 108014 77480 108078
rect 77544 108014 77640 108078
rect 77704 108014 77800 108078
rect 77864 108014 77912 108078
rect 77112 107918 77912 108014
rect 77112 107854 77160 107918
rect 77224 107854 77320 107918
rect 77384 107854 77480 107918
rect 77544 107854 77640 107918
rect 77704 107854 77800 107918
rect 77864 107854 77912 107918
rect 77112 107758 77912 107854
rect 77112 107694 77160 107758
rect 77224 107694 77320 107758
rect 77384 107694 77480 107758
rect 77544 107694 77640 107758
rect 77704 107694 77800 107758
rect 77864 107694 77912 107758
rect 77112 107598 77912 107694
rect 77112 107534 77160 107598
rect 77224 107534 77320 107598
rect 77384 107534 77480 107598
rect 77544 107534 77640 107598
rect 77704 107534 77800 107598
rect 77864 107534 77912 107598
rect 8280 106974 8328 107038
rect 8392 106974 8488 107038
rect 8552 106974 8648 107038
rect 8712 106974 8808 107038
rect 8872 106974 8968 107038
rect 9032 106974 9080 107038
rect 8280 106878 9080 106974
rect 8280 106814 8328 106878
rect 8392 106814 8488 106878
rect 8552 106814 8648 106878
rect 8712 106814 8808 106878
rect 8872 106814 8968 106878
rect 9032 106814 9080 106878
rect 8280 106718 9080 106814
rect 8280 106654 8328 106718
rect 8392 106654 8488 106718
rect 8552 106654 8648 106718
rect 8712 106654 8808 106718
rect 8872 106654 8968 106718
rect 9032 106654 9080 106718
rect 8280 106558 9080 106654
rect 8280 106494 8328 106558
rect 8392 106494 8488 106558
rect 8552 106494 8648 106558
rect 8712 106494 8808 106558
rect 8872 106494 8968 106558
rect 9032 106494 9080 106558
rect 8280 106398 9080 106494
rect 8280 106334 8328 106398
rect 8392 106334 8488 106398
rect 8552 106334 8648 106398
rect 8712 106334 8808 106398
rect 8872 106334 8968 106398
rect 9032 106334 9080 106398
rect 8280 76782 9080 106334
rect 75912 107038 76712 107086
rect 75912 106974 75960 107038
rect 76024 106974 76120 107038
rect 76184 106974 76280 107038
rect 76344 106974 76440 107038
rect 76504 106974 76600 107038
rect 76664 106974 76712 107038
rect 75912 106878 76712 106974
rect 75912 106814 75960 106878
rect 76024 106814 76120 106878
rect 76184 106814 76280 106878
rect 76344 106814 76440 106878
rect 76504 106814 76600 106878
rect 76664 106814 76712 106878
rect 75912 106718 76712 106814
rect 75912 106654 75960 106718
rect 76024 106654 76120 106718
rect 76184 106654 76280 106718
rect 76344 106654 76440 106718
rect 76504 106654 76600 106718
rect 76664 106654 76712 106718
rect 75912 106558 76712 106654
rect 75912 106494 75960 106558
rect 76024 106494 76120 106558
rect 76184 106494 76280 106558
rect 76344 106494 76440 106558
rect 76504 106494 76600 106558
rect 76664 106494 76712 106558
rect 75912 106398 76712 106494
rect 75912 106334 75960 106398
rect 76024 106334 76120 106398
rect 76184 106334 76280 106398
rect 76344 106334 76440 106398
rect 76504 106334 76600 106398
rect 76664 106334 76712 106398
rect 75912 105686 76712 106334
rect 77112 105686 77912 107534
rect 78312 105686 78512 108754
rect 78912 105686 79112 109354
rect 79512 105686 79712 109954
rect 8280 76718 8328 76782
rect 8392 76718 8488 76782
rect 8552 76718 8648 76782
rect 8712 76718 8808 76782
rect 8872 76718 8968 76782
rect 9032 76718 9080 76782
rect 8280 57808 9080 76718
rect 8280 57744 8328 57808
rect 8392 57744 8488 57808
rect 8552 57744 8648 57808
rect 8712 57744 8808 57808
rect 8872 57744 8968 57808
rect 9032 57744 9080 57808
rect 8280 21656 9080 57744
rect 8280 21592 8328 21656
rect 8392 21592 8488 21656
rect 8552 21592 8648 21656
rect 8712 21592 8808 21656
rect 8872 21592 8968 21656
rect 9032 21592 9080 21656
rect 8280 21424 9080 21592
rect 3000 20512 3008 20576
rect 3072 20512 3080 20576
rect 6480 20692 6548 20756
rect 6612 20692 6680 20756
rect 6480 20524 6680 20692
rect 3000 20344 3080 20512
rect 2400 20164 2480 20332
rect 1800 19984 1880 20152
rect 1200 19804 1280 19972
rect 80112 2260 80192 110886
rect 82512 94768 82592 110886
use nbias  xb ../tuning
timestamp 1797406489
transform 1 0 -792 0 1 72924
box -7 -620 792 466
use clkgen  xclk ../tuning
timestamp 1797407542
transform 1 0 -26050 0 1 75610
box -22 -620 26050 4858
use filter  xfilt ../filter
timestamp 1797407758
transform 1 0 9680 0 1 0
box 0 0 96152 105886
use ntune  xn ../tuning
timestamp 1797407550
transform 1 0 -232114 0 1 55916
box -7 -19764 232114 14788
use ptune  xp ../tuning
timestamp 1797407556
transform 1 0 -232114 0 1 19764
box -7 -19764 232114 14788
<< labels >>
flabel metal4 80112 110726 80192 110806 0 FreeSans 3 0 0 0 in
port 1 nsew signal bidirectional
flabel metal4 82512 110726 82592 110806 0 FreeSans 3 0 0 0 out
port 2 nsew signal bidirectional
flabel metal4 600 110726 680 110806 0 FreeSans 3 0 0 0 clk
port 3 nsew signal bidirectional
flabel metal4 6540 110726 6620 110806 0 FreeSans 3 0 0 0 vref
port 4 nsew signal bidirectional
flabel metal4 4200 110726 4280 110806 0 FreeSans 3 0 0 0 vbn
port 5 nsew signal bidirectional
flabel metal4 4800 110726 4880 110806 0 FreeSans 3 0 0 0 vbp
port 6 nsew signal bidirectional
flabel metal4 3600 110726 3680 110806 0 FreeSans 3 0 0 0 ibias
port 7 nsew signal bidirectional
flabel metal4 5340 110726 5420 110806 0 FreeSans 3 0 0 0 vcn
port 8 nsew signal bidirectional
flabel metal4 5940 110726 6020 110806 0 FreeSans 3 0 0 0 vcp
port 9 nsew signal bidirectional
flabel metal4 8640 110726 8720 110806 0 FreeSans 3 0 0 0 vdd
port 10 nsew power bidirectional
flabel metal4 7440 110726 7520 110806 0 FreeSans 3 0 0 0 vss
port 11 nsew ground bidirectional
flabel metal4 1200 110726 1280 110806 0 FreeSans 3 0 0 0 ph1
flabel metal4 1800 110726 1880 110806 0 FreeSans 3 0 0 0 ph1b
flabel metal4 2400 110726 2480 110806 0 FreeSans 3 0 0 0 ph2
flabel metal4 3000 110726 3080 110806 0 FreeSans 3 0 0 0 ph2b
<< end >>
