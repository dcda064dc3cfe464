* calibration bench, first deck: power-up, dark input, offset trim by the logic in d_cosim
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/logic.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply supply vss pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
ipd pd vss dc 0

* awake, and no limiting amplifier on the outputs
vpowerdown powerdown vss 0
vdata_raw data_raw vss 0

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(swap) v(compare) v(xdut.xopen.rgc_out) v(xdut.xopen.xpostamp.avg)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
tran 0.2n 1.97u 0 0.2n uic
let diff = v(outp) - v(outn)
let threshold = v(vdd)[length(v(vdd)) - 1] / 2
let average_error = v(xdut.xopen.xpostamp.avg) - v(xdut.xopen.rgc_out)

* what the first compare sees: mid-code, 40 ns after settle falls, while the averaging RC and
* the bias filters that settle has just released are still recovering
meas tran first_compare when v(compare)=$&threshold rise=1
meas tran first_compare_diff find diff at=first_compare
meas tran average_lag find average_error at=first_compare

* trimmed: averaged from 60 to 100 ns after the front-end searches end, where swap falls
meas tran searched_at when v(swap)=$&threshold fall=1
let hold_start = searched_at + 60n
let hold_stop = searched_at + 100n
meas tran trimmed avg diff from=$&hold_start to=$&hold_stop
let code = (v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0) + v(half) / 2) / v(vdd)
meas tran final_code find code at=$&hold_stop

let first_compare_mv = first_compare_diff * 1e3
let trimmed_mv = trimmed * 1e3
let offset_mv = abs(trimmed) * 1e3
let time_us = (searched_at - 220n) * 1e6
let average_lag_mv = average_lag * 1e3
echo "first_compare_mv = $&first_compare_mv"
echo "trimmed_mv = $&trimmed_mv"
echo "offset_mv = $&offset_mv"
echo "time_us = $&time_us"
echo "average_lag_mv = $&average_lag_mv"
echo "code = $&final_code"
rusage time
.endc
.end
