v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, PMOS input pair behind crossing switches, SR latch on the output} -1500 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1500 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1500 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -1500 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -1500 -520 0 0 {name=p4 lab=inn}
C {ipin.sym} -1500 -480 0 0 {name=p5 lab=clk}
C {ipin.sym} -1500 -440 0 0 {name=p7 lab=swap}
C {opin.sym} -1500 -400 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -240 0 0 {name=Mclkp W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -210 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -1220 -240 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -1180 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1180 -240 0 1 {name=l4 lab=vdd}
T {clock inverter, own clkb for the
tail and resets} -1140 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -60 0 0 {name=Mclkn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -90 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -1220 -60 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -1180 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -1180 -60 0 1 {name=l8 lab=vss}
T {2/4 um: clkb edges of about 0.15 ns
at ss_cold} -1140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -690 0 0 {name=Mtail W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -660 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 -690 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 -720 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -690 0 1 {name=l12 lab=vdd}
T {6 um: decides in 1.6 ns at tt and
3.1 ns at ss_cold; a wider tail
drives the pair into triode before
the latch fires and lets more cross-
pair offset through} 60 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -480 0 0 {name=Minp W=240 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -450 0 1 {name=l13 lab=drainp}
C {lab_pin.sym} -420 -480 0 0 {name=l14 lab=gatep}
C {lab_pin.sym} -380 -510 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -380 -480 0 1 {name=l16 lab=vdd}
T {240 x 1 um: 1.0 mV pair sigma in
threshold (10.9 mV um per device),
about 0.76 mV at the input; L = 1 um
keeps the channel fast} -340 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -480 0 0 {name=Minn W=240 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -450 0 1 {name=l17 lab=drainn}
C {lab_pin.sym} 380 -480 0 0 {name=l18 lab=gaten}
C {lab_pin.sym} 420 -510 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 420 -480 0 1 {name=l20 lab=vdd}
T {matched to Minp, own instance for
its own mismatch draw} 460 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -270 0 0 {name=Mpxn W=48 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -240 0 1 {name=l21 lab=latchn}
C {lab_pin.sym} -420 -270 0 0 {name=l22 lab=latchp}
C {lab_pin.sym} -380 -300 0 1 {name=l23 lab=drainp}
C {lab_pin.sym} -380 -270 0 1 {name=l24 lab=vdd}
T {48 x 0.15 um: 0.15 of its offset
reaches the input (0.45 mV sigma);
at L = 0.3 um that share was 0.4} -340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -270 0 0 {name=Mpxp W=48 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -240 0 1 {name=l25 lab=latchp}
C {lab_pin.sym} 380 -270 0 0 {name=l26 lab=latchn}
C {lab_pin.sym} 420 -300 0 1 {name=l27 lab=drainn}
C {lab_pin.sym} 420 -270 0 1 {name=l28 lab=vdd}
T {matched to Mpxn} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -60 0 0 {name=Mnxn W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -90 0 1 {name=l29 lab=latchn}
C {lab_pin.sym} -420 -60 0 0 {name=l30 lab=latchp}
C {lab_pin.sym} -380 -30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -380 -60 0 1 {name=l32 lab=vss}
T {lvt 8 x 0.15 um: regeneration starts
early; 0.02 of its offset reaches
the input (0.2 mV sigma)} -340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=Mnxp W=8 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l33 lab=latchp}
C {lab_pin.sym} 380 -60 0 0 {name=l34 lab=latchn}
C {lab_pin.sym} 420 -30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l36 lab=vss}
T {matched to Mnxn} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 210 0 0 {name=Mrdp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 180 0 1 {name=l37 lab=drainp}
C {lab_pin.sym} -420 210 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} -380 240 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -380 210 0 1 {name=l40 lab=vss}
T {2 um: clears the pair drains in
about 1 ns} -340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 210 0 0 {name=Mrdn W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l41 lab=drainn}
C {lab_pin.sym} 380 210 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 420 240 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 210 0 1 {name=l44 lab=vss}
T {matched to Mrdp} 460 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 420 0 0 {name=Mrln W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 390 0 1 {name=l45 lab=latchn}
C {lab_pin.sym} -420 420 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} -380 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -380 420 0 1 {name=l48 lab=vss}
T {1 um: clears the latch nodes} -340 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=Mrlp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l49 lab=latchp}
C {lab_pin.sym} 380 420 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 420 450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l52 lab=vss}
T {matched to Mrln} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -690 0 0 {name=Mbufpp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -660 0 1 {name=l53 lab=setb}
C {lab_pin.sym} 1380 -690 0 0 {name=l54 lab=latchp}
C {lab_pin.sym} 1420 -720 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 -690 0 1 {name=l56 lab=vdd}
T {0.5/1 um inverters keep the latch
nodes light and hide the SR latch
state from them} 1460 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -510 0 0 {name=Mbufpn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -540 0 1 {name=l57 lab=setb}
C {lab_pin.sym} 1380 -510 0 0 {name=l58 lab=latchp}
C {lab_pin.sym} 1420 -480 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1420 -510 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -240 0 0 {name=Mbufnp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 1 {name=l61 lab=resetb}
C {lab_pin.sym} 1380 -240 0 0 {name=l62 lab=latchn}
C {lab_pin.sym} 1420 -270 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 -240 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=Mbufnn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l65 lab=resetb}
C {lab_pin.sym} 1380 -60 0 0 {name=l66 lab=latchn}
C {lab_pin.sym} 1420 -30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1420 -60 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -750 0 0 {name=Mpqa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -720 0 1 {name=l69 lab=q}
C {lab_pin.sym} 2180 -750 0 0 {name=l70 lab=setb}
C {lab_pin.sym} 2220 -780 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2220 -750 0 1 {name=l72 lab=vdd}
T {minimum NAND latch, holds the
decision through reset} 2260 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -750 0 0 {name=Mpqb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -720 0 1 {name=l73 lab=q}
C {lab_pin.sym} 2580 -750 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 2620 -780 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2620 -750 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -570 0 0 {name=Mnqa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -600 0 1 {name=l77 lab=q}
C {lab_pin.sym} 2180 -570 0 0 {name=l78 lab=setb}
C {lab_pin.sym} 2220 -540 0 1 {name=l79 lab=q_stack}
C {lab_pin.sym} 2220 -570 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -420 0 0 {name=Mnqb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -450 0 1 {name=l81 lab=q_stack}
C {lab_pin.sym} 2180 -420 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 2220 -390 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2220 -420 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=Mpqba W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -150 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 2180 -180 0 0 {name=l86 lab=resetb}
C {lab_pin.sym} 2220 -210 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2220 -180 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -180 0 0 {name=Mpqbb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -150 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 2580 -180 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2620 -210 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2620 -180 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mnqba W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 2180 0 0 0 {name=l94 lab=resetb}
C {lab_pin.sym} 2220 30 0 1 {name=l95 lab=qb_stack}
C {lab_pin.sym} 2220 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=Mnqbb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=l97 lab=qb_stack}
C {lab_pin.sym} 2180 150 0 0 {name=l98 lab=q}
C {lab_pin.sym} 2220 180 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2220 150 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -240 0 0 {name=Moutp W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -210 0 1 {name=l101 lab=out}
C {lab_pin.sym} 3180 -240 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 3220 -270 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3220 -240 0 1 {name=l104 lab=vdd}
T {1/2 um output inverter for out and
10 fF} 3260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -60 0 0 {name=Moutn W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -90 0 1 {name=l105 lab=out}
C {lab_pin.sym} 3180 -60 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 3220 -30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3220 -60 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 210 0 0 {name=Mswapp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 240 0 1 {name=l109 lab=swapb}
C {lab_pin.sym} -1220 210 0 0 {name=l110 lab=swap}
C {lab_pin.sym} -1180 180 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -1180 210 0 1 {name=l112 lab=vdd}
T {swap inverter, own swapb for the
straight switches; static, so small} -1140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 390 0 0 {name=Mswapn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 360 0 1 {name=l113 lab=swapb}
C {lab_pin.sym} -1220 390 0 0 {name=l114 lab=swap}
C {lab_pin.sym} -1180 420 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -1180 390 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -690 0 0 {name=Mpassp W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -720 0 1 {name=l117 lab=gatep}
C {lab_pin.sym} -920 -690 0 0 {name=l118 lab=swapb}
C {lab_pin.sym} -880 -660 0 1 {name=l119 lab=inp}
C {lab_pin.sym} -880 -690 0 1 {name=l120 lab=vss}
T {lvt NMOS: the pins sit near 0.44 V
at ss, too low for a PMOS, and lvt
has 15 to 30 % less on-resistance
per um than nfet_01v8 at every corner} -840 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 -510 0 0 {name=Mcrossp W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -880 -540 0 1 {name=l121 lab=gatep}
C {lab_pin.sym} -920 -510 0 0 {name=l122 lab=swap}
C {lab_pin.sym} -880 -480 0 1 {name=l123 lab=inn}
C {lab_pin.sym} -880 -510 0 1 {name=l124 lab=vss}
T {6 x 0.15 um: 0.6 ns into the pair's
gates at ss_hot, 22 fF on each pin and
about 7 % less receiver bandwidth.
Narrower switches leave offset of
their own after chopping (0.31 mV
sigma at 2 um, 0.09 mV at 6 um, tt)} -840 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -690 0 0 {name=Mpassn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -720 0 1 {name=l125 lab=gaten}
C {lab_pin.sym} 980 -690 0 0 {name=l126 lab=swapb}
C {lab_pin.sym} 1020 -660 0 1 {name=l127 lab=inn}
C {lab_pin.sym} 1020 -690 0 1 {name=l128 lab=vss}
T {matched to Mpassp} 1060 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -510 0 0 {name=Mcrossn W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -540 0 1 {name=l129 lab=gaten}
C {lab_pin.sym} 980 -510 0 0 {name=l130 lab=swap}
C {lab_pin.sym} 1020 -480 0 1 {name=l131 lab=inp}
C {lab_pin.sym} 1020 -510 0 1 {name=l132 lab=vss}
T {matched to Mcrossp} 1060 -560 0 0 0.2 0.2 {}
