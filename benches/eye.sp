* eye: PRBS-7 at 250 Mb/s through the photodiode, code at mid-scale
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp
.include $ROOT/build/stim/eye.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply vdd 0 {vdd}
vsettle settlesrc vss pwl(0 {vdd} 300n {vdd} 300.2n 0)
rsettle settlesrc settle 1k

.control
set num_threads=1
save v(outp) v(outn)
tran 0.2n 2.52u 0 0.2n
let diff = v(outp) - v(outn)
meas tran swing pp diff from=1.5u to=2.52u
let swing_mv = swing * 1e3
echo "swing_mv = $&swing_mv"
set wr_singlescale
wrdata eye_wave.txt diff
rusage time
.endc
.end
