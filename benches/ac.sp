* ac: transimpedance, bandwidth and input resistance of the receiver
.include $ROOT/cells/receiver.spice
.include $ROOT/benches/include/frontend.sp
.include $ROOT/benches/include/midcode.sp

xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss pbias receiver

vsupply vdd 0 {vdd}
rsettle settle vss 1k
ipd pd vss dc 0 ac 1

.control
set num_threads=1

* one trim step, codes 32 and 31
op
let supply = v(vdd)
set supply_volts = $&supply
let at32 = v(outp) - v(outn)
alter vcode5 dc=0
alter vcode4 dc=$supply_volts
alter vcode3 dc=$supply_volts
alter vcode2 dc=$supply_volts
alter vcode1 dc=$supply_volts
alter vcode0 dc=$supply_volts
op
let trim_step_mv = 1e3 * (v(outp) - v(outn) - op1.at32)
echo "trim_step_mv = $&trim_step_mv"
alter vcode5 dc=$supply_volts
alter vcode4 dc=0
alter vcode3 dc=0
alter vcode2 dc=0
alter vcode1 dc=0
alter vcode0 dc=0

ac dec 50 100k 3g
let tz = mag(v(outp) - v(outn))
set wr_singlescale
wrdata ac_tz.txt tz
let rin = mag(v(in)) / mag((v(pd) - v(in)) / 50)
meas ac tz20 find tz at=20e6
meas ac rin20 find rin at=20e6
let tzband = tz / tz20
meas ac fhigh when tzband=0.7071 fall=last
if tz20 <= 0 or fhigh <= 20e6
  echo "ac: no transimpedance band found"
  quit 1
end
let tz_dbohm = 20 * log10(tz20)
let bw_mhz = fhigh / 1e6
let rin_ohm = rin20
echo "tz_dbohm = $&tz_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "rin_ohm = $&rin_ohm"
rusage time
.endc
.end
