* receiver_open of two leaves for the wiring test
.subckt receiver_open vdd vss in outp outn
+ boost gate5
xrgc vdd vss in rgc_out boost gate5 rgc
xpostamp vdd vss rgc_out outp outn postamp
cw_in in vss 6f
.ends
