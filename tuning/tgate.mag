magic
tech sky130A
magscale 1 2
timestamp 1797398735
<< nwell >>
rect 612 1380 1034 3018
<< pwell >>
rect 122 -1020 544 0
<< nmos >>
rect 318 -810 348 -210
<< pmos >>
rect 808 1599 838 2799
<< ndiff >>
rect 260 -222 318 -210
rect 260 -798 272 -222
rect 306 -798 318 -222
rect 260 -810 318 -798
rect 348 -222 406 -210
rect 348 -798 360 -222
rect 394 -798 406 -222
rect 348 -810 406 -798
<< pdiff >>
rect 750 2787 808 2799
rect 750 1611 762 2787
rect 796 1611 808 2787
rect 750 1599 808 1611
rect 838 2787 896 2799
rect 838 1611 850 2787
rect 884 1611 896 2787
rect 838 1599 896 1611
<< ndiffc >>
rect 272 -798 306 -222
rect 360 -798 394 -222
<< pdiffc >>
rect 762 1611 796 2787
rect 850 1611 884 2787
<< psubdiff >>
rect 158 -70 254 -36
rect 412 -70 508 -36
rect 158 -132 192 -70
rect 474 -132 508 -70
rect 158 -950 192 -888
rect 474 -950 508 -888
rect 158 -984 254 -950
rect 412 -984 508 -950
<< nsubdiff >>
rect 648 2948 744 2982
rect 902 2948 998 2982
rect 648 2886 682 2948
rect 964 2886 998 2948
rect 648 1450 682 1512
rect 964 1450 998 1512
rect 648 1416 744 1450
rect 902 1416 998 1450
<< psubdiffcont >>
rect 254 -70 412 -36
rect 158 -888 192 -132
rect 474 -888 508 -132
rect 254 -984 412 -950
<< nsubdiffcont >>
rect 744 2948 902 2982
rect 648 1512 682 2886
rect 964 1512 998 2886
rect 744 1416 902 1450
<< poly >>
rect 790 2880 856 2896
rect 790 2846 806 2880
rect 840 2846 856 2880
rect 790 2830 856 2846
rect 808 2799 838 2830
rect 808 1568 838 1599
rect 790 1552 856 1568
rect 790 1518 806 1552
rect 840 1518 856 1552
rect 790 1502 856 1518
rect 300 -138 366 -122
rect 300 -172 316 -138
rect 350 -172 366 -138
rect 300 -188 366 -172
rect 318 -210 348 -188
rect 318 -832 348 -810
rect 300 -848 366 -832
rect 300 -882 316 -848
rect 350 -882 366 -848
rect 300 -898 366 -882
<< polycont >>
rect 806 2846 840 2880
rect 806 1518 840 1552
rect 316 -172 350 -138
rect 316 -882 350 -848
<< locali >>
rect 648 2948 744 2982
rect 902 2948 998 2982
rect 648 2886 682 2948
rect 964 2886 998 2948
rect 790 2846 806 2880
rect 840 2846 856 2880
rect 762 2787 796 2803
rect 762 1595 796 1611
rect 850 2787 884 2803
rect 850 1595 884 1611
rect 790 1518 806 1552
rect 840 1518 856 1552
rect 648 1450 682 1512
rect 964 1450 998 1512
rect 682 1416 744 1450
rect 902 1416 998 1450
rect 192 -70 254 -36
rect 412 -70 508 -36
rect 158 -132 192 -70
rect 474 -132 508 -70
rect 300 -172 316 -138
rect 350 -172 366 -138
rect 272 -222 306 -206
rect 272 -814 306 -798
rect 360 -222 394 -206
rect 360 -814 394 -798
rect 300 -882 316 -848
rect 350 -882 366 -848
rect 158 -950 192 -888
rect 474 -950 508 -888
rect 158 -984 254 -950
rect 412 -984 508 -950
<< viali >>
rect 806 2846 840 2880
rect 762 1611 796 2787
rect 850 1611 884 2787
rect 806 1518 840 1552
rect 648 1416 682 1450
rect 158 -70 192 -36
rect 316 -172 350 -138
rect 272 -798 306 -222
rect 360 -798 394 -222
rect 316 -882 350 -848
<< metal1 >>
rect 794 2880 852 2902
rect 794 2846 806 2880
rect 840 2846 852 2880
rect 794 2840 852 2846
rect 756 2787 802 2799
rect 756 2237 762 2787
rect 737 2225 762 2237
rect 796 2237 802 2787
rect 844 2787 890 2799
rect 796 2225 813 2237
rect 737 2173 749 2225
rect 801 2173 813 2225
rect 737 2161 762 2173
rect 756 1611 762 2161
rect 796 2161 813 2173
rect 796 1611 802 2161
rect 756 1599 802 1611
rect 844 1611 850 2787
rect 884 2225 890 2787
rect 1080 2225 1156 2237
rect 884 2173 1092 2225
rect 1144 2173 1156 2225
rect 884 1611 890 2173
rect 1080 2161 1156 2173
rect 844 1599 890 1611
rect 490 1561 566 1573
rect 490 1509 502 1561
rect 554 1558 833 1561
rect 554 1552 852 1558
rect 554 1518 806 1552
rect 840 1518 852 1552
rect 554 1512 852 1518
rect 554 1509 833 1512
rect 490 1497 566 1509
rect 627 1459 703 1471
rect 627 1407 639 1459
rect 691 1407 703 1459
rect 627 1395 703 1407
rect 137 -27 213 -15
rect 137 -79 149 -27
rect 201 -79 213 -27
rect 137 -91 213 -79
rect 0 -129 76 -117
rect 0 -181 12 -129
rect 64 -132 343 -129
rect 64 -138 362 -132
rect 64 -172 316 -138
rect 350 -172 362 -138
rect 64 -178 362 -172
rect 64 -181 343 -178
rect 0 -193 76 -181
rect 266 -222 312 -210
rect 266 -472 272 -222
rect 247 -484 272 -472
rect 306 -472 312 -222
rect 354 -222 400 -210
rect 306 -484 323 -472
rect 247 -536 259 -484
rect 311 -536 323 -484
rect 247 -548 272 -536
rect 266 -798 272 -548
rect 306 -548 323 -536
rect 306 -798 312 -548
rect 266 -810 312 -798
rect 354 -798 360 -222
rect 394 -484 400 -222
rect 590 -484 666 -472
rect 394 -536 602 -484
rect 654 -536 666 -484
rect 394 -798 400 -536
rect 590 -548 666 -536
rect 354 -810 400 -798
rect 304 -848 362 -842
rect 304 -882 316 -848
rect 350 -882 362 -848
rect 304 -904 362 -882
<< via1 >>
rect 749 2173 762 2225
rect 762 2173 796 2225
rect 796 2173 801 2225
rect 1092 2173 1144 2225
rect 502 1509 554 1561
rect 639 1450 691 1459
rect 639 1416 648 1450
rect 648 1416 682 1450
rect 682 1416 691 1450
rect 639 1407 691 1416
rect 149 -36 201 -27
rect 149 -70 158 -36
rect 158 -70 192 -36
rect 192 -70 201 -36
rect 149 -79 201 -70
rect 12 -181 64 -129
rect 259 -536 272 -484
rect 272 -536 306 -484
rect 306 -536 311 -484
rect 602 -536 654 -484
<< metal2 >>
rect 737 2225 813 2237
rect 737 2173 749 2225
rect 801 2173 813 2225
rect 737 2161 813 2173
rect 1080 2225 1156 2237
rect 1080 2173 1092 2225
rect 1144 2173 1156 2225
rect 1080 2161 1156 2173
rect 490 1561 566 1573
rect 490 1509 502 1561
rect 554 1509 566 1561
rect 490 1497 566 1509
rect 129 1168 221 1186
rect 129 1112 147 1168
rect 203 1112 221 1168
rect 129 1094 221 1112
rect -8 628 84 646
rect -8 572 10 628
rect 66 572 84 628
rect -8 554 84 572
rect 8 -117 68 554
rect 145 -15 205 1094
rect 498 826 558 1497
rect 627 1459 703 1471
rect 627 1407 639 1459
rect 691 1407 703 1459
rect 627 1395 703 1407
rect 635 1006 695 1395
rect 619 988 711 1006
rect 619 932 637 988
rect 693 932 711 988
rect 619 914 711 932
rect 482 808 574 826
rect 482 752 500 808
rect 556 752 574 808
rect 482 734 574 752
rect 745 466 805 2161
rect 582 448 674 466
rect 582 392 600 448
rect 656 392 674 448
rect 582 374 674 392
rect 729 448 821 466
rect 729 392 747 448
rect 803 392 821 448
rect 729 374 821 392
rect 239 268 331 286
rect 239 212 257 268
rect 313 212 331 268
rect 239 194 331 212
rect 137 -27 213 -15
rect 137 -79 149 -27
rect 201 -79 213 -27
rect 137 -91 213 -79
rect 0 -129 76 -117
rect 0 -181 12 -129
rect 64 -181 76 -129
rect 0 -193 76 -181
rect 255 -472 315 194
rect 598 -472 658 374
rect 1088 286 1148 2161
rect 1072 268 1164 286
rect 1072 212 1090 268
rect 1146 212 1164 268
rect 1072 194 1164 212
rect 247 -484 323 -472
rect 247 -536 259 -484
rect 311 -536 323 -484
rect 247 -548 323 -536
rect 590 -484 666 -472
rect 590 -536 602 -484
rect 654 -536 666 -484
rect 590 -548 666 -536
<< via2 >>
rect 147 1112 203 1168
rect 10 572 66 628
rect 637 932 693 988
rect 500 752 556 808
rect 600 392 656 448
rect 747 392 803 448
rect 257 212 313 268
rect 1090 212 1146 268
<< metal3 >>
rect 115 1168 315 1180
rect 115 1112 147 1168
rect 203 1112 315 1168
rect 115 1100 315 1112
rect 605 988 805 1000
rect 605 932 637 988
rect 693 932 805 988
rect 605 920 805 932
rect 468 808 668 820
rect 468 752 500 808
rect 556 752 668 808
rect 468 740 668 752
rect -22 628 178 640
rect -22 572 10 628
rect 66 572 178 628
rect -22 560 178 572
rect 568 448 835 460
rect 568 392 600 448
rect 656 392 747 448
rect 803 392 835 448
rect 568 380 835 392
rect 225 268 1178 280
rect 225 212 257 268
rect 313 212 1090 268
rect 1146 212 1178 268
rect 225 200 1178 212
<< labels >>
flabel metal3 225 200 305 280 0 FreeSans 2 0 0 0 a
port 1 nsew signal bidirectional
flabel metal3 568 380 648 460 0 FreeSans 2 0 0 0 b
port 2 nsew signal bidirectional
flabel metal3 -22 560 58 640 0 FreeSans 2 0 0 0 en
port 3 nsew signal bidirectional
flabel metal3 468 740 548 820 0 FreeSans 2 0 0 0 enb
port 4 nsew signal bidirectional
flabel metal3 605 920 685 1000 0 FreeSans 2 0 0 0 vdd
port 5 nsew power bidirectional
flabel metal3 115 1100 195 1180 0 FreeSans 2 0 0 0 vss
port 6 nsew ground bidirectional
<< end >>
