magic
tech sky130A
magscale 1 2
timestamp 1797422462
<< checkpaint >>
rect -27332 73730 1260 81728
rect -2059 71964 1260 73730
rect -263451 -1260 1260 71964
rect 8420 -1260 141455 107146
<< metal3 >>
rect 6480 110018 114075 110086
rect 6480 109954 6548 110018
rect 6612 109954 113943 110018
rect 114007 109954 114075 110018
rect 6480 109886 114075 109954
rect 5880 109418 113475 109486
rect 5880 109354 5948 109418
rect 6012 109354 113343 109418
rect 113407 109354 113475 109418
rect 5880 109286 113475 109354
rect 5280 108818 112875 108886
rect 5280 108754 5348 108818
rect 5412 108754 112743 108818
rect 112807 108754 112875 108818
rect 5280 108686 112875 108754
rect 7080 108238 112275 108286
rect 7080 108174 7128 108238
rect 7192 108174 7288 108238
rect 7352 108174 7448 108238
rect 7512 108174 7608 108238
rect 7672 108174 7768 108238
rect 7832 108174 111523 108238
rect 111587 108174 111683 108238
rect 111747 108174 111843 108238
rect 111907 108174 112003 108238
rect 112067 108174 112163 108238
rect 112227 108174 112275 108238
rect 7080 108078 112275 108174
rect 7080 108014 7128 108078
rect 7192 108014 7288 108078
rect 7352 108014 7448 108078
rect 7512 108014 7608 108078
rect 7672 108014 7768 108078
rect 7832 108014 111523 108078
rect 111587 108014 111683 108078
rect 111747 108014 111843 108078
rect 111907 108014 112003 108078
rect 112067 108014 112163 108078
rect 112227 108014 112275 108078
rect 7080 107918 112275 108014
rect 7080 107854 7128 107918
rect 7192 107854 7288 107918
rect 7352 107854 7448 107918
rect 7512 107854 7608 107918
rect 7672 107854 7768 107918
rect 7832 107854 111523 107918
rect 111587 107854 111683 107918
rect 111747 107854 111843 107918
rect 111907 107854 112003 107918
rect 112067 107854 112163 107918
rect 112227 107854 112275 107918
rect 7080 107758 112275 107854
rect 7080 107694 7128 107758
rect 7192 107694 7288 107758
rect 7352 107694 7448 107758
rect 7512 107694 7608 107758
rect 7672 107694 7768 107758
rect 7832 107694 111523 107758
rect 111587 107694 111683 107758
rect 111747 107694 111843 107758
rect 111907 107694 112003 107758
rect 112067 107694 112163 107758
rect 112227 107694 112275 107758
rect 7080 107598 112275 107694
rect 7080 107534 7128 107598
rect 7192 107534 7288 107598
rect 7352 107534 7448 107598
rect 7512 107534 7608 107598
rect 7672 107534 7768 107598
rect 7832 107534 111523 107598
rect 111587 107534 111683 107598
rect 111747 107534 111843 107598
rect 111907 107534 112003 107598
rect 112067 107534 112163 107598
rect 112227 107534 112275 107598
rect 7080 107486 112275 107534
rect 8280 107038 111075 107086
rect 8280 106974 8328 107038
rect 8392 106974 8488 107038
rect 8552 106974 8648 107038
rect 8712 106974 8808 107038
rect 8872 106974 8968 107038
rect 9032 106974 110323 107038
rect 110387 106974 110483 107038
rect 110547 106974 110643 107038
rect 110707 106974 110803 107038
rect 110867 106974 110963 107038
rect 111027 106974 111075 107038
rect 8280 106878 111075 106974
rect 8280 106814 8328 106878
rect 8392 106814 8488 106878
rect 8552 106814 8648 106878
rect 8712 106814 8808 106878
rect 8872 106814 8968 106878
rect 9032 106814 110323 106878
rect 110387 106814 110483 106878
rect 110547 106814 110643 106878
rect 110707 106814 110803 106878
rect 110867 106814 110963 106878
rect 111027 106814 111075 106878
rect 8280 106718 111075 106814
rect 8280 106654 8328 106718
rect 8392 106654 8488 106718
rect 8552 106654 8648 106718
rect 8712 106654 8808 106718
rect 8872 106654 8968 106718
rect 9032 106654 110323 106718
rect 110387 106654 110483 106718
rect 110547 106654 110643 106718
rect 110707 106654 110803 106718
rect 110867 106654 110963 106718
rect 111027 106654 111075 106718
rect 8280 106558 111075 106654
rect 8280 106494 8328 106558
rect 8392 106494 8488 106558
rect 8552 106494 8648 106558
rect 8712 106494 8808 106558
rect 8872 106494 8968 106558
rect 9032 106494 110323 106558
rect 110387 106494 110483 106558
rect 110547 106494 110643 106558
rect 110707 106494 110803 106558
rect 110867 106494 110963 106558
rect 111027 106494 111075 106558
rect 8280 106398 111075 106494
rect 8280 106334 8328 106398
rect 8392 106334 8488 106398
rect 8552 106334 8648 106398
rect 8712 106334 8808 106398
rect 8872 106334 8968 106398
rect 9032 106334 110323 106398
rect 110387 106334 110483 106398
rect 110547 106334 110643 106398
rect 110707 106334 110803 106398
rect 110867 106334 110963 106398
rect 111027 106334 111075 106398
rect 8280 106286 111075 106334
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
rect -214168 65548 6080 65556
rect -214168 65484 5948 65548
rect 6012 65484 6080 65548
rect -214168 65476 6080 65484
rect -192428 65368 3080 65376
rect -192428 65304 3008 65368
rect 3072 65304 3080 65368
rect -192428 65296 3080 65304
rect -193394 65188 1880 65196
rect -193394 65124 1808 65188
rect 1872 65124 1880 65188
rect -193394 65116 1880 65124
rect -83429 63928 9080 63936
rect -83429 63864 8328 63928
rect 8392 63864 8488 63928
rect 8552 63864 8648 63928
rect 8712 63864 8808 63928
rect 8872 63864 8968 63928
rect 9032 63864 9080 63928
rect -83429 63856 9080 63864
rect -90523 62128 4280 62136
rect -90523 62064 4208 62128
rect 4272 62064 4280 62128
rect -90523 62056 4280 62064
rect -4452 61948 5480 61956
rect -4452 61884 5348 61948
rect 5412 61884 5480 61948
rect -4452 61876 5480 61884
rect -82936 61048 6680 61056
rect -82936 60984 6548 61048
rect 6612 60984 6680 61048
rect -82936 60976 6680 60984
rect -612 57988 7880 57996
rect -612 57924 7128 57988
rect 7192 57924 7288 57988
rect 7352 57924 7448 57988
rect 7512 57924 7608 57988
rect 7672 57924 7768 57988
rect 7832 57924 7880 57988
rect -612 57916 7880 57924
rect -79612 56548 3680 56556
rect -79612 56484 3608 56548
rect 3672 56484 3680 56548
rect -79612 56476 3680 56484
rect -87872 56368 2480 56376
rect -87872 56304 2408 56368
rect 2472 56304 2480 56368
rect -87872 56296 2480 56304
rect -88838 56188 1280 56196
rect -88838 56124 1208 56188
rect 1272 56124 1280 56188
rect -88838 56116 1280 56124
rect -192428 29396 3080 29404
rect -192428 29332 3008 29396
rect 3072 29332 3080 29396
rect -192428 29324 3080 29332
rect -193394 29216 1880 29224
rect -193394 29152 1808 29216
rect 1872 29152 1880 29216
rect -193394 29144 1880 29152
rect -4452 28676 6080 28684
rect -4452 28612 5948 28676
rect 6012 28612 6080 28676
rect -4452 28604 6080 28612
rect -83429 27776 9080 27784
rect -83429 27712 8328 27776
rect 8392 27712 8488 27776
rect 8552 27712 8648 27776
rect 8712 27712 8808 27776
rect 8872 27712 8968 27776
rect 9032 27712 9080 27776
rect -83429 27704 9080 27712
rect -90523 25976 4880 25984
rect -90523 25912 4808 25976
rect 4872 25912 4880 25976
rect -90523 25904 4880 25912
rect -82936 25076 6680 25084
rect -82936 25012 6548 25076
rect 6612 25012 6680 25076
rect -82936 25004 6680 25012
rect -612 22016 7880 22024
rect -612 21952 7128 22016
rect 7192 21952 7288 22016
rect 7352 21952 7448 22016
rect 7512 21952 7608 22016
rect 7672 21952 7768 22016
rect 7832 21952 7880 22016
rect -612 21944 7880 21952
rect -120980 20576 5480 20584
rect -120980 20512 5348 20576
rect 5412 20512 5480 20576
rect -120980 20504 5480 20512
rect -79612 20396 3680 20404
rect -79612 20332 3608 20396
rect 3672 20332 3680 20396
rect -79612 20324 3680 20332
rect -87872 20216 2480 20224
rect -87872 20152 2408 20216
rect 2472 20152 2480 20216
rect -87872 20144 2480 20152
rect -88838 20036 1280 20044
rect -88838 19972 1208 20036
rect 1272 19972 1280 20036
rect -88838 19964 1280 19972
<< via3 >>
rect 6548 109954 6612 110018
rect 113943 109954 114007 110018
rect 5948 109354 6012 109418
rect 113343 109354 113407 109418
rect 5348 108754 5412 108818
rect 112743 108754 112807 108818
rect 7128 108174 7192 108238
rect 7288 108174 7352 108238
rect 7448 108174 7512 108238
rect 7608 108174 7672 108238
rect 7768 108174 7832 108238
rect 111523 108174 111587 108238
rect 111683 108174 111747 108238
rect 111843 108174 111907 108238
rect 112003 108174 112067 108238
rect 112163 108174 112227 108238
rect 7128 108014 7192 108078
rect 7288 108014 7352 108078
rect 7448 108014 7512 108078
rect 7608 108014 7672 108078
rect 7768 108014 7832 108078
rect 111523 108014 111587 108078
rect 111683 108014 111747 108078
rect 111843 108014 111907 108078
rect 112003 108014 112067 108078
rect 112163 108014 112227 108078
rect 7128 107854 7192 107918
rect 7288 107854 7352 107918
rect 7448 107854 7512 107918
rect 7608 107854 7672 107918
rect 7768 107854 7832 107918
rect 111523 107854 111587 107918
rect 111683 107854 111747 107918
rect 111843 107854 111907 107918
rect 112003 107854 112067 107918
rect 112163 107854 112227 107918
rect 7128 107694 7192 107758
rect 7288 107694 7352 107758
rect 7448 107694 7512 107758
rect 7608 107694 7672 107758
rect 7768 107694 7832 107758
rect 111523 107694 111587 107758
rect 111683 107694 111747 107758
rect 111843 107694 111907 107758
rect 112003 107694 112067 107758
rect 112163 107694 112227 107758
rect 7128 107534 7192 107598
rect 7288 107534 7352 107598
rect 7448 107534 7512 107598
rect 7608 107534 7672 107598
rect 7768 107534 7832 107598
rect 111523 107534 111587 107598
rect 111683 107534 111747 107598
rect 111843 107534 111907 107598
rect 112003 107534 112067 107598
rect 112163 107534 112227 107598
rect 8328 106974 8392 107038
rect 8488 106974 8552 107038
rect 8648 106974 8712 107038
rect 8808 106974 8872 107038
rect 8968 106974 9032 107038
rect 110323 106974 110387 107038
rect 110483 106974 110547 107038
rect 110643 106974 110707 107038
rect 110803 106974 110867 107038
rect 110963 106974 111027 107038
rect 8328 106814 8392 106878
rect 8488 106814 8552 106878
rect 8648 106814 8712 106878
rect 8808 106814 8872 106878
rect 8968 106814 9032 106878
rect 110323 106814 110387 106878
rect 110483 106814 110547 106878
rect 110643 106814 110707 106878
rect 110803 106814 110867 106878
rect 110963 106814 111027 106878
rect 8328 106654 8392 106718
rect 8488 106654 8552 106718
rect 8648 106654 8712 106718
rect 8808 106654 8872 106718
rect 8968 106654 9032 106718
rect 110323 106654 110387 106718
rect 110483 106654 110547 106718
rect 110643 106654 110707 106718
rect 110803 106654 110867 106718
rect 110963 106654 111027 106718
rect 8328 106494 8392 106558
rect 8488 106494 8552 106558
rect 8648 106494 8712 106558
rect 8808 106494 8872 106558
rect 8968 106494 9032 106558
rect 110323 106494 110387 106558
rect 110483 106494 110547 106558
rect 110643 106494 110707 106558
rect 110803 106494 110867 106558
rect 110963 106494 111027 106558
rect 8328 106334 8392 106398
rect 8488 106334 8552 106398
rect 8648 106334 8712 106398
rect 8808 106334 8872 106398
rect 8968 106334 9032 106398
rect 110323 106334 110387 106398
rect 110483 106334 110547 106398
rect 110643 106334 110707 106398
rect 110803 106334 110867 106398
rect 110963 106334 111027 106398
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
rect 4208 62064 4272 62128
rect 5348 61884 5412 61948
rect 6548 60984 6612 61048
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
rect 4808 25912 4872 25976
rect 6548 25012 6612 25076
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
rect 4200 62128 4280 110886
rect 4200 62064 4208 62128
rect 4272 62064 4280 62128
rect 4200 61896 4280 62064
rect 3600 56484 3608 56548
rect 3672 56484 3680 56548
rect 2400 20152 2408 20216
rect 2472 20152 2480 20216
rect 3600 20396 3680 56484
rect 4800 25976 4880 110886
rect 4800 25912 4808 25976
rect 4872 25912 4880 25976
rect 4800 25744 4880 25912
rect 5280 108818 5480 110886
rect 5280 108754 5348 108818
rect 5412 108754 5480 108818
rect 5280 61948 5480 108754
rect 5280 61884 5348 61948
rect 5412 61884 5480 61948
rect 3600 20332 3608 20396
rect 3672 20332 3680 20396
rect 5280 20576 5480 61884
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
rect 6480 61048 6680 109954
rect 6480 60984 6548 61048
rect 6612 60984 6680 61048
rect 6480 25076 6680 60984
rect 6480 25012 6548 25076
rect 6612 25012 6680 25076
rect 6480 24844 6680 25012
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
rect 113875 110018 114075 110086
rect 113875 109954 113943 110018
rect 114007 109954 114075 110018
rect 113275 109418 113475 109486
rect 113275 109354 113343 109418
rect 113407 109354 113475 109418
rect 112675 108818 112875 108886
rect 112675 108754 112743 108818
rect 112807 108754 112875 108818
rect 111475 108238 112275 108286
rect 111475 108174 111523 108238
rect 111587 108174 111683 108238
rect 111747 108174 111843 108238
rect 111907 108174 112003 108238
rect 112067 108174 112163 108238
rect 112227 108174 112275 108238
rect 111475 108078 112275 108174
rect 111475 108014 111523 108078
rect 111587 108014 111683 108078
rect 111747 108014 111843 108078
rect 111907 108014 112003 108078
rect 112067 108014 112163 108078
rect 112227 108014 112275 108078
rect 111475 107918 112275 108014
rect 111475 107854 111523 107918
rect 111587 107854 111683 107918
rect 111747 107854 111843 107918
rect 111907 107854 112003 107918
rect 112067 107854 112163 107918
rect 112227 107854 112275 107918
rect 111475 107758 112275 107854
rect 111475 107694 111523 107758
rect 111587 107694 111683 107758
rect 111747 107694 111843 107758
rect 111907 107694 112003 107758
rect 112067 107694 112163 107758
rect 112227 107694 112275 107758
rect 111475 107598 112275 107694
rect 111475 107534 111523 107598
rect 111587 107534 111683 107598
rect 111747 107534 111843 107598
rect 111907 107534 112003 107598
rect 112067 107534 112163 107598
rect 112227 107534 112275 107598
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
rect 110275 107038 111075 107086
rect 110275 106974 110323 107038
rect 110387 106974 110483 107038
rect 110547 106974 110643 107038
rect 110707 106974 110803 107038
rect 110867 106974 110963 107038
rect 111027 106974 111075 107038
rect 110275 106878 111075 106974
rect 110275 106814 110323 106878
rect 110387 106814 110483 106878
rect 110547 106814 110643 106878
rect 110707 106814 110803 106878
rect 110867 106814 110963 106878
rect 111027 106814 111075 106878
rect 110275 106718 111075 106814
rect 110275 106654 110323 106718
rect 110387 106654 110483 106718
rect 110547 106654 110643 106718
rect 110707 106654 110803 106718
rect 110867 106654 110963 106718
rect 111027 106654 111075 106718
rect 110275 106558 111075 106654
rect 110275 106494 110323 106558
rect 110387 106494 110483 106558
rect 110547 106494 110643 106558
rect 110707 106494 110803 106558
rect 110867 106494 110963 106558
rect 111027 106494 111075 106558
rect 110275 106398 111075 106494
rect 110275 106334 110323 106398
rect 110387 106334 110483 106398
rect 110547 106334 110643 106398
rect 110707 106334 110803 106398
rect 110867 106334 110963 106398
rect 111027 106334 111075 106398
rect 110275 105686 111075 106334
rect 111475 105686 112275 107534
rect 112675 105686 112875 108754
rect 113275 105686 113475 109354
rect 113875 105686 114075 109954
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
rect 114475 7840 114555 110886
rect 116875 99448 116955 110886
use nbias  xb ../tuning
timestamp 1797421277
transform 1 0 -792 0 1 72924
box -7 -620 792 466
use clkgen  xclk ../tuning
timestamp 1797421276
transform 1 0 -26050 0 1 75610
box -22 -620 26050 4858
use filter  xfilt ../filter
timestamp 1797422383
transform 1 0 9680 0 1 0
box 0 0 130515 105886
use ntune  xn ../tuning
timestamp 1797421279
transform 1 0 -262184 0 1 55916
box -7 -19764 262184 14788
use ptune  xp ../tuning
timestamp 1797421280
transform 1 0 -262184 0 1 19764
box -7 -19764 262184 14788
<< labels >>
flabel metal4 114475 110726 114555 110806 0 FreeSans 3 0 0 0 in
port 1 nsew signal bidirectional
flabel metal4 116875 110726 116955 110806 0 FreeSans 3 0 0 0 out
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
