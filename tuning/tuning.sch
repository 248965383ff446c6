v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gm tuning (tuning): clock generator, N loop (Vcn), P loop (Vcp)} 0 -600 0 0 0.8 0.8 {layer=4}
T {tile pins: clk (fclk square wave, 10 MHz for Gm = 10 uA/V), vref (0.9 V), vbn = vref + 0.4 V, vbp = vref - 0.4 V,
ibias (1 uA sunk into the bias diode MB: nb for both integrating amplifiers), vdd, vss; outputs vcn, vcp to the filter OTAs.
Each loop's replica takes the other loop's output as its second control voltage.} 0 -540 0 0 0.35 0.35 {layer=8}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -350 0 0 {name=p2 lab=vref}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=vbn}
C {ipin.sym} 0 -290 0 0 {name=p4 lab=vbp}
C {ipin.sym} 0 -260 0 0 {name=p5 lab=ibias}
C {opin.sym} -60 -230 0 0 {name=p6 lab=vcn}
C {opin.sym} -60 -200 0 0 {name=p7 lab=vcp}
C {iopin.sym} -60 -170 0 0 {name=p8 lab=vdd}
C {iopin.sym} -60 -140 0 0 {name=p9 lab=vss}
C {tuning/clkgen.sym} 360 -100 0 0 {name=xclk}
N 260 -160 240 -160 {lab=clk}
C {lab_pin.sym} 240 -160 0 0 {name=l10 sig_type=std_logic lab=clk}
N 460 -160 480 -160 {lab=ph1}
C {lab_pin.sym} 480 -160 0 1 {name=l11 sig_type=std_logic lab=ph1}
N 460 -120 480 -120 {lab=ph1b}
C {lab_pin.sym} 480 -120 0 1 {name=l12 sig_type=std_logic lab=ph1b}
N 460 -80 480 -80 {lab=ph2}
C {lab_pin.sym} 480 -80 0 1 {name=l13 sig_type=std_logic lab=ph2}
N 460 -40 480 -40 {lab=ph2b}
C {lab_pin.sym} 480 -40 0 1 {name=l14 sig_type=std_logic lab=ph2b}
N 360 -210 360 -230 {lab=vdd}
C {lab_pin.sym} 360 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 360 10 360 30 {lab=vss}
C {lab_pin.sym} 360 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {tuning/nbias.sym} 360 260 0 0 {name=xb}
N 290 260 270 260 {lab=ibias}
C {lab_pin.sym} 270 260 0 0 {name=l17 sig_type=std_logic lab=ibias}
N 360 310 380 310 {lab=vss}
C {lab_pin.sym} 380 310 0 1 {name=l18 sig_type=std_logic lab=vss}
C {tuning/ntune.sym} 800 -200 0 0 {name=xn}
N 680 -320 660 -320 {lab=ph1}
C {lab_pin.sym} 660 -320 0 0 {name=l19 sig_type=std_logic lab=ph1}
N 680 -280 660 -280 {lab=ph1b}
C {lab_pin.sym} 660 -280 0 0 {name=l20 sig_type=std_logic lab=ph1b}
N 680 -240 660 -240 {lab=ph2}
C {lab_pin.sym} 660 -240 0 0 {name=l21 sig_type=std_logic lab=ph2}
N 680 -200 660 -200 {lab=ph2b}
C {lab_pin.sym} 660 -200 0 0 {name=l22 sig_type=std_logic lab=ph2b}
N 680 -160 660 -160 {lab=vref}
C {lab_pin.sym} 660 -160 0 0 {name=l23 sig_type=std_logic lab=vref}
N 680 -120 660 -120 {lab=vbn}
C {lab_pin.sym} 660 -120 0 0 {name=l24 sig_type=std_logic lab=vbn}
N 680 -80 660 -80 {lab=ibias}
C {lab_pin.sym} 660 -80 0 0 {name=l25 sig_type=std_logic lab=ibias}
N 920 -320 940 -320 {lab=vcp}
C {lab_pin.sym} 940 -320 0 1 {name=l26 sig_type=std_logic lab=vcp}
N 920 -280 940 -280 {lab=vcn}
C {lab_pin.sym} 940 -280 0 1 {name=l27 sig_type=std_logic lab=vcn}
N 800 -370 800 -390 {lab=vdd}
C {lab_pin.sym} 800 -390 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 800 -30 800 -10 {lab=vss}
C {lab_pin.sym} 800 -10 0 1 {name=l29 sig_type=std_logic lab=vss}
C {tuning/ptune.sym} 800 260 0 0 {name=xp}
N 680 140 660 140 {lab=ph1}
C {lab_pin.sym} 660 140 0 0 {name=l30 sig_type=std_logic lab=ph1}
N 680 180 660 180 {lab=ph1b}
C {lab_pin.sym} 660 180 0 0 {name=l31 sig_type=std_logic lab=ph1b}
N 680 220 660 220 {lab=ph2}
C {lab_pin.sym} 660 220 0 0 {name=l32 sig_type=std_logic lab=ph2}
N 680 260 660 260 {lab=ph2b}
C {lab_pin.sym} 660 260 0 0 {name=l33 sig_type=std_logic lab=ph2b}
N 680 300 660 300 {lab=vref}
C {lab_pin.sym} 660 300 0 0 {name=l34 sig_type=std_logic lab=vref}
N 680 340 660 340 {lab=vbp}
C {lab_pin.sym} 660 340 0 0 {name=l35 sig_type=std_logic lab=vbp}
N 680 380 660 380 {lab=ibias}
C {lab_pin.sym} 660 380 0 0 {name=l36 sig_type=std_logic lab=ibias}
N 920 140 940 140 {lab=vcn}
C {lab_pin.sym} 940 140 0 1 {name=l37 sig_type=std_logic lab=vcn}
N 920 180 940 180 {lab=vcp}
C {lab_pin.sym} 940 180 0 1 {name=l38 sig_type=std_logic lab=vcp}
N 800 90 800 70 {lab=vdd}
C {lab_pin.sym} 800 70 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 800 430 800 450 {lab=vss}
C {lab_pin.sym} 800 450 0 1 {name=l40 sig_type=std_logic lab=vss}
