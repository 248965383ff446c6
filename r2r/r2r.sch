v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail-to-rail OTA (r2r): native pair + level-shifted native pair, CM handover, folded, Gm tuned by current division} 0 -560 0 0 0.8 0.8 {layer=4}
T {Iout = Gm (v1 - v2) into out; Gm = w' 2/(Rdeg + 2/gm), w' set by vt against vtr (MC/MD). ib: 1 uA into MN0.
Low CM: MB (gate vb = v + |Vgs(MF)|) carry the tails; the detector (MQ1 on the source midpoint m vs vref = r - Vgs(MRF))
pulls vb down through RS as the CM rises and hands the tails to MA at CM ~ r = 1 uA RV. Sizes: r2r/sizes.tcl; analysis: r2r/hand.tcl.} 0 -500 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=v1}
C {ipin.sym} 0 -270 0 0 {name=p2 lab=v2}
C {opin.sym} -60 -240 0 0 {name=p3 lab=out}
C {ipin.sym} 0 -210 0 0 {name=p4 lab=vt}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=ib}
C {iopin.sym} -60 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -60 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP0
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
model=pfet_01v8
spiceprefix=X
}
N 320 -230 320 -250 {lab=vdd}
C {lab_pin.sym} 320 -250 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 320 -170 320 -150 {lab=pb}
C {lab_pin.sym} 320 -150 0 1 {name=l9 sig_type=std_logic lab=pb}
N 280 -200 260 -200 {lab=pb}
C {lab_pin.sym} 260 -200 0 0 {name=l10 sig_type=std_logic lab=pb}
N 320 -200 327 -200 {lab=vdd}
N 327 -200 327 -250 {lab=vdd}
N 327 -250 320 -250 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MN1
L=4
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
N 360 -30 360 -50 {lab=pb}
C {lab_pin.sym} 360 -50 0 1 {name=l11 sig_type=std_logic lab=pb}
N 360 30 360 50 {lab=vss}
C {lab_pin.sym} 360 50 0 1 {name=l12 sig_type=std_logic lab=vss}
N 320 0 300 0 {lab=ib}
C {lab_pin.sym} 300 0 0 0 {name=l13 sig_type=std_logic lab=ib}
N 360 0 367 0 {lab=vss}
N 367 0 367 50 {lab=vss}
N 367 50 360 50 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=MN0
L=4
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
N 400 170 400 150 {lab=ib}
C {lab_pin.sym} 400 150 0 1 {name=l14 sig_type=std_logic lab=ib}
N 400 230 400 250 {lab=vss}
C {lab_pin.sym} 400 250 0 1 {name=l15 sig_type=std_logic lab=vss}
N 360 200 340 200 {lab=ib}
C {lab_pin.sym} 340 200 0 0 {name=l16 sig_type=std_logic lab=ib}
N 400 200 407 200 {lab=vss}
N 407 200 407 250 {lab=vss}
N 407 250 400 250 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MPV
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
model=pfet_01v8
spiceprefix=X
}
N 440 370 440 350 {lab=vdd}
C {lab_pin.sym} 440 350 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 440 430 440 450 {lab=r}
C {lab_pin.sym} 440 450 0 1 {name=l18 sig_type=std_logic lab=r}
N 400 400 380 400 {lab=pb}
C {lab_pin.sym} 380 400 0 0 {name=l19 sig_type=std_logic lab=pb}
N 440 400 447 400 {lab=vdd}
N 447 400 447 350 {lab=vdd}
N 447 350 440 350 {lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 600 0 0 {name=RV L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
N 460 570 460 550 {lab=r}
C {lab_pin.sym} 460 550 0 1 {name=l20 sig_type=std_logic lab=r}
N 460 630 460 650 {lab=vss}
C {lab_pin.sym} 460 650 0 1 {name=l21 sig_type=std_logic lab=vss}
N 440 600 420 600 {lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 800 0 0 {name=MRF
L=0.8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 520 770 520 750 {lab=vdd}
C {lab_pin.sym} 520 750 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 520 830 520 850 {lab=vref}
C {lab_pin.sym} 520 850 0 1 {name=l24 sig_type=std_logic lab=vref}
N 480 800 460 800 {lab=r}
C {lab_pin.sym} 460 800 0 0 {name=l25 sig_type=std_logic lab=r}
N 520 800 550 800 {lab=vss}
C {lab_pin.sym} 550 800 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 1000 0 0 {name=MRS
L=4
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
N 560 970 560 950 {lab=vref}
C {lab_pin.sym} 560 950 0 1 {name=l27 sig_type=std_logic lab=vref}
N 560 1030 560 1050 {lab=vss}
C {lab_pin.sym} 560 1050 0 1 {name=l28 sig_type=std_logic lab=vss}
N 520 1000 500 1000 {lab=ib}
C {lab_pin.sym} 500 1000 0 0 {name=l29 sig_type=std_logic lab=ib}
N 560 1000 567 1000 {lab=vss}
N 567 1000 567 1050 {lab=vss}
N 567 1050 560 1050 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPC
L=4
W=0.42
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
N 620 -230 620 -250 {lab=vdd}
C {lab_pin.sym} 620 -250 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 620 -170 620 -150 {lab=vcp}
C {lab_pin.sym} 620 -150 0 1 {name=l31 sig_type=std_logic lab=vcp}
N 580 -200 560 -200 {lab=vcp}
C {lab_pin.sym} 560 -200 0 0 {name=l32 sig_type=std_logic lab=vcp}
N 620 -200 627 -200 {lab=vdd}
N 627 -200 627 -250 {lab=vdd}
N 627 -250 620 -250 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MNC
L=4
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
N 660 -30 660 -50 {lab=vcp}
C {lab_pin.sym} 660 -50 0 1 {name=l33 sig_type=std_logic lab=vcp}
N 660 30 660 50 {lab=vss}
C {lab_pin.sym} 660 50 0 1 {name=l34 sig_type=std_logic lab=vss}
N 620 0 600 0 {lab=ib}
C {lab_pin.sym} 600 0 0 0 {name=l35 sig_type=std_logic lab=ib}
N 660 0 667 0 {lab=vss}
N 667 0 667 50 {lab=vss}
N 667 50 660 50 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 200 0 0 {name=MTR
L=0.5
W=0.55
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
N 700 170 700 150 {lab=vdd}
C {lab_pin.sym} 700 150 0 1 {name=l36 sig_type=std_logic lab=vdd}
N 700 230 700 250 {lab=vtr}
C {lab_pin.sym} 700 250 0 1 {name=l37 sig_type=std_logic lab=vtr}
N 660 200 640 200 {lab=vtr}
C {lab_pin.sym} 640 200 0 0 {name=l38 sig_type=std_logic lab=vtr}
N 700 200 707 200 {lab=vdd}
N 707 200 707 150 {lab=vdd}
N 707 150 700 150 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MNR
L=4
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
N 740 370 740 350 {lab=vtr}
C {lab_pin.sym} 740 350 0 1 {name=l39 sig_type=std_logic lab=vtr}
N 740 430 740 450 {lab=vss}
C {lab_pin.sym} 740 450 0 1 {name=l40 sig_type=std_logic lab=vss}
N 700 400 680 400 {lab=ib}
C {lab_pin.sym} 680 400 0 0 {name=l41 sig_type=std_logic lab=ib}
N 740 400 747 400 {lab=vss}
N 747 400 747 450 {lab=vss}
N 747 450 740 450 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 600 0 0 {name=MPN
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
model=pfet_01v8
spiceprefix=X
}
N 780 570 780 550 {lab=vdd}
C {lab_pin.sym} 780 550 0 1 {name=l42 sig_type=std_logic lab=vdd}
N 780 630 780 650 {lab=vcn}
C {lab_pin.sym} 780 650 0 1 {name=l43 sig_type=std_logic lab=vcn}
N 740 600 720 600 {lab=pb}
C {lab_pin.sym} 720 600 0 0 {name=l44 sig_type=std_logic lab=pb}
N 780 600 787 600 {lab=vdd}
N 787 600 787 550 {lab=vdd}
N 787 550 780 550 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNN
L=8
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
N 820 770 820 750 {lab=vcn}
C {lab_pin.sym} 820 750 0 1 {name=l45 sig_type=std_logic lab=vcn}
N 820 830 820 850 {lab=vss}
C {lab_pin.sym} 820 850 0 1 {name=l46 sig_type=std_logic lab=vss}
N 780 800 760 800 {lab=vcn}
C {lab_pin.sym} 760 800 0 0 {name=l47 sig_type=std_logic lab=vcn}
N 820 800 827 800 {lab=vss}
N 827 800 827 850 {lab=vss}
N 827 850 820 850 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MS1
L=1
W=16
nf=4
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
C {lab_pin.sym} 920 -250 0 1 {name=l48 sig_type=std_logic lab=vdd}
N 920 -170 920 -150 {lab=vf1}
C {lab_pin.sym} 920 -150 0 1 {name=l49 sig_type=std_logic lab=vf1}
N 880 -200 860 -200 {lab=pb}
C {lab_pin.sym} 860 -200 0 0 {name=l50 sig_type=std_logic lab=pb}
N 920 -200 927 -200 {lab=vdd}
N 927 -200 927 -250 {lab=vdd}
N 927 -250 920 -250 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 0 0 0 {name=MF1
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 960 -30 960 -50 {lab=vf1}
C {lab_pin.sym} 960 -50 0 1 {name=l51 sig_type=std_logic lab=vf1}
N 960 30 960 50 {lab=vss}
C {lab_pin.sym} 960 50 0 1 {name=l52 sig_type=std_logic lab=vss}
N 920 0 900 0 {lab=v1}
C {lab_pin.sym} 900 0 0 0 {name=l53 sig_type=std_logic lab=v1}
N 960 0 967 0 {lab=vf1}
N 967 0 967 -50 {lab=vf1}
N 967 -50 960 -50 {lab=vf1}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 200 0 0 {name=RS1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
N 980 170 980 150 {lab=vf1}
C {lab_pin.sym} 980 150 0 1 {name=l54 sig_type=std_logic lab=vf1}
N 980 230 980 250 {lab=vb1}
C {lab_pin.sym} 980 250 0 1 {name=l55 sig_type=std_logic lab=vb1}
N 960 200 940 200 {lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 400 0 0 {name=MQS1
L=8
W=4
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
N 1040 370 1040 350 {lab=vdd}
C {lab_pin.sym} 1040 350 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 1040 430 1040 450 {lab=x1}
C {lab_pin.sym} 1040 450 0 1 {name=l58 sig_type=std_logic lab=x1}
N 1000 400 980 400 {lab=qr}
C {lab_pin.sym} 980 400 0 0 {name=l59 sig_type=std_logic lab=qr}
N 1040 400 1047 400 {lab=vdd}
N 1047 400 1047 350 {lab=vdd}
N 1047 350 1040 350 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 600 0 0 {name=MQC1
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1080 570 1080 550 {lab=x1}
C {lab_pin.sym} 1080 550 0 1 {name=l60 sig_type=std_logic lab=x1}
N 1080 630 1080 650 {lab=vb1}
C {lab_pin.sym} 1080 650 0 1 {name=l61 sig_type=std_logic lab=vb1}
N 1040 600 1020 600 {lab=vcp}
C {lab_pin.sym} 1020 600 0 0 {name=l62 sig_type=std_logic lab=vcp}
N 1080 600 1110 600 {lab=vdd}
C {lab_pin.sym} 1110 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MKC1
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
model=nfet_01v8
spiceprefix=X
}
N 1120 770 1120 750 {lab=vb1}
C {lab_pin.sym} 1120 750 0 1 {name=l64 sig_type=std_logic lab=vb1}
N 1120 830 1120 850 {lab=k1}
C {lab_pin.sym} 1120 850 0 1 {name=l65 sig_type=std_logic lab=k1}
N 1080 800 1060 800 {lab=vcn}
C {lab_pin.sym} 1060 800 0 0 {name=l66 sig_type=std_logic lab=vcn}
N 1120 800 1150 800 {lab=vss}
C {lab_pin.sym} 1150 800 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1000 0 0 {name=MK1
L=4
W=8
nf=2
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
N 1160 970 1160 950 {lab=k1}
C {lab_pin.sym} 1160 950 0 1 {name=l68 sig_type=std_logic lab=k1}
N 1160 1030 1160 1050 {lab=vss}
C {lab_pin.sym} 1160 1050 0 1 {name=l69 sig_type=std_logic lab=vss}
N 1120 1000 1100 1000 {lab=ib}
C {lab_pin.sym} 1100 1000 0 0 {name=l70 sig_type=std_logic lab=ib}
N 1160 1000 1167 1000 {lab=vss}
N 1167 1000 1167 1050 {lab=vss}
N 1167 1050 1160 1050 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MS2
L=1
W=16
nf=4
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
N 1220 -230 1220 -250 {lab=vdd}
C {lab_pin.sym} 1220 -250 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 1220 -170 1220 -150 {lab=vf2}
C {lab_pin.sym} 1220 -150 0 1 {name=l72 sig_type=std_logic lab=vf2}
N 1180 -200 1160 -200 {lab=pb}
C {lab_pin.sym} 1160 -200 0 0 {name=l73 sig_type=std_logic lab=pb}
N 1220 -200 1227 -200 {lab=vdd}
N 1227 -200 1227 -250 {lab=vdd}
N 1227 -250 1220 -250 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=MF2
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1260 -30 1260 -50 {lab=vf2}
C {lab_pin.sym} 1260 -50 0 1 {name=l74 sig_type=std_logic lab=vf2}
N 1260 30 1260 50 {lab=vss}
C {lab_pin.sym} 1260 50 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1220 0 1200 0 {lab=v2}
C {lab_pin.sym} 1200 0 0 0 {name=l76 sig_type=std_logic lab=v2}
N 1260 0 1267 0 {lab=vf2}
N 1267 0 1267 -50 {lab=vf2}
N 1267 -50 1260 -50 {lab=vf2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 200 0 0 {name=RS2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 170 1280 150 {lab=vf2}
C {lab_pin.sym} 1280 150 0 1 {name=l77 sig_type=std_logic lab=vf2}
N 1280 230 1280 250 {lab=vb2}
C {lab_pin.sym} 1280 250 0 1 {name=l78 sig_type=std_logic lab=vb2}
N 1260 200 1240 200 {lab=vss}
C {lab_pin.sym} 1240 200 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 400 0 0 {name=MQS2
L=8
W=4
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
N 1340 370 1340 350 {lab=vdd}
C {lab_pin.sym} 1340 350 0 1 {name=l80 sig_type=std_logic lab=vdd}
N 1340 430 1340 450 {lab=x2}
C {lab_pin.sym} 1340 450 0 1 {name=l81 sig_type=std_logic lab=x2}
N 1300 400 1280 400 {lab=qr}
C {lab_pin.sym} 1280 400 0 0 {name=l82 sig_type=std_logic lab=qr}
N 1340 400 1347 400 {lab=vdd}
N 1347 400 1347 350 {lab=vdd}
N 1347 350 1340 350 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 600 0 0 {name=MQC2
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1380 570 1380 550 {lab=x2}
C {lab_pin.sym} 1380 550 0 1 {name=l83 sig_type=std_logic lab=x2}
N 1380 630 1380 650 {lab=vb2}
C {lab_pin.sym} 1380 650 0 1 {name=l84 sig_type=std_logic lab=vb2}
N 1340 600 1320 600 {lab=vcp}
C {lab_pin.sym} 1320 600 0 0 {name=l85 sig_type=std_logic lab=vcp}
N 1380 600 1410 600 {lab=vdd}
C {lab_pin.sym} 1410 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MKC2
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
model=nfet_01v8
spiceprefix=X
}
N 1420 770 1420 750 {lab=vb2}
C {lab_pin.sym} 1420 750 0 1 {name=l87 sig_type=std_logic lab=vb2}
N 1420 830 1420 850 {lab=k2}
C {lab_pin.sym} 1420 850 0 1 {name=l88 sig_type=std_logic lab=k2}
N 1380 800 1360 800 {lab=vcn}
C {lab_pin.sym} 1360 800 0 0 {name=l89 sig_type=std_logic lab=vcn}
N 1420 800 1450 800 {lab=vss}
C {lab_pin.sym} 1450 800 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MK2
L=4
W=8
nf=2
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
N 1460 970 1460 950 {lab=k2}
C {lab_pin.sym} 1460 950 0 1 {name=l91 sig_type=std_logic lab=k2}
N 1460 1030 1460 1050 {lab=vss}
C {lab_pin.sym} 1460 1050 0 1 {name=l92 sig_type=std_logic lab=vss}
N 1420 1000 1400 1000 {lab=ib}
C {lab_pin.sym} 1400 1000 0 0 {name=l93 sig_type=std_logic lab=ib}
N 1460 1000 1467 1000 {lab=vss}
N 1467 1000 1467 1050 {lab=vss}
N 1467 1050 1460 1050 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MQP
L=8
W=4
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
N 1520 -230 1520 -250 {lab=vdd}
C {lab_pin.sym} 1520 -250 0 1 {name=l94 sig_type=std_logic lab=vdd}
N 1520 -170 1520 -150 {lab=qr}
C {lab_pin.sym} 1520 -150 0 1 {name=l95 sig_type=std_logic lab=qr}
N 1480 -200 1460 -200 {lab=qr}
C {lab_pin.sym} 1460 -200 0 0 {name=l96 sig_type=std_logic lab=qr}
N 1520 -200 1527 -200 {lab=vdd}
N 1527 -200 1527 -250 {lab=vdd}
N 1527 -250 1520 -250 {lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1540 0 0 0 {name=MQR
L=0.8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 1560 -30 1560 -50 {lab=qr}
C {lab_pin.sym} 1560 -50 0 1 {name=l97 sig_type=std_logic lab=qr}
N 1560 30 1560 50 {lab=cdet}
C {lab_pin.sym} 1560 50 0 1 {name=l98 sig_type=std_logic lab=cdet}
N 1520 0 1500 0 {lab=vref}
C {lab_pin.sym} 1500 0 0 0 {name=l99 sig_type=std_logic lab=vref}
N 1560 0 1590 0 {lab=vss}
C {lab_pin.sym} 1590 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1580 200 0 0 {name=MQ1
L=0.8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 1600 170 1600 150 {lab=vdd}
C {lab_pin.sym} 1600 150 0 1 {name=l101 sig_type=std_logic lab=vdd}
N 1600 230 1600 250 {lab=cdet}
C {lab_pin.sym} 1600 250 0 1 {name=l102 sig_type=std_logic lab=cdet}
N 1560 200 1540 200 {lab=m}
C {lab_pin.sym} 1540 200 0 0 {name=l103 sig_type=std_logic lab=m}
N 1600 200 1630 200 {lab=vss}
C {lab_pin.sym} 1630 200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 400 0 0 {name=MDT
L=4
W=8
nf=2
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
N 1640 370 1640 350 {lab=cdet}
C {lab_pin.sym} 1640 350 0 1 {name=l105 sig_type=std_logic lab=cdet}
N 1640 430 1640 450 {lab=vss}
C {lab_pin.sym} 1640 450 0 1 {name=l106 sig_type=std_logic lab=vss}
N 1600 400 1580 400 {lab=ib}
C {lab_pin.sym} 1580 400 0 0 {name=l107 sig_type=std_logic lab=ib}
N 1640 400 1647 400 {lab=vss}
N 1647 400 1647 450 {lab=vss}
N 1647 450 1640 450 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP1
L=1
W=80
nf=20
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
N 1820 -230 1820 -250 {lab=vdd}
C {lab_pin.sym} 1820 -250 0 1 {name=l108 sig_type=std_logic lab=vdd}
N 1820 -170 1820 -150 {lab=d1}
C {lab_pin.sym} 1820 -150 0 1 {name=l109 sig_type=std_logic lab=d1}
N 1780 -200 1760 -200 {lab=pb}
C {lab_pin.sym} 1760 -200 0 0 {name=l110 sig_type=std_logic lab=pb}
N 1820 -200 1827 -200 {lab=vdd}
N 1827 -200 1827 -250 {lab=vdd}
N 1827 -250 1820 -250 {lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1840 0 0 0 {name=MA1
L=0.8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 1860 -30 1860 -50 {lab=d1}
C {lab_pin.sym} 1860 -50 0 1 {name=l111 sig_type=std_logic lab=d1}
N 1860 30 1860 50 {lab=s1}
C {lab_pin.sym} 1860 50 0 1 {name=l112 sig_type=std_logic lab=s1}
N 1820 0 1800 0 {lab=v1}
C {lab_pin.sym} 1800 0 0 0 {name=l113 sig_type=std_logic lab=v1}
N 1860 0 1890 0 {lab=vss}
C {lab_pin.sym} 1890 0 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1880 200 0 0 {name=MB1
L=0.8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 1900 170 1900 150 {lab=d1}
C {lab_pin.sym} 1900 150 0 1 {name=l115 sig_type=std_logic lab=d1}
N 1900 230 1900 250 {lab=s1}
C {lab_pin.sym} 1900 250 0 1 {name=l116 sig_type=std_logic lab=s1}
N 1860 200 1840 200 {lab=vb1}
C {lab_pin.sym} 1840 200 0 0 {name=l117 sig_type=std_logic lab=vb1}
N 1900 200 1930 200 {lab=vss}
C {lab_pin.sym} 1930 200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 400 0 0 {name=MT1
L=4
W=40
nf=10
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
N 1940 370 1940 350 {lab=s1}
C {lab_pin.sym} 1940 350 0 1 {name=l119 sig_type=std_logic lab=s1}
N 1940 430 1940 450 {lab=vss}
C {lab_pin.sym} 1940 450 0 1 {name=l120 sig_type=std_logic lab=vss}
N 1900 400 1880 400 {lab=ib}
C {lab_pin.sym} 1880 400 0 0 {name=l121 sig_type=std_logic lab=ib}
N 1940 400 1947 400 {lab=vss}
N 1947 400 1947 450 {lab=vss}
N 1947 450 1940 450 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 600 0 0 {name=RDA L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1960 570 1960 550 {lab=s1}
C {lab_pin.sym} 1960 550 0 1 {name=l122 sig_type=std_logic lab=s1}
N 1960 630 1960 650 {lab=m}
C {lab_pin.sym} 1960 650 0 1 {name=l123 sig_type=std_logic lab=m}
N 1940 600 1920 600 {lab=vss}
C {lab_pin.sym} 1920 600 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CDG model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
N 2000 770 2000 750 {lab=s1}
C {lab_pin.sym} 2000 750 0 1 {name=l125 sig_type=std_logic lab=s1}
N 2000 830 2000 850 {lab=s2}
C {lab_pin.sym} 2000 850 0 1 {name=l126 sig_type=std_logic lab=s2}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MP2
L=1
W=80
nf=20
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
N 2120 -230 2120 -250 {lab=vdd}
C {lab_pin.sym} 2120 -250 0 1 {name=l127 sig_type=std_logic lab=vdd}
N 2120 -170 2120 -150 {lab=d2}
C {lab_pin.sym} 2120 -150 0 1 {name=l128 sig_type=std_logic lab=d2}
N 2080 -200 2060 -200 {lab=pb}
C {lab_pin.sym} 2060 -200 0 0 {name=l129 sig_type=std_logic lab=pb}
N 2120 -200 2127 -200 {lab=vdd}
N 2127 -200 2127 -250 {lab=vdd}
N 2127 -250 2120 -250 {lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2140 0 0 0 {name=MA2
L=0.8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 2160 -30 2160 -50 {lab=d2}
C {lab_pin.sym} 2160 -50 0 1 {name=l130 sig_type=std_logic lab=d2}
N 2160 30 2160 50 {lab=s2}
C {lab_pin.sym} 2160 50 0 1 {name=l131 sig_type=std_logic lab=s2}
N 2120 0 2100 0 {lab=v2}
C {lab_pin.sym} 2100 0 0 0 {name=l132 sig_type=std_logic lab=v2}
N 2160 0 2190 0 {lab=vss}
C {lab_pin.sym} 2190 0 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2180 200 0 0 {name=MB2
L=0.8
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
N 2200 170 2200 150 {lab=d2}
C {lab_pin.sym} 2200 150 0 1 {name=l134 sig_type=std_logic lab=d2}
N 2200 230 2200 250 {lab=s2}
C {lab_pin.sym} 2200 250 0 1 {name=l135 sig_type=std_logic lab=s2}
N 2160 200 2140 200 {lab=vb2}
C {lab_pin.sym} 2140 200 0 0 {name=l136 sig_type=std_logic lab=vb2}
N 2200 200 2230 200 {lab=vss}
C {lab_pin.sym} 2230 200 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 400 0 0 {name=MT2
L=4
W=40
nf=10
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
N 2240 370 2240 350 {lab=s2}
C {lab_pin.sym} 2240 350 0 1 {name=l138 sig_type=std_logic lab=s2}
N 2240 430 2240 450 {lab=vss}
C {lab_pin.sym} 2240 450 0 1 {name=l139 sig_type=std_logic lab=vss}
N 2200 400 2180 400 {lab=ib}
C {lab_pin.sym} 2180 400 0 0 {name=l140 sig_type=std_logic lab=ib}
N 2240 400 2247 400 {lab=vss}
N 2247 400 2247 450 {lab=vss}
N 2247 450 2240 450 {lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 600 0 0 {name=RDB L=35 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2260 570 2260 550 {lab=m}
C {lab_pin.sym} 2260 550 0 1 {name=l141 sig_type=std_logic lab=m}
N 2260 630 2260 650 {lab=s2}
C {lab_pin.sym} 2260 650 0 1 {name=l142 sig_type=std_logic lab=s2}
N 2240 600 2220 600 {lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=MC1
L=1
W=20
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
N 2420 -230 2420 -250 {lab=d1}
C {lab_pin.sym} 2420 -250 0 1 {name=l144 sig_type=std_logic lab=d1}
N 2420 -170 2420 -150 {lab=e1}
C {lab_pin.sym} 2420 -150 0 1 {name=l145 sig_type=std_logic lab=e1}
N 2380 -200 2360 -200 {lab=vt}
C {lab_pin.sym} 2360 -200 0 0 {name=l146 sig_type=std_logic lab=vt}
N 2420 -200 2450 -200 {lab=vdd}
C {lab_pin.sym} 2450 -200 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 0 0 0 {name=MD1
L=1
W=20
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
N 2460 -30 2460 -50 {lab=d1}
C {lab_pin.sym} 2460 -50 0 1 {name=l148 sig_type=std_logic lab=d1}
N 2460 30 2460 50 {lab=vss}
C {lab_pin.sym} 2460 50 0 1 {name=l149 sig_type=std_logic lab=vss}
N 2420 0 2400 0 {lab=vtr}
C {lab_pin.sym} 2400 0 0 0 {name=l150 sig_type=std_logic lab=vtr}
N 2460 0 2490 0 {lab=vdd}
C {lab_pin.sym} 2490 0 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 200 0 0 {name=ME1
L=2
W=10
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
N 2500 170 2500 150 {lab=e1}
C {lab_pin.sym} 2500 150 0 1 {name=l152 sig_type=std_logic lab=e1}
N 2500 230 2500 250 {lab=f1}
C {lab_pin.sym} 2500 250 0 1 {name=l153 sig_type=std_logic lab=f1}
N 2460 200 2440 200 {lab=vcp}
C {lab_pin.sym} 2440 200 0 0 {name=l154 sig_type=std_logic lab=vcp}
N 2500 200 2530 200 {lab=vdd}
C {lab_pin.sym} 2530 200 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 400 0 0 {name=MM1C
L=2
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
N 2540 370 2540 350 {lab=f1}
C {lab_pin.sym} 2540 350 0 1 {name=l156 sig_type=std_logic lab=f1}
N 2540 430 2540 450 {lab=g1}
C {lab_pin.sym} 2540 450 0 1 {name=l157 sig_type=std_logic lab=g1}
N 2500 400 2480 400 {lab=vcn}
C {lab_pin.sym} 2480 400 0 0 {name=l158 sig_type=std_logic lab=vcn}
N 2540 400 2570 400 {lab=vss}
C {lab_pin.sym} 2570 400 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 600 0 0 {name=MM1
L=2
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
N 2580 570 2580 550 {lab=g1}
C {lab_pin.sym} 2580 550 0 1 {name=l160 sig_type=std_logic lab=g1}
N 2580 630 2580 650 {lab=vss}
C {lab_pin.sym} 2580 650 0 1 {name=l161 sig_type=std_logic lab=vss}
N 2540 600 2520 600 {lab=f1}
C {lab_pin.sym} 2520 600 0 0 {name=l162 sig_type=std_logic lab=f1}
N 2580 600 2587 600 {lab=vss}
N 2587 600 2587 650 {lab=vss}
N 2587 650 2580 650 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -200 0 0 {name=MC2
L=1
W=20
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
N 2720 -230 2720 -250 {lab=d2}
C {lab_pin.sym} 2720 -250 0 1 {name=l163 sig_type=std_logic lab=d2}
N 2720 -170 2720 -150 {lab=e2}
C {lab_pin.sym} 2720 -150 0 1 {name=l164 sig_type=std_logic lab=e2}
N 2680 -200 2660 -200 {lab=vt}
C {lab_pin.sym} 2660 -200 0 0 {name=l165 sig_type=std_logic lab=vt}
N 2720 -200 2750 -200 {lab=vdd}
C {lab_pin.sym} 2750 -200 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 0 0 0 {name=MD2
L=1
W=20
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
N 2760 -30 2760 -50 {lab=d2}
C {lab_pin.sym} 2760 -50 0 1 {name=l167 sig_type=std_logic lab=d2}
N 2760 30 2760 50 {lab=vss}
C {lab_pin.sym} 2760 50 0 1 {name=l168 sig_type=std_logic lab=vss}
N 2720 0 2700 0 {lab=vtr}
C {lab_pin.sym} 2700 0 0 0 {name=l169 sig_type=std_logic lab=vtr}
N 2760 0 2790 0 {lab=vdd}
C {lab_pin.sym} 2790 0 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 200 0 0 {name=ME2
L=2
W=10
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
N 2800 170 2800 150 {lab=e2}
C {lab_pin.sym} 2800 150 0 1 {name=l171 sig_type=std_logic lab=e2}
N 2800 230 2800 250 {lab=out}
C {lab_pin.sym} 2800 250 0 1 {name=l172 sig_type=std_logic lab=out}
N 2760 200 2740 200 {lab=vcp}
C {lab_pin.sym} 2740 200 0 0 {name=l173 sig_type=std_logic lab=vcp}
N 2800 200 2830 200 {lab=vdd}
C {lab_pin.sym} 2830 200 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2820 400 0 0 {name=MM2C
L=2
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
N 2840 370 2840 350 {lab=out}
C {lab_pin.sym} 2840 350 0 1 {name=l175 sig_type=std_logic lab=out}
N 2840 430 2840 450 {lab=g2}
C {lab_pin.sym} 2840 450 0 1 {name=l176 sig_type=std_logic lab=g2}
N 2800 400 2780 400 {lab=vcn}
C {lab_pin.sym} 2780 400 0 0 {name=l177 sig_type=std_logic lab=vcn}
N 2840 400 2870 400 {lab=vss}
C {lab_pin.sym} 2870 400 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2860 600 0 0 {name=MM2
L=2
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
N 2880 570 2880 550 {lab=g2}
C {lab_pin.sym} 2880 550 0 1 {name=l179 sig_type=std_logic lab=g2}
N 2880 630 2880 650 {lab=vss}
C {lab_pin.sym} 2880 650 0 1 {name=l180 sig_type=std_logic lab=vss}
N 2840 600 2820 600 {lab=f1}
C {lab_pin.sym} 2820 600 0 0 {name=l181 sig_type=std_logic lab=f1}
N 2880 600 2887 600 {lab=vss}
N 2887 600 2887 650 {lab=vss}
N 2887 650 2880 650 {lab=vss}
