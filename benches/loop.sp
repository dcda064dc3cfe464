* loop: booster loop gain by Tian's method at the booster output
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

* the open level, with the probe between boost and gate5
xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias boost gate5
+ receiver_open
vloop gate5 boost 0
iloop vss gate5 0

vsupply vdd 0 {vdd}
rsettle settle vss 1k
ipd pd vss dc 0

.include $ROOT/benches/include/tian.sp
.end
