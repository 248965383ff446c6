v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fifth-order elliptic gm-C ladder (filter): Vout/Vin = -6 dB in the passband, non-inverting} 0 -560 0 0 0.8 0.8 {layer=4}
T {7 identical OTAs, Iout out of pin out = Gm (v2 - v1); signal ground vref; node n5 = out
OTA1 Gm(in-n1)->n1 (Rs)   OTA2 Gm(n1-n3)->nL2 (L2)   OTA3 Gm(vref-nL2)->n1   OTA4 Gm(nL2-nL4)->n3
OTA5 Gm(n3-out)->nL4 (L4)   OTA6 Gm(nL4-vref)->out   OTA7 Gm(vref-out)->out (RL)
caps: kit cap_mim_m3_1 unit cells W=L=2.68 um (16.0 fF each), MF = units; c1 = bottom plate (m3)
floating C2 (n1-n3), C4 (n3-out): bottom plate on n3, the node with the largest grounded C
CD: the capacitor array's dummy units (filter/caparray.tcl), both plates on vss} 0 -500 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=in}
C {opin.sym} -60 -230 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 -170 0 0 {name=p4 lab=vcn}
C {ipin.sym} 0 -140 0 0 {name=p5 lab=vcp}
C {iopin.sym} -60 -110 0 0 {name=p6 lab=vdd}
C {iopin.sym} -60 -80 0 0 {name=p7 lab=vss}
C {ota/ota.sym} 300 -100 0 0 {name=xOTA1}
N 220 -140 200 -140 {lab=n1}
C {lab_pin.sym} 200 -140 0 0 {name=l8 sig_type=std_logic lab=n1}
N 220 -60 200 -60 {lab=in}
C {lab_pin.sym} 200 -60 0 0 {name=l9 sig_type=std_logic lab=in}
N 220 -40 200 -40 {lab=vref}
C {lab_pin.sym} 200 -40 0 0 {name=l10 sig_type=std_logic lab=vref}
N 280 -180 280 -200 {lab=vcn}
C {lab_pin.sym} 280 -200 0 1 {name=l11 sig_type=std_logic lab=vcn}
N 320 -180 320 -240 {lab=vcp}
C {lab_pin.sym} 320 -240 0 1 {name=l12 sig_type=std_logic lab=vcp}
N 400 -100 420 -100 {lab=n1}
C {lab_pin.sym} 420 -100 0 1 {name=l13 sig_type=std_logic lab=n1}
N 300 -180 300 -220 {lab=vdd}
C {lab_pin.sym} 300 -220 0 1 {name=l14 sig_type=std_logic lab=vdd}
N 300 -20 300 0 {lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {ota/ota.sym} 700 -100 0 0 {name=xOTA2}
N 620 -140 600 -140 {lab=n3}
C {lab_pin.sym} 600 -140 0 0 {name=l16 sig_type=std_logic lab=n3}
N 620 -60 600 -60 {lab=n1}
C {lab_pin.sym} 600 -60 0 0 {name=l17 sig_type=std_logic lab=n1}
N 620 -40 600 -40 {lab=vref}
C {lab_pin.sym} 600 -40 0 0 {name=l18 sig_type=std_logic lab=vref}
N 680 -180 680 -200 {lab=vcn}
C {lab_pin.sym} 680 -200 0 1 {name=l19 sig_type=std_logic lab=vcn}
N 720 -180 720 -240 {lab=vcp}
C {lab_pin.sym} 720 -240 0 1 {name=l20 sig_type=std_logic lab=vcp}
N 800 -100 820 -100 {lab=nL2}
C {lab_pin.sym} 820 -100 0 1 {name=l21 sig_type=std_logic lab=nL2}
N 700 -180 700 -220 {lab=vdd}
C {lab_pin.sym} 700 -220 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 700 -20 700 0 {lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {ota/ota.sym} 1100 -100 0 0 {name=xOTA3}
N 1020 -140 1000 -140 {lab=nL2}
C {lab_pin.sym} 1000 -140 0 0 {name=l24 sig_type=std_logic lab=nL2}
N 1020 -60 1000 -60 {lab=vref}
C {lab_pin.sym} 1000 -60 0 0 {name=l25 sig_type=std_logic lab=vref}
N 1020 -40 1000 -40 {lab=vref}
C {lab_pin.sym} 1000 -40 0 0 {name=l26 sig_type=std_logic lab=vref}
N 1080 -180 1080 -200 {lab=vcn}
C {lab_pin.sym} 1080 -200 0 1 {name=l27 sig_type=std_logic lab=vcn}
N 1120 -180 1120 -240 {lab=vcp}
C {lab_pin.sym} 1120 -240 0 1 {name=l28 sig_type=std_logic lab=vcp}
N 1200 -100 1220 -100 {lab=n1}
C {lab_pin.sym} 1220 -100 0 1 {name=l29 sig_type=std_logic lab=n1}
N 1100 -180 1100 -220 {lab=vdd}
C {lab_pin.sym} 1100 -220 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 1100 -20 1100 0 {lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {ota/ota.sym} 1500 -100 0 0 {name=xOTA4}
N 1420 -140 1400 -140 {lab=nL4}
C {lab_pin.sym} 1400 -140 0 0 {name=l32 sig_type=std_logic lab=nL4}
N 1420 -60 1400 -60 {lab=nL2}
C {lab_pin.sym} 1400 -60 0 0 {name=l33 sig_type=std_logic lab=nL2}
N 1420 -40 1400 -40 {lab=vref}
C {lab_pin.sym} 1400 -40 0 0 {name=l34 sig_type=std_logic lab=vref}
N 1480 -180 1480 -200 {lab=vcn}
C {lab_pin.sym} 1480 -200 0 1 {name=l35 sig_type=std_logic lab=vcn}
N 1520 -180 1520 -240 {lab=vcp}
C {lab_pin.sym} 1520 -240 0 1 {name=l36 sig_type=std_logic lab=vcp}
N 1600 -100 1620 -100 {lab=n3}
C {lab_pin.sym} 1620 -100 0 1 {name=l37 sig_type=std_logic lab=n3}
N 1500 -180 1500 -220 {lab=vdd}
C {lab_pin.sym} 1500 -220 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 1500 -20 1500 0 {lab=vss}
C {lab_pin.sym} 1500 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {ota/ota.sym} 1900 -100 0 0 {name=xOTA5}
N 1820 -140 1800 -140 {lab=out}
C {lab_pin.sym} 1800 -140 0 0 {name=l40 sig_type=std_logic lab=out}
N 1820 -60 1800 -60 {lab=n3}
C {lab_pin.sym} 1800 -60 0 0 {name=l41 sig_type=std_logic lab=n3}
N 1820 -40 1800 -40 {lab=vref}
C {lab_pin.sym} 1800 -40 0 0 {name=l42 sig_type=std_logic lab=vref}
N 1880 -180 1880 -200 {lab=vcn}
C {lab_pin.sym} 1880 -200 0 1 {name=l43 sig_type=std_logic lab=vcn}
N 1920 -180 1920 -240 {lab=vcp}
C {lab_pin.sym} 1920 -240 0 1 {name=l44 sig_type=std_logic lab=vcp}
N 2000 -100 2020 -100 {lab=nL4}
C {lab_pin.sym} 2020 -100 0 1 {name=l45 sig_type=std_logic lab=nL4}
N 1900 -180 1900 -220 {lab=vdd}
C {lab_pin.sym} 1900 -220 0 1 {name=l46 sig_type=std_logic lab=vdd}
N 1900 -20 1900 0 {lab=vss}
C {lab_pin.sym} 1900 0 0 1 {name=l47 sig_type=std_logic lab=vss}
C {ota/ota.sym} 2300 -100 0 0 {name=xOTA6}
N 2220 -140 2200 -140 {lab=vref}
C {lab_pin.sym} 2200 -140 0 0 {name=l48 sig_type=std_logic lab=vref}
N 2220 -60 2200 -60 {lab=nL4}
C {lab_pin.sym} 2200 -60 0 0 {name=l49 sig_type=std_logic lab=nL4}
N 2220 -40 2200 -40 {lab=vref}
C {lab_pin.sym} 2200 -40 0 0 {name=l50 sig_type=std_logic lab=vref}
N 2280 -180 2280 -200 {lab=vcn}
C {lab_pin.sym} 2280 -200 0 1 {name=l51 sig_type=std_logic lab=vcn}
N 2320 -180 2320 -240 {lab=vcp}
C {lab_pin.sym} 2320 -240 0 1 {name=l52 sig_type=std_logic lab=vcp}
N 2400 -100 2420 -100 {lab=out}
C {lab_pin.sym} 2420 -100 0 1 {name=l53 sig_type=std_logic lab=out}
N 2300 -180 2300 -220 {lab=vdd}
C {lab_pin.sym} 2300 -220 0 1 {name=l54 sig_type=std_logic lab=vdd}
N 2300 -20 2300 0 {lab=vss}
C {lab_pin.sym} 2300 0 0 1 {name=l55 sig_type=std_logic lab=vss}
C {ota/ota.sym} 2700 -100 0 0 {name=xOTA7}
N 2620 -140 2600 -140 {lab=out}
C {lab_pin.sym} 2600 -140 0 0 {name=l56 sig_type=std_logic lab=out}
N 2620 -60 2600 -60 {lab=vref}
C {lab_pin.sym} 2600 -60 0 0 {name=l57 sig_type=std_logic lab=vref}
N 2620 -40 2600 -40 {lab=vref}
C {lab_pin.sym} 2600 -40 0 0 {name=l58 sig_type=std_logic lab=vref}
N 2680 -180 2680 -200 {lab=vcn}
C {lab_pin.sym} 2680 -200 0 1 {name=l59 sig_type=std_logic lab=vcn}
N 2720 -180 2720 -240 {lab=vcp}
C {lab_pin.sym} 2720 -240 0 1 {name=l60 sig_type=std_logic lab=vcp}
N 2800 -100 2820 -100 {lab=out}
C {lab_pin.sym} 2820 -100 0 1 {name=l61 sig_type=std_logic lab=out}
N 2700 -180 2700 -220 {lab=vdd}
C {lab_pin.sym} 2700 -220 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 2700 -20 2700 0 {lab=vss}
C {lab_pin.sym} 2700 0 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C1 model=cap_mim_m3_1 W=2.68 L=2.68 MF=28 spiceprefix=X}
N 300 270 300 250 {lab=n1}
C {lab_pin.sym} 300 250 0 1 {name=l64 sig_type=std_logic lab=n1}
N 300 330 300 350 {lab=vss}
C {lab_pin.sym} 300 350 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C2 model=cap_mim_m3_1 W=2.68 L=2.68 MF=22 spiceprefix=X}
N 600 270 600 250 {lab=n1}
C {lab_pin.sym} 600 250 0 1 {name=l66 sig_type=std_logic lab=n1}
N 600 330 600 350 {lab=n3}
C {lab_pin.sym} 600 350 0 1 {name=l67 sig_type=std_logic lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C3 model=cap_mim_m3_1 W=2.68 L=2.68 MF=78 spiceprefix=X}
N 900 270 900 250 {lab=n3}
C {lab_pin.sym} 900 250 0 1 {name=l68 sig_type=std_logic lab=n3}
N 900 330 900 350 {lab=vss}
C {lab_pin.sym} 900 350 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C4 model=cap_mim_m3_1 W=2.68 L=2.68 MF=8 spiceprefix=X}
N 1200 270 1200 250 {lab=out}
C {lab_pin.sym} 1200 250 0 1 {name=l70 sig_type=std_logic lab=out}
N 1200 330 1200 350 {lab=n3}
C {lab_pin.sym} 1200 350 0 1 {name=l71 sig_type=std_logic lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C5 model=cap_mim_m3_1 W=2.68 L=2.68 MF=40 spiceprefix=X}
N 1500 270 1500 250 {lab=out}
C {lab_pin.sym} 1500 250 0 1 {name=l72 sig_type=std_logic lab=out}
N 1500 330 1500 350 {lab=vss}
C {lab_pin.sym} 1500 350 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CL2 model=cap_mim_m3_1 W=2.68 L=2.68 MF=40 spiceprefix=X}
N 1800 270 1800 250 {lab=nL2}
C {lab_pin.sym} 1800 250 0 1 {name=l74 sig_type=std_logic lab=nL2}
N 1800 330 1800 350 {lab=vss}
C {lab_pin.sym} 1800 350 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CL4 model=cap_mim_m3_1 W=2.68 L=2.68 MF=54 spiceprefix=X}
N 2100 270 2100 250 {lab=nL4}
C {lab_pin.sym} 2100 250 0 1 {name=l76 sig_type=std_logic lab=nL4}
N 2100 330 2100 350 {lab=vss}
C {lab_pin.sym} 2100 350 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CD model=cap_mim_m3_1 W=2.68 L=2.68 MF=72 spiceprefix=X}
N 2400 270 2400 250 {lab=vss}
C {lab_pin.sym} 2400 250 0 1 {name=l78 sig_type=std_logic lab=vss}
N 2400 330 2400 350 {lab=vss}
C {lab_pin.sym} 2400 350 0 1 {name=l79 sig_type=std_logic lab=vss}
