v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -310 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 -280 0 0 {name=p5 lab=ntail}
C {opin.sym} -400 -250 0 0 {name=p6 lab=pbias}
C {opin.sym} -400 -220 0 0 {name=p7 lab=vcn}
C {opin.sym} -400 -190 0 0 {name=p8 lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {takes the bench reference, nbias unit} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mpleg W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=Mpdiode W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -130 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pbias unit, 10 uA, L=1 for bleed noise} 460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mnleg W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 -100 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -130 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {four pbias units, 40 uA drives the nbias line} 860 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=Mndiode W=2 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 100 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 130 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {four nbias units, keeps the bench pin off the line} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=Mtleg W=4 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l21 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -130 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -100 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {two pbias units, 20 uA drives the tail line} 1260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=Mtdiode W=8 L=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l25 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1180 100 0 0 {name=l26 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1220 130 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {two ntail units (W=8 L=1 at 10 uA)} 1260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -200 0 0 {name=Mcp2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l29 sig_type=std_logic lab=vcpmid}
C {lab_pin.sym} 1580 -200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {replica of M2, triode} 1660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -100 0 0 {name=Mcp4 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l33 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1580 -100 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1620 -130 0 0 {name=l35 sig_type=std_logic lab=vcpmid}
C {lab_pin.sym} 1620 -100 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {replica of M4, booster runs near 26 uA} 1660 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=Mcpleg W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1580 100 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 130 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l40 sig_type=std_logic lab=vss}
T {one nbias unit} 1660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=Mcnleg W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=l41 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1980 -200 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {one pbias unit} 2060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Mcn3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l45 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1980 0 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2020 30 0 0 {name=l47 sig_type=std_logic lab=vcnmid}
C {lab_pin.sym} 2020 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {replica of M3} 2060 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=Mcn1 W=9 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l49 sig_type=std_logic lab=vcnmid}
C {lab_pin.sym} 1980 100 0 0 {name=l50 sig_type=std_logic lab=vcnmid}
C {lab_pin.sym} 2020 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {replica of one M1 finger} 2060 60 0 0 0.2 0.2 {}
T {power-down} 2300 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=Mpd_inv_p W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 -170 0 0 {name=l55 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2420 -200 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {inverter for the pull-up gates, W=1 to share the switches' finger rows} 2460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=Mpd_inv_n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l57 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2380 -100 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2420 -70 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -100 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=Mpbias_off W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -200 0 0 {name=l62 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2820 -170 0 0 {name=l63 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2820 -200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {pull-ups, small since a line without current only needs holding} 2860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=Mvcp_off W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 -100 0 0 {name=l66 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2820 -70 0 0 {name=l67 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2820 -100 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=Mnbias_off W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 0 {name=l69 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3180 -200 0 0 {name=l70 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3220 -170 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {pull-downs, as small as the pull-ups} 3260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=Mntail_off W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=l73 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 3180 -100 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3220 -70 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Mvcn_off W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l77 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3180 0 0 0 {name=l78 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3220 30 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=Miref_off W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {iref too, so that a reference still leaking when off cannot bias Mpleg against Mpbias_off} 3260 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 70 0 0 {name=l81 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3180 100 0 0 {name=l82 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3220 130 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=pd}
