magic
tech sky130A
magscale 1 2
timestamp 1797406489
<< pwell >>
rect 0 -620 792 0
<< nmos >>
rect 196 -410 596 -210
<< ndiff >>
rect 138 -222 196 -210
rect 138 -398 150 -222
rect 184 -398 196 -222
rect 138 -410 196 -398
rect 596 -222 654 -210
rect 596 -398 608 -222
rect 642 -398 654 -222
rect 596 -410 654 -398
<< ndiffc >>
rect 150 -398 184 -222
rect 608 -398 642 -222
<< psubdiff >>
rect 36 -70 132 -36
rect 660 -70 756 -36
rect 36 -132 70 -70
rect 722 -132 756 -70
rect 36 -550 70 -488
rect 722 -550 756 -488
rect 36 -584 132 -550
rect 660 -584 756 -550
<< psubdiffcont >>
rect 132 -70 660 -36
rect 36 -488 70 -132
rect 722 -488 756 -132
rect 132 -584 660 -550
<< poly >>
rect 196 -138 596 -122
rect 196 -172 212 -138
rect 580 -172 596 -138
rect 196 -210 596 -172
rect 196 -448 596 -410
rect 196 -482 212 -448
rect 580 -482 596 -448
rect 196 -498 596 -482
<< polycont >>
rect 212 -172 580 -138
rect 212 -482 580 -448
<< locali >>
rect 70 -70 132 -36
rect 660 -70 756 -36
rect 36 -132 70 -70
rect 722 -132 756 -70
rect 196 -172 212 -138
rect 580 -172 596 -138
rect 150 -222 184 -206
rect 150 -414 184 -398
rect 608 -222 642 -206
rect 608 -414 642 -398
rect 196 -482 212 -448
rect 580 -482 596 -448
rect 36 -550 70 -488
rect 722 -550 756 -488
rect 36 -584 132 -550
rect 660 -584 756 -550
<< viali >>
rect 36 -70 70 -36
rect 212 -172 580 -138
rect 150 -398 184 -222
rect 608 -398 642 -222
rect 212 -482 580 -448
<< metal1 >>
rect 15 -27 91 -15
rect 15 -79 27 -27
rect 79 -79 91 -27
rect 15 -91 91 -79
rect 358 -129 434 -117
rect 358 -132 370 -129
rect 200 -138 370 -132
rect 422 -132 434 -129
rect 422 -138 592 -132
rect 200 -172 212 -138
rect 580 -172 592 -138
rect 200 -178 370 -172
rect 358 -181 370 -178
rect 422 -178 592 -172
rect 422 -181 434 -178
rect 358 -193 434 -181
rect 144 -222 190 -210
rect 144 -272 150 -222
rect 129 -284 150 -272
rect 184 -272 190 -222
rect 602 -222 648 -210
rect 602 -272 608 -222
rect 184 -284 205 -272
rect 129 -336 141 -284
rect 193 -336 205 -284
rect 129 -348 150 -336
rect 144 -398 150 -348
rect 184 -348 205 -336
rect 587 -284 608 -272
rect 642 -272 648 -222
rect 642 -284 663 -272
rect 587 -336 599 -284
rect 651 -336 663 -284
rect 587 -348 608 -336
rect 184 -398 190 -348
rect 144 -410 190 -398
rect 602 -398 608 -348
rect 642 -348 663 -336
rect 642 -398 648 -348
rect 602 -410 648 -398
rect 200 -448 592 -442
rect 200 -482 212 -448
rect 580 -482 592 -448
rect 200 -488 592 -482
<< via1 >>
rect 27 -36 79 -27
rect 27 -70 36 -36
rect 36 -70 70 -36
rect 70 -70 79 -36
rect 27 -79 79 -70
rect 370 -138 422 -129
rect 370 -172 422 -138
rect 370 -181 422 -172
rect 141 -336 150 -284
rect 150 -336 184 -284
rect 184 -336 193 -284
rect 599 -336 608 -284
rect 608 -336 642 -284
rect 642 -336 651 -284
<< metal2 >>
rect 7 448 99 466
rect 7 392 25 448
rect 81 392 99 448
rect 7 374 99 392
rect 579 448 671 466
rect 579 392 597 448
rect 653 392 671 448
rect 579 374 671 392
rect 23 -15 83 374
rect 121 268 213 286
rect 121 212 139 268
rect 195 212 213 268
rect 121 194 213 212
rect 350 268 442 286
rect 350 212 368 268
rect 424 212 442 268
rect 350 194 442 212
rect 15 -27 91 -15
rect 15 -79 27 -27
rect 79 -79 91 -27
rect 15 -91 91 -79
rect 137 -272 197 194
rect 366 -117 426 194
rect 358 -129 434 -117
rect 358 -181 370 -129
rect 422 -181 434 -129
rect 358 -193 434 -181
rect 595 -272 655 374
rect 129 -284 205 -272
rect 129 -336 141 -284
rect 193 -336 205 -284
rect 129 -348 205 -336
rect 587 -284 663 -272
rect 587 -336 599 -284
rect 651 -336 663 -284
rect 587 -348 663 -336
<< via2 >>
rect 25 392 81 448
rect 597 392 653 448
rect 139 212 195 268
rect 368 212 424 268
<< metal3 >>
rect -7 448 685 460
rect -7 392 25 448
rect 81 392 597 448
rect 653 392 685 448
rect -7 380 685 392
rect 107 268 456 280
rect 107 212 139 268
rect 195 212 368 268
rect 424 212 456 268
rect 107 200 456 212
<< labels >>
flabel metal3 107 200 187 280 0 FreeSans 2 0 0 0 ibias
port 1 nsew signal bidirectional
flabel metal3 -7 380 73 460 0 FreeSans 2 0 0 0 vss
port 2 nsew ground bidirectional
<< end >>
