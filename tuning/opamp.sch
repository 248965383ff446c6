v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrating amplifier (opamp): two-stage Miller, NMOS input pair} 0 -560 0 0 0.8 0.8 {layer=4}
T {out = A (inp - inn); M1 (inn) on the diode side of the PMOS mirror M3/M4, M2 (inp) on its output d2;
M6 PMOS common source with M7 NMOS sink (out from ~0.1 V to ~1.7 V); Cc with Rz across M6.
Bias: nb from the tile's bias diode (ibias 1 uA): tail M5 3 uA, M7 5 uA.} 0 -500 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=inn}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=inp}
C {opin.sym} -60 -240 0 0 {name=p3 lab=out}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=nb}
C {iopin.sym} -60 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -60 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=vdd}
C {lab_pin.sym} 320 -250 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 320 -170 320 -150 {lab=d1}
C {lab_pin.sym} 320 -150 0 1 {name=l8 sig_type=std_logic lab=d1}
N 280 -200 260 -200 {lab=d1}
C {lab_pin.sym} 260 -200 0 0 {name=l9 sig_type=std_logic lab=d1}
N 320 -200 327 -200 {lab=vdd}
N 327 -200 327 -250 {lab=vdd}
N 327 -250 320 -250 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 1 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
N 540 -230 540 -250 {lab=vdd}
C {lab_pin.sym} 540 -250 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 540 -170 540 -150 {lab=d2}
C {lab_pin.sym} 540 -150 0 0 {name=l11 sig_type=std_logic lab=d2}
N 580 -200 600 -200 {lab=d1}
C {lab_pin.sym} 600 -200 0 1 {name=l12 sig_type=std_logic lab=d1}
N 540 -200 533 -200 {lab=vdd}
N 533 -200 533 -250 {lab=vdd}
N 533 -250 540 -250 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M1
L=1
W=4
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
N 320 10 320 -10 {lab=d1}
C {lab_pin.sym} 320 -10 0 1 {name=l13 sig_type=std_logic lab=d1}
N 320 70 320 90 {lab=t}
C {lab_pin.sym} 320 90 0 1 {name=l14 sig_type=std_logic lab=t}
N 280 40 260 40 {lab=inn}
C {lab_pin.sym} 260 40 0 0 {name=l15 sig_type=std_logic lab=inn}
N 320 40 327 40 {lab=t}
N 327 40 327 90 {lab=t}
N 327 90 320 90 {lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 560 40 0 1 {name=M2
L=1
W=4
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
N 540 10 540 -10 {lab=d2}
C {lab_pin.sym} 540 -10 0 0 {name=l16 sig_type=std_logic lab=d2}
N 540 70 540 90 {lab=t}
C {lab_pin.sym} 540 90 0 0 {name=l17 sig_type=std_logic lab=t}
N 580 40 600 40 {lab=inp}
C {lab_pin.sym} 600 40 0 1 {name=l18 sig_type=std_logic lab=inp}
N 540 40 533 40 {lab=t}
N 533 40 533 90 {lab=t}
N 533 90 540 90 {lab=t}
C {sky130_fd_pr/nfet_01v8.sym} 430 280 0 0 {name=M5
L=2
W=3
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
N 450 250 450 230 {lab=t}
C {lab_pin.sym} 450 230 0 1 {name=l19 sig_type=std_logic lab=t}
N 450 310 450 330 {lab=vss}
C {lab_pin.sym} 450 330 0 1 {name=l20 sig_type=std_logic lab=vss}
N 410 280 390 280 {lab=nb}
C {lab_pin.sym} 390 280 0 0 {name=l21 sig_type=std_logic lab=nb}
N 450 280 457 280 {lab=vss}
N 457 280 457 330 {lab=vss}
N 457 330 450 330 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M6
L=1
W=6.7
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
N 920 -230 920 -250 {lab=vdd}
C {lab_pin.sym} 920 -250 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 920 -170 920 -150 {lab=out}
C {lab_pin.sym} 920 -150 0 1 {name=l23 sig_type=std_logic lab=out}
N 880 -200 860 -200 {lab=d2}
C {lab_pin.sym} 860 -200 0 0 {name=l24 sig_type=std_logic lab=d2}
N 920 -200 927 -200 {lab=vdd}
N 927 -200 927 -250 {lab=vdd}
N 927 -250 920 -250 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=M7
L=2
W=5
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
N 920 250 920 230 {lab=out}
C {lab_pin.sym} 920 230 0 1 {name=l25 sig_type=std_logic lab=out}
N 920 310 920 330 {lab=vss}
C {lab_pin.sym} 920 330 0 1 {name=l26 sig_type=std_logic lab=vss}
N 880 280 860 280 {lab=nb}
C {lab_pin.sym} 860 280 0 0 {name=l27 sig_type=std_logic lab=nb}
N 920 280 927 280 {lab=vss}
N 927 280 927 330 {lab=vss}
N 927 330 920 330 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -200 0 0 {name=Rz L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1160 -230 1160 -250 {lab=d2}
C {lab_pin.sym} 1160 -250 0 1 {name=l28 sig_type=std_logic lab=d2}
N 1160 -170 1160 -150 {lab=z}
C {lab_pin.sym} 1160 -150 0 1 {name=l29 sig_type=std_logic lab=z}
N 1140 -200 1120 -200 {lab=vss}
C {lab_pin.sym} 1120 -200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 40 0 0 {name=Cc model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
N 1160 10 1160 -10 {lab=z}
C {lab_pin.sym} 1160 -10 0 1 {name=l31 sig_type=std_logic lab=z}
N 1160 70 1160 90 {lab=out}
C {lab_pin.sym} 1160 90 0 1 {name=l32 sig_type=std_logic lab=out}
N 320 -150 320 -10 {lab=d1}
N 540 -150 540 -10 {lab=d2}
N 920 -150 920 230 {lab=out}
