v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P-OTA (pota): sources Gm*max(0, ref-in) into o} 0 -400 0 0 0.8 0.8 {layer=4}
T {pcell currents out of a, b -> NMOS diodes MA, MB; copies MA2 (c), MB2 (d)
MD/MD2 mirror d onto c; the deficit at c plus the trickle MT (~2 uA, gate on ref) is supplied
by the rectifier MP9, copied by MP10 into o: o gets T + Gm*(ref-in) while that is positive} 0 -340 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=ref}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=vcp}
C {iopin.sym} -60 -110 0 0 {name=p4 lab=o}
C {iopin.sym} -60 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -60 -50 0 0 {name=p6 lab=vss}
C {ota/pcell.sym} 300 -100 0 0 {name=xc}
N 200 -120 180 -120 {lab=in}
C {lab_pin.sym} 180 -120 0 0 {name=l7 sig_type=std_logic lab=in}
N 200 -80 180 -80 {lab=ref}
C {lab_pin.sym} 180 -80 0 0 {name=l8 sig_type=std_logic lab=ref}
N 400 -120 420 -120 {lab=a}
C {lab_pin.sym} 420 -120 0 1 {name=l9 sig_type=std_logic lab=a}
N 400 -80 420 -80 {lab=b}
C {lab_pin.sym} 420 -80 0 1 {name=l10 sig_type=std_logic lab=b}
N 270 -170 270 -190 {lab=vcp}
C {lab_pin.sym} 270 -190 0 1 {name=l11 sig_type=std_logic lab=vcp}
N 330 -170 330 -190 {lab=vdd}
C {lab_pin.sym} 330 -190 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -120 0 0 {name=MP10
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 580 -150 580 -170 {lab=vdd}
C {lab_pin.sym} 580 -170 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 580 -90 580 -70 {lab=o}
C {lab_pin.sym} 580 -70 0 1 {name=l14 sig_type=std_logic lab=o}
N 540 -120 520 -120 {lab=c}
C {lab_pin.sym} 520 -120 0 0 {name=l15 sig_type=std_logic lab=c}
N 580 -120 587 -120 {lab=vdd}
N 587 -120 587 -170 {lab=vdd}
N 587 -170 580 -170 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=MP9
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 820 -150 820 -170 {lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l16 sig_type=std_logic lab=vdd}
N 820 -90 820 -70 {lab=c}
C {lab_pin.sym} 820 -70 0 1 {name=l17 sig_type=std_logic lab=c}
N 780 -120 760 -120 {lab=c}
C {lab_pin.sym} 760 -120 0 0 {name=l18 sig_type=std_logic lab=c}
N 820 -120 827 -120 {lab=vdd}
N 827 -120 827 -170 {lab=vdd}
N 827 -170 820 -170 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -120 0 1 {name=MD2
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -150 1020 -170 {lab=vdd}
C {lab_pin.sym} 1020 -170 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1020 -90 1020 -70 {lab=c}
C {lab_pin.sym} 1020 -70 0 0 {name=l20 sig_type=std_logic lab=c}
N 1060 -120 1080 -120 {lab=d}
C {lab_pin.sym} 1080 -120 0 1 {name=l21 sig_type=std_logic lab=d}
N 1020 -120 1013 -120 {lab=vdd}
N 1013 -120 1013 -170 {lab=vdd}
N 1013 -170 1020 -170 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -120 0 1 {name=MD
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1260 -150 1260 -170 {lab=vdd}
C {lab_pin.sym} 1260 -170 0 0 {name=l22 sig_type=std_logic lab=vdd}
N 1260 -90 1260 -70 {lab=d}
C {lab_pin.sym} 1260 -70 0 0 {name=l23 sig_type=std_logic lab=d}
N 1300 -120 1320 -120 {lab=d}
C {lab_pin.sym} 1320 -120 0 1 {name=l24 sig_type=std_logic lab=d}
N 1260 -120 1253 -120 {lab=vdd}
N 1253 -120 1253 -170 {lab=vdd}
N 1253 -170 1260 -170 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 140 0 1 {name=MT
L=2.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1500 110 1500 90 {lab=c}
C {lab_pin.sym} 1500 90 0 0 {name=l25 sig_type=std_logic lab=c}
N 1500 170 1500 190 {lab=vss}
C {lab_pin.sym} 1500 190 0 0 {name=l26 sig_type=std_logic lab=vss}
N 1540 140 1560 140 {lab=ref}
C {lab_pin.sym} 1560 140 0 1 {name=l27 sig_type=std_logic lab=ref}
N 1500 140 1493 140 {lab=vss}
N 1493 140 1493 190 {lab=vss}
N 1493 190 1500 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 140 0 0 {name=MA
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 580 110 580 90 {lab=a}
C {lab_pin.sym} 580 90 0 1 {name=l28 sig_type=std_logic lab=a}
N 580 170 580 190 {lab=vss}
C {lab_pin.sym} 580 190 0 1 {name=l29 sig_type=std_logic lab=vss}
N 540 140 520 140 {lab=a}
C {lab_pin.sym} 520 140 0 0 {name=l30 sig_type=std_logic lab=a}
N 580 140 587 140 {lab=vss}
N 587 140 587 190 {lab=vss}
N 587 190 580 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 140 0 0 {name=MA2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 820 110 820 90 {lab=c}
C {lab_pin.sym} 820 90 0 1 {name=l31 sig_type=std_logic lab=c}
N 820 170 820 190 {lab=vss}
C {lab_pin.sym} 820 190 0 1 {name=l32 sig_type=std_logic lab=vss}
N 780 140 760 140 {lab=a}
C {lab_pin.sym} 760 140 0 0 {name=l33 sig_type=std_logic lab=a}
N 820 140 827 140 {lab=vss}
N 827 140 827 190 {lab=vss}
N 827 190 820 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 140 0 1 {name=MB2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1020 110 1020 90 {lab=d}
C {lab_pin.sym} 1020 90 0 0 {name=l34 sig_type=std_logic lab=d}
N 1020 170 1020 190 {lab=vss}
C {lab_pin.sym} 1020 190 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1060 140 1080 140 {lab=b}
C {lab_pin.sym} 1080 140 0 1 {name=l36 sig_type=std_logic lab=b}
N 1020 140 1013 140 {lab=vss}
N 1013 140 1013 190 {lab=vss}
N 1013 190 1020 190 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 140 0 1 {name=MB
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1260 110 1260 90 {lab=b}
C {lab_pin.sym} 1260 90 0 0 {name=l37 sig_type=std_logic lab=b}
N 1260 170 1260 190 {lab=vss}
C {lab_pin.sym} 1260 190 0 0 {name=l38 sig_type=std_logic lab=vss}
N 1300 140 1320 140 {lab=b}
C {lab_pin.sym} 1320 140 0 1 {name=l39 sig_type=std_logic lab=b}
N 1260 140 1253 140 {lab=vss}
N 1253 140 1253 190 {lab=vss}
N 1253 190 1260 190 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MDUM1
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 370 320 350 {lab=vdd}
C {lab_pin.sym} 320 350 0 1 {name=l40 sig_type=std_logic lab=vdd}
N 320 430 320 450 {lab=vdd}
C {lab_pin.sym} 320 450 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 280 400 260 400 {lab=vdd}
C {lab_pin.sym} 260 400 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 320 400 327 400 {lab=vdd}
N 327 400 327 350 {lab=vdd}
N 327 350 320 350 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MDUM2
L=1
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 370 520 350 {lab=vdd}
C {lab_pin.sym} 520 350 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 520 430 520 450 {lab=vdd}
C {lab_pin.sym} 520 450 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 480 400 460 400 {lab=vdd}
C {lab_pin.sym} 460 400 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 520 400 527 400 {lab=vdd}
N 527 400 527 350 {lab=vdd}
N 527 350 520 350 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MDUM3
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 370 720 350 {lab=vss}
C {lab_pin.sym} 720 350 0 1 {name=l46 sig_type=std_logic lab=vss}
N 720 430 720 450 {lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l47 sig_type=std_logic lab=vss}
N 680 400 660 400 {lab=vss}
C {lab_pin.sym} 660 400 0 0 {name=l48 sig_type=std_logic lab=vss}
N 720 400 727 400 {lab=vss}
N 727 400 727 450 {lab=vss}
N 727 450 720 450 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MDUM4
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 920 370 920 350 {lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l49 sig_type=std_logic lab=vss}
N 920 430 920 450 {lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l50 sig_type=std_logic lab=vss}
N 880 400 860 400 {lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l51 sig_type=std_logic lab=vss}
N 920 400 927 400 {lab=vss}
N 927 400 927 450 {lab=vss}
N 927 450 920 450 {lab=vss}
N 820 -70 820 90 {lab=c}
