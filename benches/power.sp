* power: supply ramp, dark input, comparator idle, mean supply current
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply supply vss pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
vsettle settlesrc vss pwl(0 0 100n {vdd} 300n {vdd} 300.2n 0)
rsettle settlesrc settle 1k
ipd pd vss dc 0

.control
set num_threads=1
save v(vdd) i(vsupply)
tran 1n 1u 0 1n uic
meas tran supply_current avg i(vsupply) from=0.8u to=1u
meas tran supply_voltage avg v(vdd) from=0.8u to=1u
let total_mw = abs(supply_current) * supply_voltage * 1e3
let current_ua = abs(supply_current) * 1e6
echo "total_mw = $&total_mw"
echo "current_ua = $&current_ua"
rusage time
.endc
.end
