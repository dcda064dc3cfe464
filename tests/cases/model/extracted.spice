* a small extracted core and post-amplifier for the wiring test
.subckt rgc vdd vss in out boost gate5 gate6
X0 out boost in vss sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
Cw0 in vss 3e-15
Cw1 in out 2f
Cw2 out vdd 3e-15
Cw3 boost vss 2e-15
Cw4 gate6 vss 1.5f
.ends rgc

.subckt postamp vdd vss in outp outn
Cw0 in vss 4f
Cw1 outp vss 6f
.ends postamp

.subckt other in vss
Cw0 in vss 10f
.ends other
