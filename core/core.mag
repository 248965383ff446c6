magic
tech sky130A
magscale 1 2
timestamp 1797408602
<< checkpaint >>
rect -27332 73730 1260 81728
rect -2059 71964 1260 73730
rect -257313 -1260 1260 71964
rect 8420 -1260 137891 107146
<< metal3 >>
rect 6480 110018 110511 110086
rect 6480 109954 6548 110018
rect 6612 109954 110379 110018
rect 110443 109954 110511 110018
rect 6480 109886 110511 109954
rect 5880 109418 109911 109486
rect 5880 109354 5948 109418
rect 6012 109354 109779 109418
rect 109843 109354 109911 109418
rect 5880 109286 109911 109354
rect 5280 108818 109311 108886
rect 5280 108754 5348 108818
rect 5412 108754 109179 108818
rect 109243 108754 109311 108818
rect 5280 108686 109311 108754
rect 7080 108238 108711 108286
rect 7080 108174 7128 108238
rect 7192 108174 7288 108238
rect 7352 108174 7448 108238
rect 7512 108174 7608 108238
rect 7672 108174 7768 108238
rect 7832 108174 107959 108238
rect 108023 108174 108119 108238
rect 108183 108174 108279 108238
rect 108343 108174 108439 108238
rect 108503 108174 108599 108238
rect 108663 108174 108711 108238
rect 7080 108078 108711 108174
rect 7080 108014 7128 108078
rect 7192 108014 7288 108078
rect 7352 108014 7448 108078
rect 7512 108014 7608 108078
rect 7672 108014 7768 108078
rect 7832 108014 107959 108078
rect 108023 108014 108119 108078
rect 108183 108014 108279 108078
rect 108343 108014 108439 108078
rect 108503 108014 108599 108078
rect 108663 108014 108711 108078
rect 7080 107918 108711 108014
rect 7080 107854 7128 107918
rect 7192 107854 7288 107918
rect 7352 107854 7448 107918
rect 7512 107854 7608 107918
rect 7672 107854 7768 107918
rect 7832 107854 107959 107918
rect 108023 107854 108119 107918
rect 108183 107854 108279 107918
rect 108343 107854 108439 107918
rect 108503 107854 108599 107918
rect 108663 107854 108711 107918
rect 7080 107758 108711 107854
rect 7080 107694 7128 107758
rect 7192 107694 7288 107758
rect 7352 107694 7448 107758
rect 7512 107694 7608 107758
rect 7672 107694 7768 107758
rect 7832 107694 107959 107758
rect 108023 107694 108119 107758
rect 108183 107694 108279 107758
rect 108343 107694 108439 107758
rect 108503 107694 108599 107758
rect 108663 107694 108711 107758
rect 7080 107598 108711 107694
rect 7080 107534 7128 107598
rect 7192 107534 7288 107598
rect 7352 107534 7448 107598
rect 7512 107534 7608 107598
rect 7672 107534 7768 107598
rect 7832 107534 107959 107598
rect 108023 107534 108119 107598
rect 108183 107534 108279 107598
rect 108343 107534 108439 107598
rect 108503 107534 108599 107598
rect 108663 107534 108711 107598
rect 7080 107486 108711 107534
rect 8280 107038 107511 107086
rect 8280 106974 8328 107038
rect 8392 106974 8488 107038
rect 8552 106974 8648 107038
rect 8712 106974 8808 107038
rect 8872 106974 8968 107038
rect 9032 106974 106759 107038
rect 106823 106974 106919 107038
rect 106983 106974 107079 107038
rect 107143 106974 107239 107038
rect 107303 106974 107399 107038
rect 107463 106974 107511 107038
rect 8280 106878 107511 106974
rect 8280 106814 8328 106878
rect 8392 106814 8488 106878
rect 8552 106814 8648 106878
rect 8712 106814 8808 106878
rect 8872 106814 8968 106878
rect 9032 106814 106759 106878
rect 106823 106814 106919 106878
rect 106983 106814 107079 106878
rect 107143 106814 107239 106878
rect 107303 106814 107399 106878
rect 107463 106814 107511 106878
rect 8280 106718 107511 106814
rect 8280 106654 8328 106718
rect 8392 106654 8488 106718
rect 8552 106654 8648 106718
rect 8712 106654 8808 106718
rect 8872 106654 8968 106718
rect 9032 106654 106759 106718
rect 106823 106654 106919 106718
rect 106983 106654 107079 106718
rect 107143 106654 107239 106718
rect 107303 106654 107399 106718
rect 107463 106654 107511 106718
rect 8280 106558 107511 106654
rect 8280 106494 8328 106558
rect 8392 106494 8488 106558
rect 8552 106494 8648 106558
rect 8712 106494 8808 106558
rect 8872 106494 8968 106558
rect 9032 106494 106759 106558
rect 106823 106494 106919 106558
rect 106983 106494 107079 106558
rect 107143 106494 107239 106558
rect 107303 106494 107399 106558
rect 107463 106494 107511 106558
rect 8280 106398 107511 106494
rect 8280 106334 8328 106398
rect 8392 106334 8488 106398
rect 8552 106334 8648 106398
rect 8712 106334 8808 106398
rect 8872 106334 8968 106398
rect 9032 106334 106759 106398
rect 106823 106334 106919 106398
rect 106983 106334 107079 106398
rect 107143 106334 107239 106398
rect 107303 106334 107399 106398
rect 107463 106334 107511 106398
rect 8280 106286 107511 106334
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
rect -211314 65548 6080 65556
rect -211314 65484 5948 65548
rect 6012 65484 6080 65548
rect -211314 65476 6080 65484
rect -192858 65368 3080 65376
rect -192858 65304 3008 65368
rect 3072 65304 3080 65368
rect -192858 65296 3080 65304
rect -193824 65188 1880 65196
rect -193824 65124 1808 65188
rect 1872 65124 1880 65188
rect -193824 65116 1880 65124
rect -80575 63928 9080 63936
rect -80575 63864 8328 63928
rect 8392 63864 8488 63928
rect 8552 63864 8648 63928
rect 8712 63864 8808 63928
rect 8872 63864 8968 63928
rect 9032 63864 9080 63928
rect -80575 63856 9080 63864
rect -4452 62128 5480 62136
rect -4452 62064 5348 62128
rect 5412 62064 5480 62128
rect -4452 62056 5480 62064
rect -87669 59608 4280 59616
rect -87669 59544 4208 59608
rect 4272 59544 4280 59608
rect -87669 59536 4280 59544
rect -80082 58708 6680 58716
rect -80082 58644 6548 58708
rect 6612 58644 6680 58708
rect -80082 58636 6680 58644
rect -612 57988 7880 57996
rect -612 57924 7128 57988
rect 7192 57924 7288 57988
rect 7352 57924 7448 57988
rect 7512 57924 7608 57988
rect 7672 57924 7768 57988
rect 7832 57924 7880 57988
rect -612 57916 7880 57924
rect -76758 56548 3680 56556
rect -76758 56484 3608 56548
rect 3672 56484 3680 56548
rect -76758 56476 3680 56484
rect -85018 56368 2480 56376
rect -85018 56304 2408 56368
rect 2472 56304 2480 56368
rect -85018 56296 2480 56304
rect -85984 56188 1280 56196
rect -85984 56124 1208 56188
rect 1272 56124 1280 56188
rect -85984 56116 1280 56124
rect -192858 29396 3080 29404
rect -192858 29332 3008 29396
rect 3072 29332 3080 29396
rect -192858 29324 3080 29332
rect -193824 29216 1880 29224
rect -193824 29152 1808 29216
rect 1872 29152 1880 29216
rect -193824 29144 1880 29152
rect -4452 28676 6080 28684
rect -4452 28612 5948 28676
rect 6012 28612 6080 28676
rect -4452 28604 6080 28612
rect -80575 27776 9080 27784
rect -80575 27712 8328 27776
rect 8392 27712 8488 27776
rect 8552 27712 8648 27776
rect 8712 27712 8808 27776
rect 8872 27712 8968 27776
rect 9032 27712 9080 27776
rect -80575 27704 9080 27712
rect -87669 23636 4880 23644
rect -87669 23572 4808 23636
rect 4872 23572 4880 23636
rect -87669 23564 4880 23572
rect -80082 22736 6680 22744
rect -80082 22672 6548 22736
rect 6612 22672 6680 22736
rect -80082 22664 6680 22672
rect -612 22016 7880 22024
rect -612 21952 7128 22016
rect 7192 21952 7288 22016
rect 7352 21952 7448 22016
rect 7512 21952 7608 22016
rect 7672 21952 7768 22016
rect 7832 21952 7880 22016
rect -612 21944 7880 21952
rect -118126 20576 5480 20584
rect -118126 20512 5348 20576
rect 5412 20512 5480 20576
rect -118126 20504 5480 20512
rect -76758 20396 3680 20404
rect -76758 20332 3608 20396
rect 3672 20332 3680 20396
rect -76758 20324 3680 20332
rect -85018 20216 2480 20224
rect -85018 20152 2408 20216
rect 2472 20152 2480 20216
rect -85018 20144 2480 20152
rect -85984 20036 1280 20044
rect -85984 19972 1208 20036
rect 1272 19972 1280 20036
rect -85984 19964 1280 19972
<< via3 >>
rect 6548 109954 6612 110018
rect 110379 109954 110443 110018
rect 5948 109354 6012 109418
rect 109779 109354 109843 109418
rect 5348 108754 5412 108818
rect 109179 108754 109243 108818
rect 7128 108174 7192 108238
rect 7288 108174 7352 108238
rect 7448 108174 7512 108238
rect 7608 108174 7672 108238
rect 7768 108174 7832 108238
rect 107959 108174 108023 108238
rect 108119 108174 108183 108238
rect 108279 108174 108343 108238
rect 108439 108174 108503 108238
rect 108599 108174 108663 108238
rect 7128 108014 7192 108078
rect 7288 108014 7352 108078
rect 7448 108014 7512 108078
rect 7608 108014 7672 108078
rect 7768 108014 7832 108078
rect 107959 108014 108023 108078
rect 108119 108014 108183 108078
rect 108279 108014 108343 108078
rect 108439 108014 108503 108078
rect 108599 108014 108663 108078
rect 7128 107854 7192 107918
rect 7288 107854 7352 107918
rect 7448 107854 7512 107918
rect 7608 107854 7672 107918
rect 7768 107854 7832 107918
rect 107959 107854 108023 107918
rect 108119 107854 108183 107918
rect 108279 107854 108343 107918
rect 108439 107854 108503 107918
rect 108599 107854 108663 107918
rect 7128 107694 7192 107758
rect 7288 107694 7352 107758
rect 7448 107694 7512 107758
rect 7608 107694 7672 107758
rect 7768 107694 7832 107758
rect 107959 107694 108023 107758
rect 108119 107694 108183 107758
rect 108279 107694 108343 107758
rect 108439 107694 108503 107758
rect 108599 107694 108663 107758
rect 7128 107534 7192 107598
rect 7288 107534 7352 107598
rect 7448 107534 7512 107598
rect 7608 107534 7672 107598
rect 7768 107534 7832 107598
rect 107959 107534 108023 107598
rect 108119 107534 108183 107598
rect 108279 107534 108343 107598
rect 108439 107534 108503 107598
rect 108599 107534 108663 107598
rect 8328 106974 8392 107038
rect 8488 106974 8552 107038
rect 8648 106974 8712 107038
rect 8808 106974 8872 107038
rect 8968 106974 9032 107038
rect 106759 106974 106823 107038
rect 106919 106974 106983 107038
rect 107079 106974 107143 107038
rect 107239 106974 107303 107038
rect 107399 106974 107463 107038
rect 8328 106814 8392 106878
rect 8488 106814 8552 106878
rect 8648 106814 8712 106878
rect 8808 106814 8872 106878
rect 8968 106814 9032 106878
rect 106759 106814 106823 106878
rect 106919 106814 106983 106878
rect 107079 106814 107143 106878
rect 107239 106814 107303 106878
rect 107399 106814 107463 106878
rect 8328 106654 8392 106718
rect 8488 106654 8552 106718
rect 8648 106654 8712 106718
rect 8808 106654 8872 106718
rect 8968 106654 9032 106718
rect 106759 106654 106823 106718
rect 106919 106654 106983 106718
rect 107079 106654 107143 106718
rect 107239 106654 107303 106718
rect 107399 106654 107463 106718
rect 8328 106494 8392 106558
rect 8488 106494 8552 106558
rect 8648 106494 8712 106558
rect 8808 106494 8872 106558
rect 8968 106494 9032 106558
rect 106759 106494 106823 106558
rect 106919 106494 106983 106558
rect 107079 106494 107143 106558
rect 107239 106494 107303 106558
rect 107399 106494 107463 106558
rect 8328 106334 8392 106398
rect 8488 106334 8552 106398
rect 8648 106334 8712 106398
rect 8808 106334 8872 106398
rect 8968 106334 9032 106398
rect 106759 106334 106823 106398
rect 106919 106334 106983 106398
rect 107079 106334 107143 106398
rect 107239 106334 107303 106398
rect 107399 106334 107463 106398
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
rect 5948 65484 6012 65548
rect 3008 65304 3072 65368
rect 1808 65124 1872 65188
rect 8328 63864 8392 63928
rect 8488 63864 8552 63928
rect 8648 63864 8712 63928
rect 8808 63864 8872 63928
rect 8968 63864 9032 63928
rect 5348 62064 5412 62128
rect 4208 59544 4272 59608
rect 6548 58644 6612 58708
rect 7128 57924 7192 57988
rect 7288 57924 7352 57988
rect 7448 57924 7512 57988
rect 7608 57924 7672 57988
rect 7768 57924 7832 57988
rect 3608 56484 3672 56548
rect 2408 56304 2472 56368
rect 1208 56124 1272 56188
rect 3008 29332 3072 29396
rect 1808 29152 1872 29216
rect 5948 28612 6012 28676
rect 8328 27712 8392 27776
rect 8488 27712 8552 27776
rect 8648 27712 8712 27776
rect 8808 27712 8872 27776
rect 8968 27712 9032 27776
rect 4808 23572 4872 23636
rect 6548 22672 6612 22736
rect 7128 21952 7192 22016
rect 7288 21952 7352 22016
rect 7448 21952 7512 22016
rect 7608 21952 7672 22016
rect 7768 21952 7832 22016
rect 5348 20512 5412 20576
rect 3608 20332 3672 20396
rect 2408 20152 2472 20216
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
rect 1800 76242 1880 110886
rect 1800 76178 1808 76242
rect 1872 76178 1880 76242
rect 1800 65188 1880 76178
rect 1800 65124 1808 65188
rect 1872 65124 1880 65188
rect 1800 29216 1880 65124
rect 1800 29152 1808 29216
rect 1872 29152 1880 29216
rect 1800 28984 1880 29152
rect 2400 76422 2480 110886
rect 2400 76358 2408 76422
rect 2472 76358 2480 76422
rect 2400 56368 2480 76358
rect 2400 56304 2408 56368
rect 2472 56304 2480 56368
rect 1200 19972 1208 20036
rect 1272 19972 1280 20036
rect 2400 20216 2480 56304
rect 3000 76602 3080 110886
rect 3000 76538 3008 76602
rect 3072 76538 3080 76602
rect 3000 65368 3080 76538
rect 3000 65304 3008 65368
rect 3072 65304 3080 65368
rect 3000 29396 3080 65304
rect 3000 29332 3008 29396
rect 3072 29332 3080 29396
rect 3000 29164 3080 29332
rect 3600 73196 3680 110886
rect 3600 73132 3608 73196
rect 3672 73132 3680 73196
rect 3600 56548 3680 73132
rect 4200 59608 4280 110886
rect 4200 59544 4208 59608
rect 4272 59544 4280 59608
rect 4200 59376 4280 59544
rect 3600 56484 3608 56548
rect 3672 56484 3680 56548
rect 2400 20152 2408 20216
rect 2472 20152 2480 20216
rect 3600 20396 3680 56484
rect 4800 23636 4880 110886
rect 4800 23572 4808 23636
rect 4872 23572 4880 23636
rect 4800 23404 4880 23572
rect 5280 108818 5480 110886
rect 5280 108754 5348 108818
rect 5412 108754 5480 108818
rect 5280 62128 5480 108754
rect 5280 62064 5348 62128
rect 5412 62064 5480 62128
rect 3600 20332 3608 20396
rect 3672 20332 3680 20396
rect 5280 20576 5480 62064
rect 5880 109418 6080 110886
rect 5880 109354 5948 109418
rect 6012 109354 6080 109418
rect 5880 65548 6080 109354
rect 5880 65484 5948 65548
rect 6012 65484 6080 65548
rect 5880 28676 6080 65484
rect 5880 28612 5948 28676
rect 6012 28612 6080 28676
rect 5880 28444 6080 28612
rect 6480 110018 6680 110886
rect 6480 109954 6548 110018
rect 6612 109954 6680 110018
rect 6480 58708 6680 109954
rect 6480 58644 6548 58708
rect 6612 58644 6680 58708
rect 6480 22736 6680 58644
rect 6480 22672 6548 22736
rect 6612 22672 6680 22736
rect 6480 22504 6680 22672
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
rect 7080 22016 7880 57924
rect 8280 107038 9080 110886
rect 110311 110018 110511 110086
rect 110311 109954 110379 110018
rect 110443 109954 110511 110018
rect 109711 109418 109911 109486
rect 109711 109354 109779 109418
rect 109843 109354 109911 109418
rect 109111 108818 109311 108886
rect 109111 108754 109179 108818
rect 109243 108754 109311 108818
rect 107911 108238 108711 108286
rect 107911 108174 107959 108238
rect 108023 108174 108119 108238
rect 108183 108174 108279 108238
rect 108343 108174 108439 108238
rect 108503 108174 108599 108238
rect 108663 108174 108711 108238
rect 107911 108078 108711 108174
rect 107911 108014 107959 108078
rect 108023 108014 108119 108078
rect 108183 108014 108279 108078
rect 108343 108014 108439 108078
rect 108503 108014 108599 108078
rect 108663 108014 108711 108078
rect 107911 107918 108711 108014
rect 107911 107854 107959 107918
rect 108023 107854 108119 107918
rect 108183 107854 108279 107918
rect 108343 107854 108439 107918
rect 108503 107854 108599 107918
rect 108663 107854 108711 107918
rect 107911 107758 108711 107854
rect 107911 107694 107959 107758
rect 108023 107694 108119 107758
rect 108183 107694 108279 107758
rect 108343 107694 108439 107758
rect 108503 107694 108599 107758
rect 108663 107694 108711 107758
rect 107911 107598 108711 107694
rect 107911 107534 107959 107598
rect 108023 107534 108119 107598
rect 108183 107534 108279 107598
rect 108343 107534 108439 107598
rect 108503 107534 108599 107598
rect 108663 107534 108711 107598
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
rect 106711 107038 107511 107086
rect 106711 106974 106759 107038
rect 106823 106974 106919 107038
rect 106983 106974 107079 107038
rect 107143 106974 107239 107038
rect 107303 106974 107399 107038
rect 107463 106974 107511 107038
rect 106711 106878 107511 106974
rect 106711 106814 106759 106878
rect 106823 106814 106919 106878
rect 106983 106814 107079 106878
rect 107143 106814 107239 106878
rect 107303 106814 107399 106878
rect 107463 106814 107511 106878
rect 106711 106718 107511 106814
rect 106711 106654 106759 106718
rect 106823 106654 106919 106718
rect 106983 106654 107079 106718
rect 107143 106654 107239 106718
rect 107303 106654 107399 106718
rect 107463 106654 107511 106718
rect 106711 106558 107511 106654
rect 106711 106494 106759 106558
rect 106823 106494 106919 106558
rect 106983 106494 107079 106558
rect 107143 106494 107239 106558
rect 107303 106494 107399 106558
rect 107463 106494 107511 106558
rect 106711 106398 107511 106494
rect 106711 106334 106759 106398
rect 106823 106334 106919 106398
rect 106983 106334 107079 106398
rect 107143 106334 107239 106398
rect 107303 106334 107399 106398
rect 107463 106334 107511 106398
rect 106711 105686 107511 106334
rect 107911 105686 108711 107534
rect 109111 105686 109311 108754
rect 109711 105686 109911 109354
rect 110311 105686 110511 109954
rect 8280 76718 8328 76782
rect 8392 76718 8488 76782
rect 8552 76718 8648 76782
rect 8712 76718 8808 76782
rect 8872 76718 8968 76782
rect 9032 76718 9080 76782
rect 8280 63928 9080 76718
rect 8280 63864 8328 63928
rect 8392 63864 8488 63928
rect 8552 63864 8648 63928
rect 8712 63864 8808 63928
rect 8872 63864 8968 63928
rect 9032 63864 9080 63928
rect 8280 27776 9080 63864
rect 8280 27712 8328 27776
rect 8392 27712 8488 27776
rect 8552 27712 8648 27776
rect 8712 27712 8808 27776
rect 8872 27712 8968 27776
rect 9032 27712 9080 27776
rect 8280 27544 9080 27712
rect 7080 21952 7128 22016
rect 7192 21952 7288 22016
rect 7352 21952 7448 22016
rect 7512 21952 7608 22016
rect 7672 21952 7768 22016
rect 7832 21952 7880 22016
rect 7080 21784 7880 21952
rect 5280 20512 5348 20576
rect 5412 20512 5480 20576
rect 5280 20344 5480 20512
rect 3600 20164 3680 20332
rect 2400 19984 2480 20152
rect 1200 19804 1280 19972
rect 110911 5140 110991 110886
rect 113311 97108 113391 110886
use nbias  xb ../tuning
timestamp 1797406489
transform 1 0 -792 0 1 72924
box -7 -620 792 466
use clkgen  xclk ../tuning
timestamp 1797407542
transform 1 0 -26050 0 1 75610
box -22 -620 26050 4858
use filter  xfilt ../filter
timestamp 1797408581
transform 1 0 9680 0 1 0
box 0 0 126951 105886
use ntune  xn ../tuning
timestamp 1797408485
transform 1 0 -256046 0 1 55916
box -7 -19764 256046 14788
use ptune  xp ../tuning
timestamp 1797408489
transform 1 0 -256046 0 1 19764
box -7 -19764 256046 14788
<< labels >>
flabel metal4 110911 110726 110991 110806 0 FreeSans 3 0 0 0 in
port 1 nsew signal bidirectional
flabel metal4 113311 110726 113391 110806 0 FreeSans 3 0 0 0 out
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
