* system: the whole circuit in one chained run with the logic in d_cosim
.include $ROOT/cells/receiver.spice
.include $ROOT/cells/optical_rx.spice
.include $ROOT/benches/include/logic.sp
.include $ROOT/build/stim/system.sp

xdut vdd vdd_limamp vss in iref powerdown code0 code1 code2 code3 code4 code5 half compare swap settle
+ decision ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 data_raw outp outn optical_rx

vground vss 0 0

* front end and limiting amplifier on their own pins, and the host's supply for iref
vsupply supply vss pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vsupply_limamp supply_limamp vss pwl(0 0 100n {vdd})
rsupply_limamp supply_limamp vdd_limamp 0.5
vhost host vss pwl(0 0 100n {vdd})
rref host iref 10meg

* photodiode: cathode on in through 50 ohm, 500 fF
rpd in pd 50
cpd pd vss 500f

* the logic's flip-flop input on data
cdata data_raw vss 5f

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(data_raw) v(in) v(done) v(trimmed) i(vsupply) i(vsupply_limamp)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(half)
+ v(ltrim0) v(ltrim1) v(ltrim2) v(ltrim3) v(ltrim4) v(ltrim5) v(ltrim6)
tran 0.5n 14.3u 0 0.5n uic
let threshold = v(vdd)[length(v(vdd)) - 1] / 2

* the codes held once both searches are over
meas tran done_at when v(done)=$&threshold rise=1
let code = (v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0) + v(half) / 2) / v(vdd)
let ltrim = (v(ltrim6) * 64 + v(ltrim5) * 32 + v(ltrim4) * 16 + v(ltrim3) * 8 + v(ltrim2) * 4 + v(ltrim1) * 2 + v(ltrim0)) / v(vdd)
let hold_at = done_at + 100n
meas tran final_code find code at=$&hold_at
meas tran final_ltrim find ltrim at=$&hold_at
let done_us = done_at * 1e6
echo "done_us = $&done_us"
echo "code = $&final_code"
echo "ltrim = $&final_ltrim"

let diff = v(outp) - v(outn)
let supply = -i(vsupply)
let supply_limamp = -i(vsupply_limamp)
set wr_singlescale
wrdata system_wave.txt diff v(data_raw) v(in) v(vdd) supply supply_limamp
rusage time
.endc
.end
