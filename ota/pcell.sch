v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P-gm cell (pcell)} 0 -380 0 0 0.8 0.8 {layer=4}
T {mirror image of the N-gm cell about the rails:
currents out of a and b, Ia - Ib = Gm (ref - in)
composite M21+M22 (M51+M52) driven by the opposite divider} 0 -320 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=in}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=ref}
C {ipin.sym} 0 -140 0 0 {name=p3 lab=vcp}
C {iopin.sym} -60 -110 0 0 {name=p4 lab=a}
C {iopin.sym} -60 -80 0 0 {name=p5 lab=b}
C {iopin.sym} -60 -50 0 0 {name=p6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=M1d
L=1
W=4.45
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 320 -150 320 -170 {lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 320 -90 320 -70 {lab=x1}
C {lab_pin.sym} 320 -70 0 1 {name=l8 sig_type=std_logic lab=x1}
N 280 -120 260 -120 {lab=x1}
C {lab_pin.sym} 260 -120 0 0 {name=l9 sig_type=std_logic lab=x1}
N 320 -120 327 -120 {lab=vdd}
N 327 -120 327 -170 {lab=vdd}
N 327 -170 320 -170 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 80 0 0 {name=M1
L=2
W=0.97
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 320 50 320 30 {lab=x1}
C {lab_pin.sym} 320 30 0 1 {name=l10 sig_type=std_logic lab=x1}
N 320 110 320 130 {lab=a}
C {lab_pin.sym} 320 130 0 1 {name=l11 sig_type=std_logic lab=a}
N 280 80 260 80 {lab=in}
C {lab_pin.sym} 260 80 0 0 {name=l12 sig_type=std_logic lab=in}
N 320 80 327 80 {lab=x1}
N 327 80 327 30 {lab=x1}
N 327 30 320 30 {lab=x1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -120 0 0 {name=M22
L=1
W=3.7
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
N 580 -150 580 -170 {lab=vdd}
C {lab_pin.sym} 580 -170 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 580 -90 580 -70 {lab=s2}
C {lab_pin.sym} 580 -70 0 1 {name=l14 sig_type=std_logic lab=s2}
N 540 -120 520 -120 {lab=x2}
C {lab_pin.sym} 520 -120 0 0 {name=l15 sig_type=std_logic lab=x2}
N 580 -120 587 -120 {lab=s2}
N 587 -120 587 -70 {lab=s2}
N 587 -70 580 -70 {lab=s2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 80 0 0 {name=M21
L=1
W=17.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 580 50 580 30 {lab=s2}
C {lab_pin.sym} 580 30 0 1 {name=l16 sig_type=std_logic lab=s2}
N 580 110 580 130 {lab=a}
C {lab_pin.sym} 580 130 0 1 {name=l17 sig_type=std_logic lab=a}
N 540 80 520 80 {lab=vcp}
C {lab_pin.sym} 520 80 0 0 {name=l18 sig_type=std_logic lab=vcp}
N 580 80 587 80 {lab=s2}
N 587 80 587 30 {lab=s2}
N 587 30 580 30 {lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -120 0 1 {name=M52
L=1
W=3.7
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
N 840 -150 840 -170 {lab=vdd}
C {lab_pin.sym} 840 -170 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 840 -90 840 -70 {lab=s5}
C {lab_pin.sym} 840 -70 0 0 {name=l20 sig_type=std_logic lab=s5}
N 880 -120 900 -120 {lab=x1}
C {lab_pin.sym} 900 -120 0 1 {name=l21 sig_type=std_logic lab=x1}
N 840 -120 833 -120 {lab=s5}
N 833 -120 833 -70 {lab=s5}
N 833 -70 840 -70 {lab=s5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 80 0 1 {name=M51
L=1
W=17.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 840 50 840 30 {lab=s5}
C {lab_pin.sym} 840 30 0 0 {name=l22 sig_type=std_logic lab=s5}
N 840 110 840 130 {lab=b}
C {lab_pin.sym} 840 130 0 0 {name=l23 sig_type=std_logic lab=b}
N 880 80 900 80 {lab=vcp}
C {lab_pin.sym} 900 80 0 1 {name=l24 sig_type=std_logic lab=vcp}
N 840 80 833 80 {lab=s5}
N 833 80 833 30 {lab=s5}
N 833 30 840 30 {lab=s5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -120 0 1 {name=M4d
L=1
W=4.45
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1100 -150 1100 -170 {lab=vdd}
C {lab_pin.sym} 1100 -170 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 1100 -90 1100 -70 {lab=x2}
C {lab_pin.sym} 1100 -70 0 0 {name=l26 sig_type=std_logic lab=x2}
N 1140 -120 1160 -120 {lab=x2}
C {lab_pin.sym} 1160 -120 0 1 {name=l27 sig_type=std_logic lab=x2}
N 1100 -120 1093 -120 {lab=vdd}
N 1093 -120 1093 -170 {lab=vdd}
N 1093 -170 1100 -170 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 80 0 1 {name=M4
L=2
W=0.97
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1100 50 1100 30 {lab=x2}
C {lab_pin.sym} 1100 30 0 0 {name=l28 sig_type=std_logic lab=x2}
N 1100 110 1100 130 {lab=b}
C {lab_pin.sym} 1100 130 0 0 {name=l29 sig_type=std_logic lab=b}
N 1140 80 1160 80 {lab=ref}
C {lab_pin.sym} 1160 80 0 1 {name=l30 sig_type=std_logic lab=ref}
N 1100 80 1093 80 {lab=x2}
N 1093 80 1093 30 {lab=x2}
N 1093 30 1100 30 {lab=x2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -120 0 0 {name=CF1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 1380 -150 1380 -170 {lab=x1}
C {lab_pin.sym} 1380 -170 0 1 {name=l31 sig_type=std_logic lab=x1}
N 1380 -90 1380 -70 {lab=in}
C {lab_pin.sym} 1380 -70 0 1 {name=l32 sig_type=std_logic lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 80 0 0 {name=CF4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
N 1380 50 1380 30 {lab=x2}
C {lab_pin.sym} 1380 30 0 1 {name=l33 sig_type=std_logic lab=x2}
N 1380 110 1380 130 {lab=ref}
C {lab_pin.sym} 1380 130 0 1 {name=l34 sig_type=std_logic lab=ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 340 0 0 {name=MDUM1
L=2
W=0.97
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 320 310 320 290 {lab=vdd}
C {lab_pin.sym} 320 290 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 320 370 320 390 {lab=vdd}
C {lab_pin.sym} 320 390 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 280 340 260 340 {lab=vdd}
C {lab_pin.sym} 260 340 0 0 {name=l37 sig_type=std_logic lab=vdd}
N 320 340 327 340 {lab=vdd}
N 327 340 327 290 {lab=vdd}
N 327 290 320 290 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 340 0 0 {name=MDUM2
L=2
W=0.97
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 310 520 290 {lab=vdd}
C {lab_pin.sym} 520 290 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 520 370 520 390 {lab=vdd}
C {lab_pin.sym} 520 390 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 480 340 460 340 {lab=vdd}
C {lab_pin.sym} 460 340 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 520 340 527 340 {lab=vdd}
N 527 340 527 290 {lab=vdd}
N 527 290 520 290 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 340 0 0 {name=MDUM3
L=1
W=4.45
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 720 310 720 290 {lab=vdd}
C {lab_pin.sym} 720 290 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 720 370 720 390 {lab=vdd}
C {lab_pin.sym} 720 390 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 680 340 660 340 {lab=vdd}
C {lab_pin.sym} 660 340 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 720 340 727 340 {lab=vdd}
N 727 340 727 290 {lab=vdd}
N 727 290 720 290 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 340 0 0 {name=MDUM4
L=1
W=4.45
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 310 920 290 {lab=vdd}
C {lab_pin.sym} 920 290 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 920 370 920 390 {lab=vdd}
C {lab_pin.sym} 920 390 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 880 340 860 340 {lab=vdd}
C {lab_pin.sym} 860 340 0 0 {name=l46 sig_type=std_logic lab=vdd}
N 920 340 927 340 {lab=vdd}
N 927 340 927 290 {lab=vdd}
N 927 290 920 290 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 340 0 0 {name=MDUM5
L=1
W=17.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1120 310 1120 290 {lab=vdd}
C {lab_pin.sym} 1120 290 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 1120 370 1120 390 {lab=vdd}
C {lab_pin.sym} 1120 390 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 1080 340 1060 340 {lab=vdd}
C {lab_pin.sym} 1060 340 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 1120 340 1127 340 {lab=vdd}
N 1127 340 1127 290 {lab=vdd}
N 1127 290 1120 290 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 340 0 0 {name=MDUM6
L=1
W=17.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1320 310 1320 290 {lab=vdd}
C {lab_pin.sym} 1320 290 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1320 370 1320 390 {lab=vdd}
C {lab_pin.sym} 1320 390 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 1280 340 1260 340 {lab=vdd}
C {lab_pin.sym} 1260 340 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 1320 340 1327 340 {lab=vdd}
N 1327 340 1327 290 {lab=vdd}
N 1327 290 1320 290 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 340 0 0 {name=MDUM7
L=1
W=3.7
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
N 1520 310 1520 290 {lab=vdd}
C {lab_pin.sym} 1520 290 0 1 {name=l53 sig_type=std_logic lab=vdd}
N 1520 370 1520 390 {lab=vdd}
C {lab_pin.sym} 1520 390 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 1480 340 1460 340 {lab=vdd}
C {lab_pin.sym} 1460 340 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 1520 340 1527 340 {lab=vdd}
N 1527 340 1527 390 {lab=vdd}
N 1527 390 1520 390 {lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 340 0 0 {name=MDUM8
L=1
W=3.7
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
N 1720 310 1720 290 {lab=vdd}
C {lab_pin.sym} 1720 290 0 1 {name=l56 sig_type=std_logic lab=vdd}
N 1720 370 1720 390 {lab=vdd}
C {lab_pin.sym} 1720 390 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 1680 340 1660 340 {lab=vdd}
C {lab_pin.sym} 1660 340 0 0 {name=l58 sig_type=std_logic lab=vdd}
N 1720 340 1727 340 {lab=vdd}
N 1727 340 1727 390 {lab=vdd}
N 1727 390 1720 390 {lab=vdd}
N 320 -70 320 30 {lab=x1}
N 580 -70 580 30 {lab=s2}
N 840 -70 840 30 {lab=s5}
N 1100 -70 1100 30 {lab=x2}
