* system: power-up and trim, then 10 uA PRBS-7 through the photodiode
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/logic.sp
.include $ROOT/build/stim/system.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss receiver

vsupply supply vss pwl(0 0 100n {vdd})
rsupply supply vdd 0.5

* awake, and no limiting amplifier on the outputs
vpowerdown powerdown vss 0
vdata_raw data_raw vss 0

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(swap) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
tran 50p 4.0u 0 50p uic
let threshold = v(vdd)[length(v(vdd)) - 1] / 2
* the front-end searches end where swap falls
meas tran searched_at when v(swap)=$&threshold fall=1
let code = (v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0) + v(half) / 2) / v(vdd)
meas tran final_code find code at=1.85u
let done_us = searched_at * 1e6
echo "done_us = $&done_us"
echo "code = $&final_code"
let diff = v(outp) - v(outn)
set wr_singlescale
wrdata system_wave.txt diff
rusage time
.endc
.end
