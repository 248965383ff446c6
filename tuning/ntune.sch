v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N-type SC tuning loop (ntune), thesis fig. 3.7: sets Vcn so that GmN = fclk Csc} 0 -700 0 0 0.8 0.8 {layer=4}
T {replica OTA v1 = vref, v2 = vb = vref + 0.4 V: only the N-OTA of the v2 half conducts and sources GmN Vb into x;
Csc (1 pF) removes Csc Vb from x each period (ph1: vb | vref, ph2: vref | x) = fclk Csc Vb.
Integrator: Cint 20 pF from vi to x, Cv 10 pF vi to vss; GmN too small -> vi rises -> Vcn rises. RC hold (Rh ~95 k, Ch 5 pF) -> vcn.
The replica's Vcp is the P loop's output: its P-OTAs are off here (v2 above vref, v1 at vref), and with the tile's
own Vcp the replica sits at the filter's bias; no extra pin, and the two loops barely interact.} 0 -640 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=ph1}
C {ipin.sym} 0 -390 0 0 {name=p2 lab=ph1b}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=ph2}
C {ipin.sym} 0 -330 0 0 {name=p4 lab=ph2b}
C {ipin.sym} 0 -300 0 0 {name=p5 lab=vref}
C {ipin.sym} 0 -270 0 0 {name=p6 lab=vb}
C {ipin.sym} 0 -240 0 0 {name=p7 lab=nb}
C {ipin.sym} 0 -210 0 0 {name=p8 lab=vcp}
C {opin.sym} -60 -180 0 0 {name=p9 lab=vcn}
C {iopin.sym} -60 -150 0 0 {name=p10 lab=vdd}
C {iopin.sym} -60 -120 0 0 {name=p11 lab=vss}
C {ota/ota.sym} 360 -180 0 0 {name=xrep}
N 280 -220 260 -220 {lab=vref}
C {lab_pin.sym} 260 -220 0 0 {name=l12 sig_type=std_logic lab=vref}
N 280 -140 260 -140 {lab=vb}
C {lab_pin.sym} 260 -140 0 0 {name=l13 sig_type=std_logic lab=vb}
N 280 -120 260 -120 {lab=vref}
C {lab_pin.sym} 260 -120 0 0 {name=l14 sig_type=std_logic lab=vref}
N 340 -260 340 -280 {lab=vcn}
C {lab_pin.sym} 340 -280 0 1 {name=l15 sig_type=std_logic lab=vcn}
N 380 -260 380 -280 {lab=vcp}
C {lab_pin.sym} 380 -280 0 1 {name=l16 sig_type=std_logic lab=vcp}
N 460 -180 480 -180 {lab=x}
C {lab_pin.sym} 480 -180 0 1 {name=l17 sig_type=std_logic lab=x}
N 360 -260 360 -280 {lab=vdd}
C {lab_pin.sym} 360 -280 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 360 -100 360 -80 {lab=vss}
C {lab_pin.sym} 360 -80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {tuning/tgate.sym} 360 140 0 0 {name=xs1}
N 280 140 260 140 {lab=vb}
C {lab_pin.sym} 260 140 0 0 {name=l20 sig_type=std_logic lab=vb}
N 440 140 460 140 {lab=cl}
C {lab_pin.sym} 460 140 0 1 {name=l21 sig_type=std_logic lab=cl}
N 330 90 330 70 {lab=ph1}
C {lab_pin.sym} 330 70 0 1 {name=l22 sig_type=std_logic lab=ph1}
N 360 90 360 70 {lab=ph1b}
C {lab_pin.sym} 360 70 0 1 {name=l23 sig_type=std_logic lab=ph1b}
N 390 90 390 70 {lab=vdd}
C {lab_pin.sym} 390 70 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 360 190 360 210 {lab=vss}
C {lab_pin.sym} 360 210 0 1 {name=l25 sig_type=std_logic lab=vss}
C {tuning/tgate.sym} 360 360 0 0 {name=xs2}
N 280 360 260 360 {lab=vref}
C {lab_pin.sym} 260 360 0 0 {name=l26 sig_type=std_logic lab=vref}
N 440 360 460 360 {lab=cl}
C {lab_pin.sym} 460 360 0 1 {name=l27 sig_type=std_logic lab=cl}
N 330 310 330 290 {lab=ph2}
C {lab_pin.sym} 330 290 0 1 {name=l28 sig_type=std_logic lab=ph2}
N 360 310 360 290 {lab=ph2b}
C {lab_pin.sym} 360 290 0 1 {name=l29 sig_type=std_logic lab=ph2b}
N 390 310 390 290 {lab=vdd}
C {lab_pin.sym} 390 290 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 360 410 360 430 {lab=vss}
C {lab_pin.sym} 360 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 240 0 0 {name=Csc model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
N 620 210 620 190 {lab=cl}
C {lab_pin.sym} 620 190 0 1 {name=l32 sig_type=std_logic lab=cl}
N 620 270 620 290 {lab=cr}
C {lab_pin.sym} 620 290 0 1 {name=l33 sig_type=std_logic lab=cr}
C {tuning/tgate.sym} 880 140 0 0 {name=xs3}
N 800 140 780 140 {lab=cr}
C {lab_pin.sym} 780 140 0 0 {name=l34 sig_type=std_logic lab=cr}
N 960 140 980 140 {lab=vref}
C {lab_pin.sym} 980 140 0 1 {name=l35 sig_type=std_logic lab=vref}
N 850 90 850 70 {lab=ph1}
C {lab_pin.sym} 850 70 0 1 {name=l36 sig_type=std_logic lab=ph1}
N 880 90 880 70 {lab=ph1b}
C {lab_pin.sym} 880 70 0 1 {name=l37 sig_type=std_logic lab=ph1b}
N 910 90 910 70 {lab=vdd}
C {lab_pin.sym} 910 70 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 880 190 880 210 {lab=vss}
C {lab_pin.sym} 880 210 0 1 {name=l39 sig_type=std_logic lab=vss}
C {tuning/tgate.sym} 880 360 0 0 {name=xs4}
N 800 360 780 360 {lab=cr}
C {lab_pin.sym} 780 360 0 0 {name=l40 sig_type=std_logic lab=cr}
N 960 360 980 360 {lab=x}
C {lab_pin.sym} 980 360 0 1 {name=l41 sig_type=std_logic lab=x}
N 850 310 850 290 {lab=ph2}
C {lab_pin.sym} 850 290 0 1 {name=l42 sig_type=std_logic lab=ph2}
N 880 310 880 290 {lab=ph2b}
C {lab_pin.sym} 880 290 0 1 {name=l43 sig_type=std_logic lab=ph2b}
N 910 310 910 290 {lab=vdd}
C {lab_pin.sym} 910 290 0 1 {name=l44 sig_type=std_logic lab=vdd}
N 880 410 880 430 {lab=vss}
C {lab_pin.sym} 880 430 0 1 {name=l45 sig_type=std_logic lab=vss}
C {tuning/opamp.sym} 1200 -180 0 0 {name=xop}
N 1110 -200 1090 -200 {lab=x}
C {lab_pin.sym} 1090 -200 0 0 {name=l46 sig_type=std_logic lab=x}
N 1110 -160 1090 -160 {lab=vref}
C {lab_pin.sym} 1090 -160 0 0 {name=l47 sig_type=std_logic lab=vref}
N 1290 -200 1310 -200 {lab=vi}
C {lab_pin.sym} 1310 -200 0 1 {name=l48 sig_type=std_logic lab=vi}
N 1180 -110 1180 -90 {lab=nb}
C {lab_pin.sym} 1180 -90 0 1 {name=l49 sig_type=std_logic lab=nb}
N 1200 -250 1200 -270 {lab=vdd}
C {lab_pin.sym} 1200 -270 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 1220 -110 1220 -90 {lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 60 0 0 {name=Cint model=cap_mim_m3_1 W=22.2 L=22.2 MF=20 spiceprefix=X}
N 1200 30 1200 10 {lab=vi}
C {lab_pin.sym} 1200 10 0 1 {name=l52 sig_type=std_logic lab=vi}
N 1200 90 1200 110 {lab=x}
C {lab_pin.sym} 1200 110 0 1 {name=l53 sig_type=std_logic lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 60 0 0 {name=Cv model=cap_mim_m3_1 W=22.2 L=22.2 MF=10 spiceprefix=X}
N 1320 30 1320 10 {lab=vi}
C {lab_pin.sym} 1320 10 0 1 {name=l54 sig_type=std_logic lab=vi}
N 1320 90 1320 110 {lab=vss}
C {lab_pin.sym} 1320 110 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 -180 0 0 {name=Rh L=93 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1460 -210 1460 -230 {lab=vi}
C {lab_pin.sym} 1460 -230 0 1 {name=l56 sig_type=std_logic lab=vi}
N 1460 -150 1460 -130 {lab=vcn}
C {lab_pin.sym} 1460 -130 0 1 {name=l57 sig_type=std_logic lab=vcn}
N 1440 -180 1420 -180 {lab=vss}
C {lab_pin.sym} 1420 -180 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 60 0 0 {name=Ch model=cap_mim_m3_1 W=22.2 L=22.2 MF=5 spiceprefix=X}
N 1460 30 1460 10 {lab=vcn}
C {lab_pin.sym} 1460 10 0 1 {name=l59 sig_type=std_logic lab=vcn}
N 1460 90 1460 110 {lab=vss}
C {lab_pin.sym} 1460 110 0 1 {name=l60 sig_type=std_logic lab=vss}
