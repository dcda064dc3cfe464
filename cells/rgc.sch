v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -480 0 0 {name=M2 W=9 L=0.35 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {triode, degenerates M4} -130 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -360 0 0 {name=M4 W=30 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {booster current, 3.75 times the vcp replica} -130 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -240 0 0 {name=M3 W=18 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, 3 vcn replica units} -130 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -120 0 0 {name=M1 W=27 L=0.35 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {booster gm, holds in near 0.53 V} -130 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -480 0 0 {name=M6 W=11.4 L=0.6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {76 uA, L=0.6 for C_out/C_gs6 near 3} 870 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=Mclamp W=120 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {off in the dark; three times M5 keeps M5 saturated at a 500 uA peak} 870 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -120 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {wide for headroom at the 500 uA peak} 870 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=Msink W=80 L=1 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {five times Msink_ref, 200 uA} 870 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1600 200 0 0 {name=Msink_ref W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {degenerated reference, 40 uA to charge the sink gate within settle} -1430 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1600 60 0 0 {name=Mref_mirror W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {returns the 40 uA} -1430 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1800 60 0 0 {name=Mref_diode W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local PMOS diode} -1630 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1800 200 0 0 {name=Mref_leg W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four nbias units} -1630 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -480 0 0 {name=Mbleed W=48 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {12 pbias units (W=4 L=1), 120 uA} 1870 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 -300 0 0 {name=RG L=3.1 model=res_high_po_0p69 spiceprefix=X mult=1}
T {2 k with Mrg_top_p, below C_out/(gm6 C_gs6): less peaking, half the noise.
L cut from 3.5 um by the 185 ohm of Mrg_top_p at tt} 1760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 300 0 0 {name=Rdeg_sink L=22.75 model=res_high_po_0p69 spiceprefix=X mult=10}
T {ten units of 11.2 k, 1.1 k, degenerates the sink for noise} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1600 360 0 0 {name=Rdeg_ref L=22.75 model=res_high_po_0p69 spiceprefix=X mult=2}
T {two units in parallel, five times Rdeg_sink} -1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -240 0 0 {name=Cc W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.24 pF, for R_in below 60 ohm} 160 -250 0 0 0.2 0.2 {}
T {booster} -400 -600 0 0 0.3 0.3 {}
T {input device, load and clamp} 600 -600 0 0 0.3 0.3 {}
C {iopin.sym} -1500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1500 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -1500 -520 0 0 {name=p3 lab=in}
C {opin.sym} -1500 -480 0 0 {name=p4 lab=out}
C {ipin.sym} -1500 -440 0 0 {name=p5 lab=nbias}
C {ipin.sym} -1500 -360 0 0 {name=p7 lab=vcn}
C {ipin.sym} -1500 -320 0 0 {name=p8 lab=vcp}
C {lab_pin.sym} -280 -450 0 1 {name=l1 lab=m2_drain}
C {lab_pin.sym} -280 -510 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -320 -480 0 0 {name=l3 lab=in}
C {lab_pin.sym} -280 -480 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -280 -330 0 1 {name=l5 lab=boost}
C {lab_pin.sym} -280 -390 0 1 {name=l6 lab=m2_drain}
C {lab_pin.sym} -320 -360 0 0 {name=l7 lab=vcp}
C {lab_pin.sym} -280 -360 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -280 -270 0 1 {name=l9 lab=boost}
C {lab_pin.sym} -280 -210 0 1 {name=l10 lab=m1_drain}
C {lab_pin.sym} -320 -240 0 0 {name=l11 lab=vcn}
C {lab_pin.sym} -280 -240 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -280 -150 0 1 {name=l13 lab=m1_drain}
C {lab_pin.sym} -280 -90 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -320 -120 0 0 {name=l15 lab=in}
C {lab_pin.sym} -280 -120 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 720 -510 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -450 0 1 {name=l18 lab=out}
C {lab_pin.sym} 680 -480 0 0 {name=l19 lab=gate6}
C {lab_pin.sym} 720 -480 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 720 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l22 lab=out}
C {lab_pin.sym} 680 -300 0 0 {name=l23 lab=gate5}
C {lab_pin.sym} 720 -300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=l25 lab=out}
C {lab_pin.sym} 720 -90 0 1 {name=l26 lab=in}
C {lab_pin.sym} 680 -120 0 0 {name=l27 lab=gate5}
C {lab_pin.sym} 720 -120 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 720 90 0 1 {name=l29 lab=in}
C {lab_pin.sym} 720 150 0 1 {name=l30 lab=sink_source}
C {lab_pin.sym} 680 120 0 0 {name=l31 lab=sink_gate}
C {lab_pin.sym} 720 120 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -1580 170 0 1 {name=l33 lab=sink_ref}
C {lab_pin.sym} -1580 230 0 1 {name=l34 lab=sink_ref_source}
C {lab_pin.sym} -1620 200 0 0 {name=l35 lab=sink_ref}
C {lab_pin.sym} -1580 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -1580 90 0 1 {name=l37 lab=sink_ref}
C {lab_pin.sym} -1580 30 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -1620 60 0 0 {name=l39 lab=ref_pgate}
C {lab_pin.sym} -1580 60 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -1780 90 0 1 {name=l41 lab=ref_pgate}
C {lab_pin.sym} -1780 30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} -1820 60 0 0 {name=l43 lab=ref_pgate}
C {lab_pin.sym} -1780 60 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -1780 170 0 1 {name=l45 lab=ref_pgate}
C {lab_pin.sym} -1780 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -1820 200 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} -1780 200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1720 -450 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1720 -510 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1680 -480 0 0 {name=l51 lab=bleed_gate}
C {lab_pin.sym} 1720 -480 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1700 -330 0 1 {name=l77 lab=rg_top}
C {lab_pin.sym} 1700 -270 0 1 {name=l78 lab=gate6}
C {lab_pin.sym} 1680 -300 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 700 270 0 1 {name=l86 lab=sink_source}
C {lab_pin.sym} 700 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l88 lab=vss}
C {lab_pin.sym} -1600 330 0 1 {name=l89 lab=sink_ref_source}
C {lab_pin.sym} -1600 390 0 1 {name=l90 lab=vss}
C {lab_pin.sym} -1620 360 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 100 -270 0 1 {name=l92 lab=boost}
C {lab_pin.sym} 100 -210 0 1 {name=l93 lab=vss}
C {opin.sym} -1500 -400 0 0 {name=p6 lab=sink_ref}
C {ipin.sym} -1500 -280 0 0 {name=p9 lab=sink_gate}
C {ipin.sym} -1500 -240 0 0 {name=p10 lab=bleed_gate}
C {iopin.sym} -1500 -200 0 0 {name=p11 lab=boost}
C {iopin.sym} -1500 -160 0 0 {name=p12 lab=gate5}
T {loop break, joined by the level above} -1460 -180 0 0 0.2 0.2 {}
T {power-down} 2400 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -480 0 0 {name=Mshunt W=16 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeps in above -40 mV with 500 uA of light (76 ohm at ss_hot)} 2560 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -510 0 1 {name=l110 lab=in}
C {lab_pin.sym} 2480 -480 0 0 {name=l111 lab=pd}
C {lab_pin.sym} 2520 -450 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2520 -480 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -300 0 0 {name=Mgate5_off W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharges Cc and turns off M5 and the clamp} 2560 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -330 0 1 {name=l114 lab=gate5}
C {lab_pin.sym} 2480 -300 0 0 {name=l115 lab=pd}
C {lab_pin.sym} 2520 -270 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2520 -300 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -120 0 0 {name=Mrg_top_p W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {185 ohm at tt in series with RG} 2560 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -150 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2480 -120 0 0 {name=l119 lab=pd}
C {lab_pin.sym} 2520 -90 0 1 {name=l120 lab=rg_top}
C {lab_pin.sym} 2520 -120 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 60 0 0 {name=Mrg_top_n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls the M6 gate to vss through RG} 2560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 30 0 1 {name=l122 lab=rg_top}
C {lab_pin.sym} 2480 60 0 0 {name=l123 lab=pd}
C {lab_pin.sym} 2520 90 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 2520 60 0 1 {name=l125 lab=vss}
C {ipin.sym} -1500 -120 0 0 {name=p13 lab=pd}
