v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-range OTA (ota): Iout out of pin out = Gm (v2 - v1)} 0 -460 0 0 0.8 0.8 {layer=4}
T {v1 half: N-OTA and P-OTA sink / source straight at out
v2 half: N-OTA output e turned round by the PMOS mirror ME/ME2, P-OTA output f by the NMOS mirror MF/MF2
the P-OTAs carry the trickle T at the signal ground; the v1 and v2 halves cancel it at out} 0 -400 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=v1}
C {ipin.sym} 0 -230 0 0 {name=p2 lab=v2}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 -170 0 0 {name=p4 lab=vcn}
C {ipin.sym} 0 -140 0 0 {name=p5 lab=vcp}
C {opin.sym} -60 -110 0 0 {name=p6 lab=out}
C {iopin.sym} -60 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -60 -50 0 0 {name=p8 lab=vss}
C {ota/nota.sym} 300 -160 0 0 {name=xn1}
N 200 -180 180 -180 {lab=v1}
C {lab_pin.sym} 180 -180 0 0 {name=l9 sig_type=std_logic lab=v1}
N 200 -140 180 -140 {lab=vref}
C {lab_pin.sym} 180 -140 0 0 {name=l10 sig_type=std_logic lab=vref}
N 270 -230 270 -250 {lab=vcn}
C {lab_pin.sym} 270 -250 0 1 {name=l11 sig_type=std_logic lab=vcn}
N 400 -180 420 -180 {lab=out}
C {lab_pin.sym} 420 -180 0 1 {name=l12 sig_type=std_logic lab=out}
N 330 -230 330 -250 {lab=vdd}
C {lab_pin.sym} 330 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 300 -90 300 -70 {lab=vss}
C {lab_pin.sym} 300 -70 0 1 {name=l14 sig_type=std_logic lab=vss}
C {ota/pota.sym} 300 160 0 0 {name=xp1}
N 200 140 180 140 {lab=v1}
C {lab_pin.sym} 180 140 0 0 {name=l15 sig_type=std_logic lab=v1}
N 200 180 180 180 {lab=vref}
C {lab_pin.sym} 180 180 0 0 {name=l16 sig_type=std_logic lab=vref}
N 270 90 270 70 {lab=vcp}
C {lab_pin.sym} 270 70 0 1 {name=l17 sig_type=std_logic lab=vcp}
N 400 140 420 140 {lab=out}
C {lab_pin.sym} 420 140 0 1 {name=l18 sig_type=std_logic lab=out}
N 330 90 330 70 {lab=vdd}
C {lab_pin.sym} 330 70 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 300 230 300 250 {lab=vss}
C {lab_pin.sym} 300 250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {ota/nota.sym} 700 -160 0 0 {name=xn2}
N 600 -180 580 -180 {lab=v2}
C {lab_pin.sym} 580 -180 0 0 {name=l21 sig_type=std_logic lab=v2}
N 600 -140 580 -140 {lab=vref}
C {lab_pin.sym} 580 -140 0 0 {name=l22 sig_type=std_logic lab=vref}
N 670 -230 670 -250 {lab=vcn}
C {lab_pin.sym} 670 -250 0 1 {name=l23 sig_type=std_logic lab=vcn}
N 800 -180 820 -180 {lab=e}
C {lab_pin.sym} 820 -180 0 1 {name=l24 sig_type=std_logic lab=e}
N 730 -230 730 -250 {lab=vdd}
C {lab_pin.sym} 730 -250 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 700 -90 700 -70 {lab=vss}
C {lab_pin.sym} 700 -70 0 1 {name=l26 sig_type=std_logic lab=vss}
C {ota/pota.sym} 700 160 0 0 {name=xp2}
N 600 140 580 140 {lab=v2}
C {lab_pin.sym} 580 140 0 0 {name=l27 sig_type=std_logic lab=v2}
N 600 180 580 180 {lab=vref}
C {lab_pin.sym} 580 180 0 0 {name=l28 sig_type=std_logic lab=vref}
N 670 90 670 70 {lab=vcp}
C {lab_pin.sym} 670 70 0 1 {name=l29 sig_type=std_logic lab=vcp}
N 800 140 820 140 {lab=f}
C {lab_pin.sym} 820 140 0 1 {name=l30 sig_type=std_logic lab=f}
N 730 90 730 70 {lab=vdd}
C {lab_pin.sym} 730 70 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 700 230 700 250 {lab=vss}
C {lab_pin.sym} 700 250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=ME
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
N 1020 -190 1020 -210 {lab=vdd}
C {lab_pin.sym} 1020 -210 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1020 -130 1020 -110 {lab=e}
C {lab_pin.sym} 1020 -110 0 1 {name=l34 sig_type=std_logic lab=e}
N 980 -160 960 -160 {lab=e}
C {lab_pin.sym} 960 -160 0 0 {name=l35 sig_type=std_logic lab=e}
N 1020 -160 1027 -160 {lab=vdd}
N 1027 -160 1027 -210 {lab=vdd}
N 1027 -210 1020 -210 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -160 0 0 {name=ME2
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
N 1240 -190 1240 -210 {lab=vdd}
C {lab_pin.sym} 1240 -210 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 1240 -130 1240 -110 {lab=out}
C {lab_pin.sym} 1240 -110 0 1 {name=l37 sig_type=std_logic lab=out}
N 1200 -160 1180 -160 {lab=e}
C {lab_pin.sym} 1180 -160 0 0 {name=l38 sig_type=std_logic lab=e}
N 1240 -160 1247 -160 {lab=vdd}
N 1247 -160 1247 -210 {lab=vdd}
N 1247 -210 1240 -210 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MF
L=1
W=0.5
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
N 1020 130 1020 110 {lab=f}
C {lab_pin.sym} 1020 110 0 1 {name=l39 sig_type=std_logic lab=f}
N 1020 190 1020 210 {lab=vss}
C {lab_pin.sym} 1020 210 0 1 {name=l40 sig_type=std_logic lab=vss}
N 980 160 960 160 {lab=f}
C {lab_pin.sym} 960 160 0 0 {name=l41 sig_type=std_logic lab=f}
N 1020 160 1027 160 {lab=vss}
N 1027 160 1027 210 {lab=vss}
N 1027 210 1020 210 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 160 0 0 {name=MF2
L=1
W=0.5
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
N 1240 130 1240 110 {lab=out}
C {lab_pin.sym} 1240 110 0 1 {name=l42 sig_type=std_logic lab=out}
N 1240 190 1240 210 {lab=vss}
C {lab_pin.sym} 1240 210 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1200 160 1180 160 {lab=f}
C {lab_pin.sym} 1180 160 0 0 {name=l44 sig_type=std_logic lab=f}
N 1240 160 1247 160 {lab=vss}
N 1247 160 1247 210 {lab=vss}
N 1247 210 1240 210 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MDUM1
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
N 320 390 320 370 {lab=vdd}
C {lab_pin.sym} 320 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
N 320 450 320 470 {lab=vdd}
C {lab_pin.sym} 320 470 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 280 420 260 420 {lab=vdd}
C {lab_pin.sym} 260 420 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 320 420 327 420 {lab=vdd}
N 327 420 327 370 {lab=vdd}
N 327 370 320 370 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=MDUM2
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
N 520 390 520 370 {lab=vdd}
C {lab_pin.sym} 520 370 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 520 450 520 470 {lab=vdd}
C {lab_pin.sym} 520 470 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 480 420 460 420 {lab=vdd}
C {lab_pin.sym} 460 420 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 520 420 527 420 {lab=vdd}
N 527 420 527 370 {lab=vdd}
N 527 370 520 370 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MDUM3
L=1
W=0.5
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
N 720 390 720 370 {lab=vss}
C {lab_pin.sym} 720 370 0 1 {name=l51 sig_type=std_logic lab=vss}
N 720 450 720 470 {lab=vss}
C {lab_pin.sym} 720 470 0 1 {name=l52 sig_type=std_logic lab=vss}
N 680 420 660 420 {lab=vss}
C {lab_pin.sym} 660 420 0 0 {name=l53 sig_type=std_logic lab=vss}
N 720 420 727 420 {lab=vss}
N 727 420 727 470 {lab=vss}
N 727 470 720 470 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=MDUM4
L=1
W=0.5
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
N 920 390 920 370 {lab=vss}
C {lab_pin.sym} 920 370 0 1 {name=l54 sig_type=std_logic lab=vss}
N 920 450 920 470 {lab=vss}
C {lab_pin.sym} 920 470 0 1 {name=l55 sig_type=std_logic lab=vss}
N 880 420 860 420 {lab=vss}
C {lab_pin.sym} 860 420 0 0 {name=l56 sig_type=std_logic lab=vss}
N 920 420 927 420 {lab=vss}
N 927 420 927 470 {lab=vss}
N 927 470 920 470 {lab=vss}
N 1240 -110 1240 110 {lab=out}
