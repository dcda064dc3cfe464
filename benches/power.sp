* power: supply ramp, dark input, comparator idle, mean supply current once the receiver has settled
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply supply vss pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
* settle high until the clock edge at 840 ns, where the calibration logic releases it 16 cycles
* after reset release at 220 ns, through a 1 kohm driver
vsettle settlesrc vss pwl(0 0 100n {vdd} 840n {vdd} 840.2n 0)
rsettle settlesrc settle 1k
ipd pd vss dc 0

.control
set num_threads=1
save v(vdd) i(vsupply)
tran 1n 2u 0 1n uic
* The bias filters and the averaging RC have settled by then: the current is averaged over the
* last 200 ns, and the 200 ns before must agree within 0.5 %, or the deck prints no power.
meas tran supply_current avg i(vsupply) from=1.8u to=2u
meas tran earlier_current avg i(vsupply) from=1.6u to=1.8u
meas tran supply_voltage avg v(vdd) from=1.8u to=2u
let drift_pct = 100 * abs(supply_current / earlier_current - 1)
let total_mw = abs(supply_current) * supply_voltage * 1e3
let current_ua = abs(supply_current) * 1e6
echo "drift_pct = $&drift_pct"
if drift_pct < 0.5
  echo "total_mw = $&total_mw"
  echo "current_ua = $&current_ua"
else
  echo "error: the supply current still moves by $&drift_pct % in 200 ns, so the receiver has not settled"
end
rusage time
.endc
.end
