v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter capacitor array (caparray): cap_mim_m3_1 units, common-centroid, dummy ring} 0 -560 0 0 0.8 0.8 {layer=4}
T {unit W=L=2.68 um (16.0 fF); MF = unit count (run/filter/hand/hand.res); c0 = top plate, c1 = bottom plate (m3)
dummies: 72 units, both plates on vss (ring and spare sites); layout filter/caparray.mag from filter/caparray.tcl} 0 -500 0 0 0.35 0.35 {layer=8}
C {iopin.sym} -60 -260 0 0 {name=p1 lab=n1}
C {iopin.sym} -60 -230 0 0 {name=p2 lab=n3}
C {iopin.sym} -60 -200 0 0 {name=p3 lab=out}
C {iopin.sym} -60 -170 0 0 {name=p4 lab=nL2}
C {iopin.sym} -60 -140 0 0 {name=p5 lab=nL4}
C {iopin.sym} -60 -110 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.68 L=2.68 MF=28 spiceprefix=X}
N 300 -30 300 -50 {lab=n1}
C {lab_pin.sym} 300 -50 0 1 {name=l7 sig_type=std_logic lab=n1}
N 300 30 300 50 {lab=vss}
C {lab_pin.sym} 300 50 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.68 L=2.68 MF=22 spiceprefix=X}
N 500 -30 500 -50 {lab=n1}
C {lab_pin.sym} 500 -50 0 1 {name=l9 sig_type=std_logic lab=n1}
N 500 30 500 50 {lab=n3}
C {lab_pin.sym} 500 50 0 1 {name=l10 sig_type=std_logic lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C3 model=cap_mim_m3_1 W=2.68 L=2.68 MF=78 spiceprefix=X}
N 700 -30 700 -50 {lab=n3}
C {lab_pin.sym} 700 -50 0 1 {name=l11 sig_type=std_logic lab=n3}
N 700 30 700 50 {lab=vss}
C {lab_pin.sym} 700 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C4 model=cap_mim_m3_1 W=2.68 L=2.68 MF=8 spiceprefix=X}
N 900 -30 900 -50 {lab=out}
C {lab_pin.sym} 900 -50 0 1 {name=l13 sig_type=std_logic lab=out}
N 900 30 900 50 {lab=n3}
C {lab_pin.sym} 900 50 0 1 {name=l14 sig_type=std_logic lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C5 model=cap_mim_m3_1 W=2.68 L=2.68 MF=40 spiceprefix=X}
N 1100 -30 1100 -50 {lab=out}
C {lab_pin.sym} 1100 -50 0 1 {name=l15 sig_type=std_logic lab=out}
N 1100 30 1100 50 {lab=vss}
C {lab_pin.sym} 1100 50 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CL2 model=cap_mim_m3_1 W=2.68 L=2.68 MF=40 spiceprefix=X}
N 1300 -30 1300 -50 {lab=nL2}
C {lab_pin.sym} 1300 -50 0 1 {name=l17 sig_type=std_logic lab=nL2}
N 1300 30 1300 50 {lab=vss}
C {lab_pin.sym} 1300 50 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CL4 model=cap_mim_m3_1 W=2.68 L=2.68 MF=54 spiceprefix=X}
N 1500 -30 1500 -50 {lab=nL4}
C {lab_pin.sym} 1500 -50 0 1 {name=l19 sig_type=std_logic lab=nL4}
N 1500 30 1500 50 {lab=vss}
C {lab_pin.sym} 1500 50 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CD model=cap_mim_m3_1 W=2.68 L=2.68 MF=72 spiceprefix=X}
N 1700 -30 1700 -50 {lab=vss}
C {lab_pin.sym} 1700 -50 0 1 {name=l21 sig_type=std_logic lab=vss}
N 1700 30 1700 50 {lab=vss}
C {lab_pin.sym} 1700 50 0 1 {name=l22 sig_type=std_logic lab=vss}
