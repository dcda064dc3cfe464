v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle bypass and bias filters} -1100 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -480 0 0 {name=Mpass_bleed_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum size, its charge moves the bleed when settle falls} -830 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -360 0 0 {name=Mpass_bleed_p W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -180 0 0 {name=Minv_p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -60 0 0 {name=Minv_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 200 0 0 {name=Mpass_sink_n W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, a standard gate stays open near 1 V at ss_cold} -830 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 320 0 0 {name=Mpass_sink_p W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -450 -700 0 0 {name=Rfilt_bleed W=0.35 L=1499.87 model=res_high_po spiceprefix=X mult=1}
T {1.5 M, one serpentine of 56 stripes; L is its drawn centre line} -390 -710 0 0 0.2 0.2 {}
T {The filter resistors keep the generic symbol: ngspice applies m on the core's fixed-width
degeneration (m=10, m=2) only while the generic model is called with m somewhere in the deck.} -390 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -450 200 0 0 {name=Rfilt_sink W=0.35 L=1499.87 model=res_high_po spiceprefix=X mult=1}
T {1.5 M, drawn as the bleed resistor} -390 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -700 0 0 {name=Cfilt_bleed W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.5 pF, slews from the 10 uA reference while settle is high} -90 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 200 0 0 {name=Cfilt_sink W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1.5 pF, corner near 60 kHz with 1.5 M} -90 190 0 0 0.2 0.2 {}
T {minimum width like its n twin, for the same charge} -830 -370 0 0 0.2 0.2 {}
T {minimum size, it drives only the two p gates} -830 -130 0 0 0.2 0.2 {}
T {lvt, W=4 like its n twin: near 1 V at ss_cold neither half conducts well alone} -830 310 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -510 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} -980 -450 0 1 {name=l54 lab=bleed_gate}
C {lab_pin.sym} -1020 -480 0 0 {name=l55 lab=settle}
C {lab_pin.sym} -980 -480 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -980 -330 0 1 {name=l57 lab=bleed_gate}
C {lab_pin.sym} -980 -390 0 1 {name=l58 lab=pbias}
C {lab_pin.sym} -1020 -360 0 0 {name=l59 lab=settle_b}
C {lab_pin.sym} -980 -360 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -980 -150 0 1 {name=l61 lab=settle_b}
C {lab_pin.sym} -980 -210 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -1020 -180 0 0 {name=l63 lab=settle}
C {lab_pin.sym} -980 -180 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -980 -90 0 1 {name=l65 lab=settle_b}
C {lab_pin.sym} -980 -30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -1020 -60 0 0 {name=l67 lab=settle}
C {lab_pin.sym} -980 -60 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -980 170 0 1 {name=l69 lab=sink_ref}
C {lab_pin.sym} -980 230 0 1 {name=l70 lab=sink_gate}
C {lab_pin.sym} -1020 200 0 0 {name=l71 lab=settle}
C {lab_pin.sym} -980 200 0 1 {name=l72 lab=vss}
C {lab_pin.sym} -980 350 0 1 {name=l73 lab=sink_gate}
C {lab_pin.sym} -980 290 0 1 {name=l74 lab=sink_ref}
C {lab_pin.sym} -1020 320 0 0 {name=l75 lab=settle_b}
C {lab_pin.sym} -980 320 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} -450 -730 0 1 {name=l80 lab=pbias}
C {lab_pin.sym} -450 -670 0 1 {name=l81 lab=bleed_gate}
C {lab_pin.sym} -470 -700 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -450 170 0 1 {name=l83 lab=sink_ref}
C {lab_pin.sym} -450 230 0 1 {name=l84 lab=sink_gate}
C {lab_pin.sym} -470 200 0 0 {name=l85 lab=vss}
C {lab_pin.sym} -150 -730 0 1 {name=l94 lab=bleed_gate}
C {lab_pin.sym} -150 -670 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -150 170 0 1 {name=l96 lab=sink_gate}
C {lab_pin.sym} -150 230 0 1 {name=l97 lab=vss}
C {iopin.sym} -1500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1500 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -1500 -520 0 0 {name=p3 lab=pbias}
C {ipin.sym} -1500 -480 0 0 {name=p4 lab=sink_ref}
C {ipin.sym} -1500 -440 0 0 {name=p5 lab=settle}
C {opin.sym} -1500 -400 0 0 {name=p6 lab=bleed_gate}
C {opin.sym} -1500 -360 0 0 {name=p7 lab=sink_gate}
C {sky130_fd_pr/res_high_po.sym} -450 600 0 0 {name=Rfilt_vcp W=0.35 L=100.01 model=res_high_po spiceprefix=X mult=1}
T {100 k, a serpentine of 14 stripes} -390 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 600 0 0 {name=Cfilt_vcp W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.24 pF to vdd, corner near 6 MHz: the booster current source
keeps the vcp stack's noise out of the band and settles in 25 ns} -90 590 0 0 0.2 0.2 {}
C {lab_pin.sym} -450 570 0 1 {name=l98 lab=vcp}
C {lab_pin.sym} -450 630 0 1 {name=l99 lab=vcp_filtered}
C {lab_pin.sym} -470 600 0 0 {name=l100 lab=vss}
C {lab_pin.sym} -150 570 0 1 {name=l101 lab=vcp_filtered}
C {lab_pin.sym} -150 630 0 1 {name=l102 lab=vdd}
C {ipin.sym} -1500 -320 0 0 {name=p8 lab=vcp}
C {opin.sym} -1500 -280 0 0 {name=p9 lab=vcp_filtered}
