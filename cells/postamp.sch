v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -360 0 0 {name=p3 lab=in}
C {opin.sym} -1300 -320 0 0 {name=p4 lab=outp}
C {opin.sym} -1300 -280 0 0 {name=p5 lab=outn}
C {ipin.sym} -1400 -240 0 0 {name=p6 lab=ntail}
C {ipin.sym} -1400 -200 0 0 {name=p7 lab=settle}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -320 0 0 {name=RLp1 L=9.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -440 0 0 {name=RLp2 L=9.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -320 0 0 {name=RLn1 L=9.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 -440 0 0 {name=RLn2 L=9.5 model=res_high_po_2p85 spiceprefix=X mult=1}
T {2.4 k each: gain near 6.3,
outputs near 1.40 V at tt.
Two 2.85 um units in series, so that
the layout can interleave them;
L holds 2448 ohm with both heads} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=Min W=100 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -120 0 0 {name=Mref W=100 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, because nfet_01v8 of this size
leaves the tail near 0.05 V at ss_cold} 140 -230 0 0 0.2 0.2 {}
T {wide for gm, 2.9 mS at 160 uA;
its noise is referred through the RGC alone.
Eight fingers, so that each device is four
two-finger units with its drains inside} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 60 0 0 {name=Mtail W=8 L=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 units of the ntail reference, about 300 uA:
the pair's noise falls with its current} 390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -400 -120 0 0 {name=Ravg1 L=20.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} -480 -120 0 0 {name=Ravg2 L=20.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -120 0 0 {name=Ravg3 L=20.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} -640 -120 0 0 {name=Ravg4 L=20.12 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 60 0 0 {name=Cavg model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
T {40 k and 5 pF, 200 ns average.
Four 0.69 um units in series,
the kit's widths; L holds 40.0 k
with their four heads} -600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -120 0 0 {name=Mswn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 60 0 0 {name=Mswp W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, because standard devices
stay open at 0.85 V at ss_cold} -840 -230 0 0 0.2 0.2 {}
T {R_on 1.4 k at ss_cold,
8 ns on C_avg} -840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1150 -20 0 0 {name=Minvp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1150 120 0 0 {name=Minvn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives Mswp alone} -1190 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -350 0 1 {name=l1 lab=load_p}
C {lab_pin.sym} 0 -290 0 1 {name=l2 lab=outp}
C {lab_pin.sym} -20 -320 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 500 -350 0 1 {name=l4 lab=load_n}
C {lab_pin.sym} 500 -290 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 480 -320 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 0 -470 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 0 -410 0 1 {name=l41 lab=load_p}
C {lab_pin.sym} -20 -440 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 500 -470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 500 -410 0 1 {name=l44 lab=load_n}
C {lab_pin.sym} 480 -440 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=outp}
C {lab_pin.sym} -20 -120 0 0 {name=l8 lab=in}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 480 -120 0 0 {name=l12 lab=avg}
C {lab_pin.sym} 520 -90 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 520 -120 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 270 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 230 60 0 0 {name=l16 lab=ntail}
C {lab_pin.sym} 270 90 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 270 60 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -400 -150 0 1 {name=l19 lab=ravg_1}
C {lab_pin.sym} -400 -90 0 1 {name=l20 lab=avg}
C {lab_pin.sym} -420 -120 0 0 {name=l21 lab=vss}
C {lab_pin.sym} -480 -90 0 1 {name=l49 lab=ravg_1}
C {lab_pin.sym} -480 -150 0 1 {name=l50 lab=ravg_2}
C {lab_pin.sym} -500 -120 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -560 -90 0 1 {name=l52 lab=ravg_2}
C {lab_pin.sym} -560 -150 0 1 {name=l53 lab=ravg_3}
C {lab_pin.sym} -580 -120 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -640 -90 0 1 {name=l55 lab=ravg_3}
C {lab_pin.sym} -640 -150 0 1 {name=l56 lab=in}
C {lab_pin.sym} -660 -120 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -400 30 0 1 {name=l22 lab=avg}
C {lab_pin.sym} -400 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -780 -150 0 1 {name=l24 lab=in}
C {lab_pin.sym} -820 -120 0 0 {name=l25 lab=settle}
C {lab_pin.sym} -780 -90 0 1 {name=l26 lab=avg}
C {lab_pin.sym} -780 -120 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -780 30 0 1 {name=l28 lab=avg}
C {lab_pin.sym} -820 60 0 0 {name=l29 lab=settle_n}
C {lab_pin.sym} -780 90 0 1 {name=l30 lab=in}
C {lab_pin.sym} -780 60 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -1130 -50 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -1170 -20 0 0 {name=l33 lab=settle}
C {lab_pin.sym} -1130 10 0 1 {name=l34 lab=settle_n}
C {lab_pin.sym} -1130 -20 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -1130 90 0 1 {name=l36 lab=settle_n}
C {lab_pin.sym} -1170 120 0 0 {name=l37 lab=settle}
C {lab_pin.sym} -1130 150 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -1130 120 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=Mbwp W=4 L=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=lMbwpd lab=vss}
C {lab_pin.sym} 920 -90 0 1 {name=lMbwps lab=vss}
C {lab_pin.sym} 880 -120 0 0 {name=lMbwpg lab=outp}
C {lab_pin.sym} 920 -120 0 1 {name=lMbwpb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=Mbwn W=4 L=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=lMbwnd lab=vss}
C {lab_pin.sym} 1220 -90 0 1 {name=lMbwns lab=vss}
C {lab_pin.sym} 1180 -120 0 0 {name=lMbwng lab=outn}
C {lab_pin.sym} 1220 -120 0 1 {name=lMbwnb lab=vss}
T {gate capacitors, about 0.09 pF each in inversion:
with the loads they set the band edge,
after the pair's noise} 860 -260 0 0 0.2 0.2 {}
