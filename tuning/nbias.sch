v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias diode (nbias)} 0 -300 0 0 0.8 0.8 {layer=4}
T {the tile's ibias (1 uA) sunk into MB sets nb, the bias of both integrating amplifiers} 0 -240 0 0 0.35 0.35 {layer=8}
C {iopin.sym} -60 -200 0 0 {name=p1 lab=ibias}
C {iopin.sym} -60 -170 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 60 0 0 {name=MB
L=2
W=1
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
N 380 30 380 10 {lab=ibias}
C {lab_pin.sym} 380 10 0 1 {name=l3 sig_type=std_logic lab=ibias}
N 380 90 380 110 {lab=vss}
C {lab_pin.sym} 380 110 0 1 {name=l4 sig_type=std_logic lab=vss}
N 340 60 320 60 {lab=ibias}
C {lab_pin.sym} 320 60 0 0 {name=l5 sig_type=std_logic lab=ibias}
N 380 60 387 60 {lab=vss}
N 387 60 387 110 {lab=vss}
N 387 110 380 110 {lab=vss}
