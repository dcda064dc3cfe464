v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=code0}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=code1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=code2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=code3}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=code4}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=code5}
C {opin.sym} -400 -160 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -130 0 0 {name=p10 lab=outn}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mib0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum inverter} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mia0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 -270 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum inverter} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mjb0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l9 sig_type=std_logic lab=codet0}
C {lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 220 -430 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {second stage, true phase} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=Mja0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 sig_type=std_logic lab=codet0}
C {lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 220 -270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {second stage, true phase} 260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Msp0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=codet0}
C {lab_pin.sym} 20 -70 0 0 {name=l19 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {steers the bit to outp} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Msn0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 -100 0 0 {name=l22 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 220 -70 0 0 {name=l23 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {steers the bit to outn} 260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=Mu0 W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l25 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 80 100 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 130 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {1 unit of 0.31 uA (W/L 1/40 of the nbias unit)} 160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Mib1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l29 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 580 -400 0 0 {name=l30 sig_type=std_logic lab=code1}
C {lab_pin.sym} 620 -430 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {minimum inverter} 660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Mia1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l33 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 580 -300 0 0 {name=l34 sig_type=std_logic lab=code1}
C {lab_pin.sym} 620 -270 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {minimum inverter} 660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=Mjb1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l37 sig_type=std_logic lab=codet1}
C {lab_pin.sym} 780 -400 0 0 {name=l38 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 820 -430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {second stage, true phase} 860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mja1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l41 sig_type=std_logic lab=codet1}
C {lab_pin.sym} 780 -300 0 0 {name=l42 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 820 -270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {second stage, true phase} 860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Msp1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 -100 0 0 {name=l46 sig_type=std_logic lab=codet1}
C {lab_pin.sym} 620 -70 0 0 {name=l47 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 620 -100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {steers the bit to outp} 660 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Msn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 -100 0 0 {name=l50 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 820 -70 0 0 {name=l51 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 820 -100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {steers the bit to outn} 860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=Mu1 W=0.5 L=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l53 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 680 100 0 0 {name=l54 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 720 130 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 units of 0.31 uA (W/L 1/40 of the nbias unit)} 760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mib2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l57 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1180 -400 0 0 {name=l58 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1220 -430 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {minimum inverter} 1260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=Mia2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l61 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1180 -300 0 0 {name=l62 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1220 -270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {minimum inverter} 1260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=Mjb2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l65 sig_type=std_logic lab=codet2}
C {lab_pin.sym} 1380 -400 0 0 {name=l66 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1420 -430 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {second stage, true phase} 1460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Mja2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l69 sig_type=std_logic lab=codet2}
C {lab_pin.sym} 1380 -300 0 0 {name=l70 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1420 -270 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {second stage, true phase} 1460 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=Msp2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -100 0 0 {name=l74 sig_type=std_logic lab=codet2}
C {lab_pin.sym} 1220 -70 0 0 {name=l75 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1220 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {steers the bit to outp} 1260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=Msn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 -100 0 0 {name=l78 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1420 -70 0 0 {name=l79 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1420 -100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {steers the bit to outn} 1460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=Mu2 W=0.5 L=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l81 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1280 100 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l84 sig_type=std_logic lab=vss}
T {4 units of 0.31 uA (W/L 1/40 of the nbias unit)} 1360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mib3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l85 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1780 -400 0 0 {name=l86 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 -430 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -400 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {minimum inverter} 1860 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=Mia3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l89 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1780 -300 0 0 {name=l90 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 -270 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -300 0 0 {name=l92 sig_type=std_logic lab=vss}
T {minimum inverter} 1860 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=Mjb3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l93 sig_type=std_logic lab=codet3}
C {lab_pin.sym} 1980 -400 0 0 {name=l94 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 2020 -430 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -400 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {second stage, true phase} 2060 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=Mja3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l97 sig_type=std_logic lab=codet3}
C {lab_pin.sym} 1980 -300 0 0 {name=l98 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 2020 -270 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -300 0 0 {name=l100 sig_type=std_logic lab=vss}
T {second stage, true phase} 2060 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=Msp3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l101 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 -100 0 0 {name=l102 sig_type=std_logic lab=codet3}
C {lab_pin.sym} 1820 -70 0 0 {name=l103 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1820 -100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {steers the bit to outp} 1860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=Msn3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -100 0 0 {name=l106 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 2020 -70 0 0 {name=l107 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2020 -100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {steers the bit to outn} 2060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=Mu3 W=0.5 L=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l109 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1880 100 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1920 130 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 100 0 0 {name=l112 sig_type=std_logic lab=vss}
T {8 units of 0.31 uA (W/L 1/40 of the nbias unit)} 1960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=Mib4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l113 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 2380 -400 0 0 {name=l114 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2420 -430 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -400 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {minimum inverter} 2460 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=Mia4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l117 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 2380 -300 0 0 {name=l118 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2420 -270 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -300 0 0 {name=l120 sig_type=std_logic lab=vss}
T {minimum inverter} 2460 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=Mjb4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 0 {name=l121 sig_type=std_logic lab=codet4}
C {lab_pin.sym} 2580 -400 0 0 {name=l122 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 2620 -430 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -400 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {second stage, true phase} 2660 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=Mja4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l125 sig_type=std_logic lab=codet4}
C {lab_pin.sym} 2580 -300 0 0 {name=l126 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 2620 -270 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 -300 0 0 {name=l128 sig_type=std_logic lab=vss}
T {second stage, true phase} 2660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=Msp4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2380 -100 0 0 {name=l130 sig_type=std_logic lab=codet4}
C {lab_pin.sym} 2420 -70 0 0 {name=l131 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 2420 -100 0 0 {name=l132 sig_type=std_logic lab=vss}
T {steers the bit to outp} 2460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=Msn4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 0 {name=l133 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 -100 0 0 {name=l134 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 2620 -70 0 0 {name=l135 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 2620 -100 0 0 {name=l136 sig_type=std_logic lab=vss}
T {steers the bit to outn} 2660 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=Mu4 W=0.5 L=10 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l137 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 2480 100 0 0 {name=l138 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 130 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 100 0 0 {name=l140 sig_type=std_logic lab=vss}
T {16 units of 0.31 uA (W/L 1/40 of the nbias unit)} 2560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=Mib5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 0 {name=l141 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2980 -400 0 0 {name=l142 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3020 -430 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -400 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {minimum inverter} 3060 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=Mia5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l145 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2980 -300 0 0 {name=l146 sig_type=std_logic lab=code5}
C {lab_pin.sym} 3020 -270 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -300 0 0 {name=l148 sig_type=std_logic lab=vss}
T {minimum inverter} 3060 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=Mjb5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -370 0 0 {name=l149 sig_type=std_logic lab=codet5}
C {lab_pin.sym} 3180 -400 0 0 {name=l150 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 3220 -430 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -400 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {second stage, true phase} 3260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=Mja5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 0 {name=l153 sig_type=std_logic lab=codet5}
C {lab_pin.sym} 3180 -300 0 0 {name=l154 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 3220 -270 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {second stage, true phase} 3260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -100 0 0 {name=Msp5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2980 -100 0 0 {name=l158 sig_type=std_logic lab=codet5}
C {lab_pin.sym} 3020 -70 0 0 {name=l159 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 3020 -100 0 0 {name=l160 sig_type=std_logic lab=vss}
T {steers the bit to outp} 3060 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=Msn5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3180 -100 0 0 {name=l162 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 3220 -70 0 0 {name=l163 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 3220 -100 0 0 {name=l164 sig_type=std_logic lab=vss}
T {steers the bit to outn} 3260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -400 0 0 {name=Mibh W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -370 0 0 {name=lh141 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 3680 -400 0 0 {name=lh142 sig_type=std_logic lab=half}
C {lab_pin.sym} 3720 -430 0 0 {name=lh143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3720 -400 0 0 {name=lh144 sig_type=std_logic lab=vdd}
T {minimum inverter} 3760 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -300 0 0 {name=Miah W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -330 0 0 {name=lh145 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 3680 -300 0 0 {name=lh146 sig_type=std_logic lab=half}
C {lab_pin.sym} 3720 -270 0 0 {name=lh147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 -300 0 0 {name=lh148 sig_type=std_logic lab=vss}
T {minimum inverter} 3760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -400 0 0 {name=Mjbh W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -370 0 0 {name=lh149 sig_type=std_logic lab=halft}
C {lab_pin.sym} 3880 -400 0 0 {name=lh150 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 3920 -430 0 0 {name=lh151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 -400 0 0 {name=lh152 sig_type=std_logic lab=vdd}
T {second stage, true phase} 3960 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -300 0 0 {name=Mjah W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -330 0 0 {name=lh153 sig_type=std_logic lab=halft}
C {lab_pin.sym} 3880 -300 0 0 {name=lh154 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 3920 -270 0 0 {name=lh155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -300 0 0 {name=lh156 sig_type=std_logic lab=vss}
T {second stage, true phase} 3960 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -100 0 0 {name=Msph W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 0 {name=lh157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3680 -100 0 0 {name=lh158 sig_type=std_logic lab=halft}
C {lab_pin.sym} 3720 -70 0 0 {name=lh159 sig_type=std_logic lab=tailh}
C {lab_pin.sym} 3720 -100 0 0 {name=lh160 sig_type=std_logic lab=vss}
T {steers the half unit to outp} 3760 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -100 0 0 {name=Msnh W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -130 0 0 {name=lh161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3880 -100 0 0 {name=lh162 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 3920 -70 0 0 {name=lh163 sig_type=std_logic lab=tailh}
C {lab_pin.sym} 3920 -100 0 0 {name=lh164 sig_type=std_logic lab=vss}
T {steers the half unit to outn} 3960 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=Mu5 W=0.5 L=10 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 70 0 0 {name=l165 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 3080 100 0 0 {name=l166 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3120 130 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 100 0 0 {name=l168 sig_type=std_logic lab=vss}
T {32 units of 0.31 uA (W/L 1/40 of the nbias unit)} 3160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 100 0 0 {name=Mhalf W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 70 0 0 {name=l169 sig_type=std_logic lab=tailh}
C {lab_pin.sym} 3780 100 0 0 {name=l170 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3820 130 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 100 0 0 {name=l172 sig_type=std_logic lab=vss}
T {half unit, to outp while half is high} 3860 60 0 0 0.2 0.2 {}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=half}
